==================================
vco_core layout - drawn VCO core
==================================

1. Design
=========

vco_core is drawn as one row of transistors between a VDD rail on top and a
VSS rail at the bottom. PMOS devices fill the upper half inside one NWell,
NMOS devices the lower half, and the ring's wiring runs in a channel between
them. From left to right the row holds the range switches and the RNG
inverter, the mirror array of the bank, the seven stage columns and the
decoupling capacitor. The drawing is made by ``make layout``, which runs
layout/vco_core.py in KLayout and writes build/gds/vco_core.gds. The GDS is
not committed.

The script places the kit's PCells (nmos, pmos, ntap1, ptap1 and via_stack of
SG13_dev) one at a time with klayout.db, and draws straight Metal1 and Metal2
wires between them, with no router. Metal1 runs vertically and Metal2
horizontally, apart from the two supply rails and short join bars in Metal1.
Every W, L and finger count is read from the core's netlists in spice/, and
every position is computed from the PCells' own geometry. The script stops
with an error when a netlist holds a transistor that it does not draw, or a
finger that is not a multiple of 10 nm, so a resize needs only
``make layout`` and the sign-off run.

The layout is shown in doc/vco_core_layout.png, written by
``klayout -zz -r layout/picture.py`` with KLAYOUT_PATH set to the kit's
KLayout folder.

2. Floorplan
============

2.1 Stage row
-------------

The stages sit in the order 1, 5, 2, 4, 3 with a dummy stage_cs at each end,
at a pitch of 6.08 um and in one orientation. The columns are listed in the
following table.

========  ========  =======  ========  ==============================
Column    Stage     Input    Output    Beside it
========  ========  =======  ========  ==============================
0         xdum1     VSS      VDD       row end
1         CS1       n5       n1
2         CS5       n4       n5        half of N0 and N1
3         CSI2      n1       n2
4         CSI4      n3       n4
5         CS3       n2       n3        half of N0 and N1
6         xdum2     VSS      VDD       row end
========  ========  =======  ========  ==============================

No ring wire spans more than two pitches. Each column has a poly spine on
its left that carries the input from a Metal2 track to the gates, and a
Metal1 bar that joins the output drains on the output's track. The three
ring tracks are 0.9 um apart, so that neighbouring ring nodes couple little.
In an inverter stage the PMOS source MPS and the NMOS source MNS are folded
into rows of equal fingers, the PMOS source above the inverter pair and the
NMOS source below it, and the script chooses the fold that gives the
smallest core. In a common-source stage the load sits at the bottom of the
PMOS half and the input device at the top of the NMOS half. The dummy
stages hold their input at VSS and their load gate and drain at VDD, as in
the netlist.

2.2 Bank
--------

P0a and P0b share one active. Their fingers are interleaved (b a b b a b b
a b in each row, an order that spreads each device evenly) and folded into
four rows whose fingers run through from row to row. P0a's gates meet on a
poly bar above the array and P0b's on one below it, each reaching only its
own fingers. A half of P1 stands at each side of the array, P2 beside it,
and a dummy PMOS unit with gate, source and drain on VDD closes each end.
N0 and N1 are split in halves between the columns of CS5 and CS3, beside
the NMOS sources of CSI2 and CSI4, with N1 above N0 on the same gates. Each
half is folded into rows that fit the column. With an odd finger count the
whole pair would stand beside CSI2 and a copy with every terminal on VSS
beside CSI4, so that both inverter stages see the same neighbour. The
switch pairs and the RNG inverter stand at the left end, each PMOS above
its NMOS.

2.3 Bias, supplies and ties
---------------------------

VBP (pin iin) and VBL run on Metal2 tracks under the VDD rail, and VBN on a
Metal2 track over the VSS rail, each along the whole row. The decoupling
capacitor on VBP stands at the right end. Each supply rail is 1.2 um of
Metal1. Well ties (ntap1, 1 um wide) lie along the VDD rail and above each
common-source load and the switch PMOS devices, and substrate ties (ptap1)
lie along the VSS rail and under each common-source input device and the
RNG inverter, so every N+ area is within 20 um of a substrate tie. The
whole PMOS half is one NWell.

2.4 Ports
---------

Every port of the subcircuit is labelled on metal in the top cell, in the
order of the .subckt line, as given in the following table.

======  =======  ===============================================
Port    Layer    Where
======  =======  ===============================================
iin     Metal2   VBP track, left end
rng     Metal2   RNG track of the switch section
n2      Metal2   node 2 track, CSI2 to CS3
n4      Metal2   node 4 track, CSI4 to CS5
vdd     Metal1   top rail
vss     Metal1   bottom rail
======  =======  ===============================================

3. Area
=======

