=============================================
vco_core: bias too slow with large capacitors
=============================================

What failed
-----------
The first netlist of the second cut held VBP, VBL and VBN with 50 um2 MOS
capacitors each. In ``signoff sim bench/core.toml ring --corner tt --at
rng=1`` the ring had not started at 12 to 24 uA of IIN by the end of the
first window (34 ns), and the frequency lagged each 9 ns IIN step (0.96 GHz
at 65 uA, 1.50 GHz at 80 uA).

Cause
-----
VBN and VBL are diodes at a third of IIN, a few microamps at the floor.
With 0.6 pF each their pole fell to a few MHz, and their slew after a step
took tens of ns.

Fix
---
The VBL and VBN capacitors were removed and N0, N1 and the inverter stages'
NMOS sources were shortened from 1 um to 0.5 um. VBP keeps a 20 um2
capacitor beside the inverter stages' PMOS source gates. At the 20 uA floor
the stage currents now follow IIN to 30 MHz or more at every corner
(vco_core, section 8), and the ring runs at every step.
