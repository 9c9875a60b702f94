==================================
vco_core layout - drawn VCO core
==================================

1. Design
=========

vco_core is drawn as one row of devices between a VDD rail on top and a VSS
rail at the bottom. PMOS devices fill the upper half, NMOS devices the lower
half, and the ring's wiring runs in a channel between them. From left to
right the row holds the range switches and the RNG inverter, the column of
level-shift resistors, the mirror array of the bank, the seven stage
columns and the bias decoupling (a PMOS capacitor on VBP above an NMOS
capacitor on VBN) at the right end. The MIM capacitor of the bank lies over the resistor column and the
mirror array. The drawing is made by ``make layout``, which runs
layout/vco_core.py in KLayout and writes build/gds/vco_core.gds. The GDS is
not committed.

The script places the kit's PCells (nmos, pmos, rppd, cmim, ntap1, ptap1 and
via_stack of SG13_dev) one at a time with klayout.db, and draws straight
Metal1 and Metal2 wires between them, with no router. Metal1 runs
vertically and Metal2 horizontally, apart from the supply rails, short join
bars and the resistors' contact bars in Metal1. Every W, L, finger count and
resistor length is read from the core's netlists in spice/, and every
position is computed from the PCells' own geometry. The script stops with
an error when a netlist holds a device that it does not draw, a finger that
is not a multiple of 10 nm, or a net for which it has no track, so a resize
needs only ``make layout`` and the sign-off run.

The layout is shown in doc/vco_core_layout.png, written by
``klayout -zz -r layout/picture.py`` with KLAYOUT_PATH set to the kit's
KLayout folder. The figures below were made with P0a at 10/1.4 um on eight
fingers, the CS loads at 3.4/0.36 um and RS at two 20.2 um rppd, with the
ring row at a pitch of 3.32 um and N0 under the common-source input devices.

2. Floorplan
============

2.1 Stage row
-------------

The stages sit in the order 1, 5, 2, 4, 3 with a dummy stage_cs at each end,
at a pitch of 3.32 um and in one orientation. The columns are listed in the
following table.

========  ========  =======  ========  =================================
Column    Stage     Input    Output    Also in the column
========  ========  =======  ========  =================================
0         xdum1     VSS      VDD       row end
1         CS1       n5       n1
2         CS5       n4       n5        one half of N0, under the input
3         CSI2      n1       n2
4         CSI4      n3       n4
5         CS3       n2       n3        the other half of N0
6         xdum2     VSS      VDD       row end
========  ========  =======  ========  =================================

No ring wire spans more than two pitches. Each column has a poly spine on
its left that carries the input from a Metal2 track to the gates, and a
Metal1 bar that joins the output drains on the output's track. The three
ring tracks are 0.9 um apart, so that neighbouring ring nodes couple little.
They are drawn at the minimum Metal2 width of 0.2 um, and the outer ones lie
0.35 um from the actives, over the gate bars, so that the Metal1 drains and
the poly spines that cross the channel are as short as the rules allow. A
closer track pitch was tried and saved less on the drops than it added in
coupling between the tracks, and a Metal1 riser in place of the poly spine
coupled each stage's input to its own output. In an inverter stage MPS sits
directly above MPI and the NMOS source MNS at the bottom of the NMOS half,
each folded into rows of equal fingers, and the script chooses the fold that
gives the smallest core (MPS in one row, MNS in two). This keeps the source
node between MPS and MPI short, however much height the resistors add to the
PMOS half. In a common-source stage the load sits at the bottom of the PMOS
half and the input device at the top of the NMOS half. The dummy stages hold
their input at VSS and their load gate and drain at VDD, as in the netlist.

2.2 Bank
--------