The core is 72.83 by 30.00 um, 2185 um2 against the 2,500 um2 target
(vco_core.area_um2 of ``signoff run signoff/core.toml``). The inverter
stages' PMOS sources (72 um of width each) and the mirror array set the
height of the PMOS half.

4. Verification
===============

4.1 DRC and LVS
---------------

``signoff run signoff/core.toml --only drc`` finds no violation in the kit's
KLayout deck, antenna and density rules aside. LU.b and the spacing rules
beside wide Metal1 and Metal2 lines are judged there, by the kit's deck
inside signoff's drc check, and are not measured again by a script of the
project's own, because the project writes no check that signoff makes.

The core's netlists still carry the estimated ``cparasitic`` wire loads,
which signoff's lvs check refuses as elements that cannot be drawn. LVS was
therefore run against a copy of the netlists with those lines removed. It
matches 31 devices and 6 ports, after parallel fingers are merged and the
shorted dummies dropped. Once the wire loads leave spice/,
``signoff run signoff/core.toml`` makes the same match.

4.2 Extraction
--------------

Magic extracts 117.2 fF of wiring capacitance in all (vco_core.wiring_fF).
The ring nodes' share is given in the following table, summed over every
capacitor on the node in build/extracted/vco_core.spice (to ground and to
other nets), against the wire loads that spice/ring.sp estimates at
0.2 fF/um.

=====  ==========  =========
Node   Extracted   Estimate
=====  ==========  =========
n1     3.26 fF     2.6 fF
n2     2.41 fF     2.6 fF
n3     2.68 fF     1.6 fF
n4     3.04 fF     2.6 fF
n5     2.15 fF     1.6 fF
=====  ==========  =========

The extracted loads are 0.4 to 1.1 fF above the estimates on four nodes,
because the drawn pitch is 6.08 um against the 5 um of the estimate. Node
2 is 0.2 fF under its estimate. The track of node 4 lies between those of
nodes 1 and 2 and couples 0.5 fF to each, and the other pairs of ring
nodes couple 0.2 to 0.3 fF.

5. Start-up of the extracted core
=================================

bench/core_osc.sp runs the extracted core alone. The supply ramps from zero
in 2 ns with no initial condition. IIN is sunk at the 20 uA floor of the
core's tables, ramping with the supply, by a current sink with 20 MOhm
beside it. RNG comes through a kit inverter, and nodes 2 and 4 carry the
buffer (spice/buf.sp, node 2 on its input and node 4 on its dummy input,
CKOUT into 20 fF) and 1 fF of tap wire each. The run is 60 ns long. The
post script bench/core_osc.py prints started = 1 when node 2 runs from under
20% to over 80% of VDD in each of its last three cycles, and fails the run
when the raw file is missing or damaged.

The results are given in the following table, with the frequency over the
last three cycles and node 2's lowest peak and highest trough in them. They
were made by ``signoff run signoff/core.toml`` on a copy of the project whose
core netlists had the estimated wire loads removed, as in section 4.1.

==========  =====  ==========  ==========  ==========  =======
Corner      RNG    f (GHz)     Peak        Trough      started
==========  =====  ==========  ==========  ==========  =======
tt          0      0.362       90% VDD     2.9% VDD    1
tt          1      0.860       96% VDD     1.0% VDD    1
ss_lv_cold  0      0.321       96% VDD     0.1% VDD    1
ss_lv_cold  1      0.698       100% VDD    -3.6% VDD   1
ss_hv_cold  0      0.350       92% VDD     5.4% VDD    1
ss_hv_cold  1      0.804       97% VDD     1.4% VDD    1
ff_lv_hot   0      0.354       88% VDD     -0.3% VDD   1
ff_lv_hot   1      0.900       95% VDD     0.5% VDD    1
==========  =====  ==========  ==========  ==========  =======

The ring is running 20 ns after the ramp starts, at every corner. Node 2
does not reach VDD in the low range, where its peak is 88% of VDD at
ff_lv_hot.

The same bench on the schematic (``signoff sim signoff/core.toml core_osc
--schematic``) ran at 0.744 GHz (high range) and 0.311 GHz (low range) at
tt with the estimated wire loads, and at 0.929 and 0.390 GHz with them
removed. The extracted core therefore runs 16% faster at tt than the
schematic that the macro benches simulate today, 14 to 16% faster at every
corner in both ranges, and 7% slower than the bare schematic at tt. The
macro's frequency rows will move by about that much when they take the
extracted core.

The whole ``signoff run signoff/core.toml`` took 85 s of wall time and
2.5 CPU minutes on 2 cores (-j 2), of which the eight core_osc runs took
81 s.

6. Planted fault
================

tests/faults/core_p1_gate.patch takes P1's gate from the VBL track instead
of VBP, a slip on one call in the mirror array. It is applied to a copy of
the project and built with ``make layout``, and signoff's lvs check fails
on it, as the [[fault]] entry in signoff/core.toml requires.
