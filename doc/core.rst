==========================================
vco_core - bias bank and five-stage ring
==========================================

1. Design
=========

vco_core holds the bias bank and the ring. IIN is sunk from the gate-drain
node of the P0a diode, which is VBP. P0b is switched in parallel with P0a by
RNG, with its gate taken to VBP (low range) or to VDD (high range) through
transmission gates. P1 copies VBP into the N0 diode, which sets VBN. The ring
is CS1, CSI2, CS3, CSI4 and CS5 in a loop. The common-source stages (1, 3, 5)
have an NMOS input and a PMOS load on VBP. The current-starved inverters
(2, 4) have a PMOS source on VBP and an NMOS source on VBN. Node 2 feeds the
buffer and node 4 its dummy input.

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

The bank's own pins are ``iin rng vbp vbn vdd vss``. Pins iin and vbp are
one net, and a parent must join them (vco_core does). The input branch is
complete on iin alone, so the bank still loads the converter correctly with
vbp left open.

The device sizes are given in the following table. Every stage source and
P0 meet the matching areas of the gusring architecture, section 7.

=========  ==========================  ==================  ==========
Device     Role                        W / L (um)          Gate um2
=========  ==========================  ==================  ==========
P0a        IIN diode                   28 / 0.5, ng=10     14
P0b        range switch, 1.2 of P0a    33.6 / 0.5, ng=12   16.8
P1         copy into N0, 0.2 of P0a    5.6 / 0.5, ng=2     2.8
N0         VBN diode                   2 / 0.25            0.5
CS load    0.57 of P0a in W/L          8 / 0.25, ng=2      2.0
CS input   NMOS                        1.5 / 0.13          0.2
CSI PMOS   source                      12 / 0.17, ng=2     2.04
CSI NMOS   source, 4 times N0          8 / 0.25, ng=2      2.0
CSI pair   input inverter              1 / 0.13, 0.6 / 0.13
=========  ==========================  ==================  ==========

2. Wire loads
=============

The stages sit in one row at a 6 um pitch in the order 1, 5, 2, 4, 3, with
a dummy stage held off at each end, so the row is 42 um long. Each ring wire
is given 3 um of drops as well as its run along the row. The loads at
0.2 fF/um are listed in the following table.

=======  ========================  =======  =======
Net      Run                       Length   Load
=======  ========================  =======  =======
n1       CS1 to CSI2, 2 pitches    15 um    3.0 fF
n2       CSI2 to CS3, 2 pitches    15 um    3.0 fF
n3       CS3 to CSI4, 1 pitch      9 um     1.8 fF
n4       CSI4 to CS5, 2 pitches    15 um    3.0 fF
n5       CS5 to CS1, 1 pitch       9 um     1.8 fF
VBP      rail along the row        42 um    8.4 fF
VBN      rail along the row        42 um    8.4 fF
VBP      bank to row               15 um    3 fF
VBN      bank to row               15 um    3 fF
=======  ========================  =======  =======

The wires to the buffer belong to the top level. The bench adds 1 fF on
nodes 2 and 4 for them.

3. Bench
========

bench/ring.sp drives vco_core from a current sink on iin that ramps with the
supply, and steps IIN through 20, 45, 80, 125, 165 and 200 uA in one
transient of 83 ns. RNG comes from a static source through 10 kOhm. Nodes 2
and 4 carry the buffer's first inverter (0.5 um NMOS, 1.0 um PMOS) and a
3 fF second-stage load. For each step the deck prints the frequency of node
2, k = f/IIN, the VDD current (IIN included) and VSG of P0. Separate DC
copies of the bank and of each stage, at IIN = 165 uA, give the trip points
of section 5. Each run took 25 to 37 CPU seconds. The figures below were
made by

    signoff sim bench/core.toml ring --corner CORNER --at rng=RNG

with CORNER in tt, ss_lv_cold, ss_hv_cold and ff_lv_hot, and RNG 1 and 0.
Every run started from the supply ramp with no initial condition.

4. Frequency and current
========================

The high range (RNG = 1) is given in the following table, as f in GHz and
k in MHz/uA.