P0a, P0b and P1 are split into two units each (P0a 5/1.4 um on four
fingers, P0b 1.3/0.13 um, P1 0.5/1.0 um) and placed about a common centre
in the order P1 P0b P0a P0a P0b P1, with a dummy unit at each end whose
gate, source and drain are on VDD. A unit wider than 5 um folds into rows
of equal fingers, so each P0a unit stands as two rows of two fingers, with
its fingers and strips joined across the gap between the rows. Each unit takes its gate up to its track (VBP, or the
switched gate for P0b) and its drain down, to the IIN track for P0a and P0b
and to the VBN track for P1. N0 is split into two halves of 0.4/2.0 um,
placed at the foot of the CS5 and CS3 columns, under their input devices,
and so beside the NMOS sources of CSI2 and CSI4 and at their height. The
switch pairs and the RNG inverter stand at the left end, each PMOS above
its NMOS.

The two rppd resistors (0.5 by 20.2 um each) stand upright in a column between
the switches and the mirror array. The column is cut out of the NWell, so
their bodies lie on the substrate like the netlist's third terminal. RS1's
top contact drops beside the column to the IIN track, the bottom contacts
are joined, and RS2's top contact meets the VBP track. The resistors set the
height of the core, because the PMOS half is made tall enough for them to
stand between the VSS rail and the VBP track.

The MIM capacitor (12 by 12 um) lies over the resistor column and the mirror
array. Its bottom plate (Metal5) takes a via stack from the VBP track, and
its top plate (TopMetal1) a lead to a via stack on the IIN track, left of the
column.

2.3 Bias, supplies and ties
---------------------------

VBP and the switched gate of P0b run on Metal2 tracks under the VDD rail,
VBN on a Metal2 track over the VSS rail, each as far as its devices reach.
IIN runs on a middle track of the bank section. Each supply rail is 1.2 um
of Metal1. Well ties (ntap1, 1 um wide) lie along the VDD rail and above the
RNG inverter's PMOS, and substrate ties (ptap1) lie along the VSS rail and
under each common-source input device and the RNG inverter, so every N+
area is within 20 um of a substrate tie. The NWell is split in two by the
resistor column, and each part has its own well ties.

2.4 Ports
---------

Every port of the subcircuit is labelled on metal in the top cell, in the
order of the .subckt line, as given in the following table.

======  =======  ===============================================
Port    Layer    Where
======  =======  ===============================================
iin     Metal2   IIN track, at the MIM's via stack
vbp     Metal2   VBP track, left end
rng     Metal2   RNG track of the switch section
n2      Metal2   node 2 track, CSI2 to CS3
n4      Metal2   node 4 track, CSI4 to CS5
vdd     Metal1   top rail
vss     Metal1   bottom rail
======  =======  ===============================================

3. Area
=======

The core is 57.37 by 24.48 um with the bias decoupling. signoff's bounding
box, with the NWell's margin, is 1427.7 um2 against the 2,500 um2 target
(vco_core.area_um2 of ``signoff run signoff/core.toml`` on 2026-12-26, with
CP at 13 um2 and the N branch at half its first size). It was 1496.3 um2
with CP at 20 um2 and the N branch at its first size, and
1585 um2 with P0a at 3.6/0.3 um, the loads at 0.18 um and RS at 25 um, and
1673.5 um2 with the present sizes before P0a's units were folded. The
shorter resistors took the height down by 4.8 um. The height is set by the
20.2 um resistors and the width mostly by the stage pitch and the mirror
array. The pitch is set by a CS column, whose load now has two 0.36 um
fingers beside its gate spine.

4. Verification
===============

4.1 DRC and LVS
---------------

``signoff run signoff/core.toml --only drc,lvs`` finds no violation in the
kit's KLayout deck, antenna and density rules aside, and matches 36 devices
and 7 ports after parallel units are merged and the shorted dummies
dropped. LU.b and the spacing rules beside wide Metal1 and Metal2 lines are
judged by the kit's KLayout deck inside signoff's drc check, and are not
measured again by a script of the project's own.

4.2 Extraction
--------------

Magic extracts 85.6 fF of wiring capacitance in all (vco_core.wiring_fF of
``signoff run signoff/core.toml -j 2``). The share of the ring, inverter
source and bias nodes is given in the following table, summed over every
capacitor on the node in the netlist of ``signoff extract signoff/core.toml
vco_core`` (to ground and to other nets).

