=====================================
vco_core: ring speed per unit current
=====================================

What failed
-----------
The first sizing ran at 0.61 GHz with IIN at 125 uA in the high range at tt,
against the 1.8 GHz target, and drew 131 uA in the ring and the N branch. Its
stage sources were 6 um by 0.35 um (loads and inverter PMOS sources) and
4 um by 0.5 um (inverter NMOS sources). The run was
``signoff sim bench/core.toml ring --corner tt``.

Cause
-----
Each ring node carries about 11 fF. A 2 um2 load source that can carry the
stage current at the VSG set by P0a is 6 to 8 um wide and adds 3.5 to 4.5 fF
of drain capacitance. The planned wire adds 1.8 to 3 fF, the next stage's
gates about 3 fF and the input drain about 1.4 fF. The power budget's 80 uA
ring at 1.8 GHz implies about 4 fF a node. The common-source stages also
draw their load current for as long as their output is low, so about half
of the ring current does no switching.

Fix
---
The sources were made stronger (loads 8 um by 0.25 um, inverter PMOS
sources 12 um by 0.17 um, inverter NMOS sources 8 um by 0.25 um at four
times N0) and the inverter input pair was made smaller. The ring now runs at
1.09 GHz at 125 uA (tt, high range) and draws about 180 uA with the N
branch. This is still short of the plan. Stronger sources give little more,
because their drain capacitance grows with them. Exploratory runs outside
the project with sources up to 16 um wide reached 1.57 GHz at 125 uA with
about 400 uA in the ring, and 1.79 GHz at 305 uA with the wire loads
removed. The frequency plan and the 500 uW limit cannot both be met with
this stage mix and these wire loads, so the remaining miss is left to the
plan.