======  ============  ============  ============  ============
IIN uA  tt            ss_lv_cold    ss_hv_cold    ff_lv_hot
======  ============  ============  ============  ============
20      0.242  12.10  0.172   8.60  0.189   9.43  0.295  14.76
45      0.489  10.88  0.370   8.23  0.399   8.87  0.581  12.91
80      0.783   9.79  0.611   7.64  0.658   8.23  0.908  11.35
125     1.095   8.76  0.849   6.79  0.947   7.58  1.237   9.90
165     1.314   7.96  0.996   6.04  1.167   7.07  1.458   8.83
200     1.469   7.34  1.086   5.43  1.330   6.65  1.607   8.03
======  ============  ============  ============  ============

The low range (RNG = 0) is given in the following table, in the same units.

======  ============  ============  ============  ============
IIN uA  tt            ss_lv_cold    ss_hv_cold    ff_lv_hot
======  ============  ============  ============  ============
20      0.117   5.87  0.081   4.05  0.090   4.52  0.146   7.31
45      0.247   5.48  0.231   5.14  0.193   4.30  0.300   6.66
80      0.408   5.10  0.406   5.07  0.330   4.12  0.487   6.09
125     0.594   4.75  0.550   4.40  0.492   3.93  0.698   5.58
165     0.744   4.51  0.622   3.77  0.625   3.79  0.864   5.24
200     0.864   4.32  0.686   3.43  0.733   3.67  0.995   4.98
======  ============  ============  ============  ============

The high-to-low ratio at tt is 1.98 at 45 uA, 1.84 at 125 uA and 1.70 at
200 uA.

k against tt at 125 uA is compared with the plan's budget in the following
table.

==========  ======  ==========  ==========  =========
Range       tt      ss_lv_cold  ss_hv_cold  ff_lv_hot
==========  ======  ==========  ==========  =========
Budget      1       0.92        0.89        1.15
High        1       0.78        0.87        1.13
Low         1       0.93        0.83        1.18
==========  ======  ==========  ==========  =========

The VDD current of the core, IIN included, is given in uA in the following
table for the high range. The P1 and N0 branch draws 25.3 uA at 125 uA (tt,
high range) and 11.7 uA in the low range.

======  ===  ==========  ==========  =========
IIN uA  tt   ss_lv_cold  ss_hv_cold  ff_lv_hot
======  ===  ==========  ==========  =========
20      57   47          53          60
45      126  109         121         128
80      218  188         207         219
125     324  292         320         333
165     428  379         410         433
200     506  449         497         505
======  ===  ==========  ==========  =========

At 125 uA and tt the ring itself draws about 174 uA, against 80 uA in the
power budget. VSG of P0 in the high range is 0.70 V at 200 uA at
ss_lv_cold, and 0.68 V at 165 uA.

5. Trip points
==============

The load is taken to leave saturation where its current, with the input
off, has fallen 5% below its value at mid-supply. The trip points are the
inputs at which a stage's output crosses mid-supply. The figures at
IIN = 165 uA in the high range are given in volts in the following table.
The margin is the saturation edge less 0.1 V less the inverter trip point,
and must not be negative.

==========  ========  =========  ========  ========  ========
Corner      Load Vov  Sat. edge  CSI trip  CS trip   Margin
==========  ========  =========  ========  ========  ========
tt          0.396     0.804      0.611     0.708     0.092
ss_lv_cold  0.373     0.707      0.545     0.780     0.062
ss_hv_cold  0.454     0.866      0.668     0.778     0.099
ff_lv_hot   0.354     0.726      0.557     0.635     0.069
==========  ========  =========  ========  ========  ========

The inverter stages meet the rule at every corner. The common-source input
trips above the saturation edge at ss_lv_cold (0.78 V against 0.71 V), and
this slows CS1, which is driven by the rising edge of CS5. In the low range
the ss_lv_cold margin is 0.046 V.

6. Against the plan
===================

The ring misses its frequency plan. In the high range at tt it runs at
1.10 GHz at 125 uA against 1.8 GHz, 0.49 GHz at 45 uA against 0.67 GHz, and
reaches 1.47 GHz at 200 uA against at least 2.34 GHz. The ring draws about
twice its power budget at those frequencies. The cause and the runs behind
it are in the failure note on ring speed. k also falls with IIN, by about
40% from 20 to 200 uA, so the converter sees a compressed curve.

k at ss_lv_cold is 0.78 of tt in the high range against the 0.92 budget,
which is the loss that design review R4 predicted. The common-source input
trip above the load's saturation edge adds to it.

Not run: the crossings of the gusring architecture, section 8, mismatch,
and the ring inside the macro with the real buffer.
