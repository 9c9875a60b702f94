==========================================
vco_core - bias bank and five-stage ring
==========================================

1. Design
=========

vco_core holds the bias bank and the ring. IIN is sunk from the gate-drain
node of the P0a diode, which is VBP. P0b is switched in parallel with P0a by
RNG, with its gate taken to VBP (low range) or to VDD (high range) through
transmission gates. P1 copies VBP into the N0 diode, which sets VBN, and N1
copies VBN into the P2 diode, which sets VBL. The ring is CS1, CSI2, CS3,
CSI4 and CS5 in a loop. The common-source stages (1, 3, 5) have an NMOS input
and a PMOS load on VBL. The current-starved inverters (2, 4) have a PMOS
source on VBP and an NMOS source on VBN. Node 2 feeds the buffer and node 4
its dummy input. A MOS capacitor beside the row holds VBP to VDD.

P0a runs at low overdrive, because MN1 of the converter sinks IIN straight
from VBP and must stay saturated at the top current. A mirror copies VSG, so
loads on VBP would run at the same low overdrive and need wide drains on the
ring nodes. The common-source loads therefore take VBL, which sits at high
overdrive. The inverter stages' PMOS sources stay on VBP, because their
drains sit on internal nodes where width costs no ring-node capacitance.

The pins are listed in the following table.

=====  =========  ==================================================
Pin    Direction  Description
=====  =========  ==================================================
iin    input      IIN sunk by the converter, the P0a diode node (VBP)
rng    input      1 selects the high range, static, VDD levels
n2     output     ring node 2, to the buffer
n4     output     ring node 4, to the buffer's dummy input
vdd    supply     1.08 to 1.32 V
vss    ground
=====  =========  ==================================================

The bank's own pins are ``iin rng vbp vbn vbl vdd vss`` and the ring's are
``n1 n2 n3 n4 n5 fb vbp vbn vbl vdd vss``. Pin vbl is new in this cut. Pin
fb is the gate of CS1 at the far end of the feedback wire from node 5.
vco_core gives n5 to both pins, and a loop-gain bench can put its probe
between them. Pins iin and vbp are one net, and a parent must join them
(vco_core does).

2. Devices
==========

The devices of vco_core are listed in the following table with their nets
(drain, gate, source, bulk). Sizes may still move while the ring is sized.
Stage devices are listed once per stage cell, and the ring holds three
stage_cs, two stage_csi and two dummy stage_cs at the row ends, whose input is
held at VSS and whose load gate is held at VDD.

=========  ==========  ===========================  ===============  =========================================
Cell       Device      Nets (d g s b)               W / L (um), ng   Role
=========  ==========  ===========================  ===============  =========================================
bank       xp0a        iin iin vdd vdd              36 / 0.5, 12     P0a, IIN diode (VBP)
bank       xp0b        iin gate vdd vdd             72 / 0.5, 24     P0b, range switch
bank       xmi_n       rngb rng vss vss             0.5 / 0.13, 1    RNG inverter
bank       xmi_p       rngb rng vdd vdd             1 / 0.13, 1      RNG inverter
bank       xmt_n       gate rngb iin vss            1 / 0.13, 1      P0b gate to VBP, low range
bank       xmt_p       gate rng iin vdd             1 / 0.13, 1      P0b gate to VBP, low range
bank       xmh_n       gate rng vdd vss             1 / 0.13, 1      P0b gate to VDD, high range
bank       xmh_p       gate rngb vdd vdd            1 / 0.13, 1      P0b gate to VDD, high range
bank       xp1         vbn iin vdd vdd              12 / 0.5, 4      P1, copy of VBP into N0
bank       xn0         vbn vbn vss vss              8 / 0.5, 4       N0, VBN diode
bank       xn1         vbl vbn vss vss              8 / 0.5, 4       N1, copy of VBN into P2
bank       xp2         vbl vbl vdd vdd              1.6 / 0.4, 1     P2, VBL diode
stage_cs   xmn         out in vss vss               1.9 / 0.13, 1    input
stage_cs   xmp         out vbl vdd vdd              5.5 / 0.4, 2     load
stage_csi  xmps        top vbp vdd vdd              72 / 0.5, 24     PMOS source
stage_csi  xmns        bot vbn vss vss              16 / 0.5, 8      NMOS source
stage_csi  xmpi        out in top vdd               2.0 / 0.13, 2    inverter PMOS
stage_csi  xmni        out in bot vss               1.1 / 0.18, 1    inverter NMOS
ring       xcdp        vdd vbp vdd vdd              10 / 2, 2        VBP decoupling, PMOS
=========  ==========  ===========================  ===============  =========================================

Every device is sg13_lv. P0a, P0b, P1 and the inverter stages' PMOS sources
are interdigitated as one family of 0.5 um devices, N0, N1 and the inverter
stages' NMOS sources as one family of 0.5 um devices, and P2 sits beside the
common-source loads (0.4 um).

3. Wire loads
=============

The stages sit in one row at a 5 um pitch in the order 1, 5, 2, 4, 3, with
a dummy stage held off at each end, so the row is 35 um long. Each ring wire
is given 3 um of drops as well as its run along the row. The loads at
0.2 fF/um are listed in the following table.

=======  ========================  =======  =======
Net      Run                       Length   Load
=======  ========================  =======  =======
n1       CS1 to CSI2, 2 pitches    13 um    2.6 fF
n2       CSI2 to CS3, 2 pitches    13 um    2.6 fF
n3       CS3 to CSI4, 1 pitch      8 um     1.6 fF
n4       CSI4 to CS5, 2 pitches    13 um    2.6 fF
n5       CS5 to CS1, 1 pitch       8 um     1.6 fF
VBP      rail along the row        35 um    7 fF
VBN      rail along the row        35 um    7 fF
VBL      rail along the row        35 um    7 fF
VBP      bank to row               15 um    3 fF
VBN      bank to row               15 um    3 fF
VBL      bank to row               15 um    3 fF
=======  ========================  =======  =======

The wires to the buffer belong to the top level. The bench adds 1 fF on
nodes 2 and 4 for them.

4. Results
==========

The frequency and current tables of this cut have not been run yet. The
first cut's tables are in the history of this file.