============  =========  ==============
Node          Extracted  Largest part
============  =========  ==============
n1            2.25 fF    0.88 fF to VSS
n2            1.69 fF    0.56 fF to VSS
n3            2.03 fF    0.89 fF to VSS
n4            2.10 fF    0.66 fF to VSS
n5            1.54 fF    0.77 fF to VSS
CSI2 top      2.64 fF    2.03 fF to VDD
CSI4 top      2.65 fF    2.03 fF to VDD
CSI2 bottom   1.55 fF    1.08 fF to VSS
CSI4 bottom   1.53 fF    1.10 fF to VSS
iin           11.1 fF    4.52 fF to VDD
vbp           32.4 fF    20.1 fF to VDD
vbn           14.5 fF    11.1 fF to VSS
============  =========  ==============

The larger P0a adds its Metal1 strips to IIN and VBP, which is where most
of the extra wiring against the former bank (77.9 fF) lies.

Most of the capacitance on the inverter stages' source nodes lies between
the PCells' own Metal1 strips across the gates of MPS and MNS, which the
wiring does not change.

The MIM capacitor's own 0.2 pF between IIN and VBP is a device and is not
counted here.

5. Start-up of the extracted core
=================================

bench/core_osc.sp runs the extracted core alone. The supply ramps from zero
in 2 ns with no initial condition. The floor current is sunk as the
converter sinks it, 10 uA from vbp and the rest of IIN (none at the floor)
from iin, each ramping with the supply by a current sink with 20 MOhm
beside it. The converter's floor is now 12.5 uA, so the bench starts the
core at a lower current than the macro ever gives it. RNG comes through a
kit inverter, and nodes 2 and 4 carry the buffer (spice/buf.sp, node 2 on
its input and node 4 on its dummy input, CKOUT into 20 fF) and 1 fF of tap
wire each. The run is 60 ns long. The post script bench/core_osc.py prints
started = 1 when node 2 runs from under 20% to over 80% of VDD in each of
its last three cycles, and fails the run when the raw file is missing or
damaged.

The results of ``signoff run signoff/core.toml -j 2`` are given in the
following table, with the frequency over the last three cycles and node 2's
lowest peak and highest trough in them.

==========  =====  ==========  ==========  ==========  =======
Corner      RNG    f (GHz)     Peak        Trough      started
==========  =====  ==========  ==========  ==========  =======
tt          0      0.221       100% VDD    -2.0% VDD   1
tt          1      0.410       101% VDD    -2.0% VDD   1
ss_lv_cold  0      0.265       101% VDD    -4.0% VDD   1
ss_lv_cold  1      0.359       101% VDD    -4.2% VDD   1
ss_hv_cold  0      0.248       100% VDD    -2.6% VDD   1
ss_hv_cold  1      0.343       101% VDD    -2.6% VDD   1
ff_lv_hot   0      0.208       100% VDD    -1.3% VDD   1
ff_lv_hot   1      0.476       101% VDD    -1.5% VDD   1
==========  =====  ==========  ==========  ==========  =======

At the same 10 uA the ring runs slower than with the former bank (0.555 GHz
at tt in the high range), because the CS loads now copy a smaller share of
P0a's current (W/L 9.4 against P0a's 7.1, before 18.9 against 12).

The same bench on the schematic (``signoff sim signoff/core.toml core_osc
--schematic -j 2``) ran at 0.414 GHz (high range) and 0.223 GHz (low range)
at tt. The extracted core runs between 1.9% slower and 0.4% faster than the
schematic at every corner in both ranges.

The whole ``signoff run signoff/core.toml -j 2`` took 41 s of wall time and
1.2 CPU minutes.

6. Planted fault
================

tests/faults/core_p0b_gate.patch takes the gates of both P0b units from the
VBP track instead of the switched gate's track, a slip on one line of the
mirror array that leaves RNG without effect. It is applied to a copy of the
project and built with ``make layout``, and signoff's lvs check fails on it
(VBP gains a PMOS gate in the layout, and the switched gate is left
unmatched), as the [[fault]] entry in signoff/core.toml requires.
