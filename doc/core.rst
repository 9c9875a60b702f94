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

MN1 of the converter sinks IIN straight from VBP and must stay saturated at
Vctrl 0.8 V, 1.08 V, ss, -40 C, so VSG of P0a may not exceed 0.68 V at the
top current at ss_lv_cold. In this kit |VT| of sg13_lv_pmos falls as L
grows and levels off above about 0.5 um. The constant-current threshold
(100 nA per square, 1.08 V, ss, -40 C) is given in the following table.

=========  =====  =====  =====  =====  =====  =====  =====  =====
L (um)     0.13   0.18   0.25   0.35   0.5    0.7    1      2
|VT| (V)   0.503  0.485  0.471  0.460  0.452  0.446  0.441  0.436
=========  =====  =====  =====  =====  =====  =====  =====  =====

P0a is 36 um / 0.5 um (18 um2). Longer devices gain under 16 mV more and
cost area and VBP capacitance. P0a, P0b, P1 and the inverter stages' PMOS
sources share that length so that their ratios hold at every corner.

A mirror copies VSG, so loads on VBP would run at about 0.15 V of overdrive
at tt. A common-source load for 60 to 80 uA would then be 16 to 30 um wide
and put its drain on a ring node. With the loads on VBP (18 um / 0.3 um for
about 67 uA) the ring ran at 0.91 GHz for 287 uA of VDD current at tt and
67 uA of IIN, against 1.12 GHz for 272 uA with narrow loads on a separate
high-overdrive bias. Both figures come from exploration decks that are not
committed. The loads therefore take VBL from the P2 diode at 0.4 to 0.46 V
of overdrive, which keeps them 5.5 um wide. The price is the N1 and P2
branch, a third of IIN, and two more devices whose noise and mismatch are
common to all three loads. The inverter stages' PMOS sources stay on VBP,
because their drains sit on internal nodes where width costs no ring-node
capacitance.

N1 must stay saturated under P2, whose VSG reaches about 0.8 V at the top
current at ss_lv_cold, so N0 and N1 run at low overdrive (W/L 16). This
breaks the 0.25 V rule of the gusring architecture, section 13, for the N
branch. Their 0.5 um length keeps the VBN pole above 30 MHz at the floor
current (section 8).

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
(drain, gate, source, bulk), with the sizes of the tables below.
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

4. Bench
========

bench/ring.sp drives vco_core from a current sink on iin that ramps with the
supply. The ring starts at 16 uA, and IIN then steps through 20, 28, 40, 55,
70, 85, 110, 150 and 200 uA, 9 ns a step, in one transient of 115 ns. Each
step is measured over its last 6 ns. RNG comes from a static source through
10 kOhm. Nodes 2 and 4 carry the buffer's first inverter (0.3 um NMOS,
0.6 um PMOS) with 2 fF of second-stage load and 1 fF of wire. For each step
the deck prints the frequency of node 2, the VDD current (IIN included) and
VSG of P0a. DC copies of the bank and of each stage at 200 uA give the trip
points of section 7, and a second, idle core gives the bandwidth of
section 8. Each run took about 50 CPU seconds. Every table below was made by

    signoff sim bench/core.toml ring --corner CORNER --at rng=RNG --out DIR

with CORNER in tt, ss_lv_cold, ss_hv_cold and ff_lv_hot, RNG 1 and 0, and
one DIR per run. Every run started from the supply ramp with no initial
condition, and the ring ran at every step of every run.

5. Frequency against IIN
========================

The IIN range asked of the converter is a 20 uA floor and a 200 uA top. The
high range (RNG = 1) is given in GHz in the following table.

======  ==========  ==========  ==========  ==========
IIN uA  tt          ss_lv_cold  ss_hv_cold  ff_lv_hot
======  ==========  ==========  ==========  ==========
16      0.637       0.521       0.603       0.665
20      0.719       0.595       0.678       0.754
28      0.905       0.739       0.852       0.960
40      1.159       0.937       1.090       1.237
55      1.431       1.138       1.343       1.530
70      1.647       1.290       1.557       1.760
85      1.824       1.413       1.740       1.941
110     2.058       1.562       1.978       2.160
150     2.325       1.709       2.275       2.387
200     2.538       1.788       2.532       2.535
======  ==========  ==========  ==========  ==========

The low range (RNG = 0) is given in GHz in the following table.

======  ==========  ==========  ==========  ==========
IIN uA  tt          ss_lv_cold  ss_hv_cold  ff_lv_hot
======  ==========  ==========  ==========  ==========
16      0.250       0.253       0.261       0.254
20      0.291       0.277       0.286       0.279
28      0.393       0.386       0.378       0.377
40      0.535       0.555       0.525       0.552
55      0.701       0.722       0.663       0.733
70      0.848       0.858       0.797       0.889
85      0.973       0.976       0.909       1.036
110     1.159       1.163       1.079       1.237
150     1.405       1.379       1.321       1.502
200     1.650       1.517       1.568       1.755
======  ==========  ==========  ==========  ==========

At tt in the high range, 1.25 GHz is reached at about 45 uA and 1.8 GHz at
about 83 uA. At the 20 uA floor at ff_lv_hot the ring runs at 0.754 GHz in
the high range and 0.279 GHz in the low range. The high-to-low ratio at
85 uA is 1.88 at tt, 1.45 at ss_lv_cold, 1.92 at ss_hv_cold and 1.87 at
ff_lv_hot, and at the 200 uA top 1.54, 1.18, 1.61 and 1.44.

6. Current and power
====================

The VDD current of the core, IIN included, is given in uA in the following
table for the high range.

======  ==========  ==========  ==========  ==========
IIN uA  tt          ss_lv_cold  ss_hv_cold  ff_lv_hot
======  ==========  ==========  ==========  ==========
16      114         90          115         118
20      138         105         134         134
28      172         150         177         173
40      240         200         235         244
55      311         256         314         310
70      381         317         386         374
85      443         363         454         438
110     535         445         548         530
150     676         566         693         664
200     834         698         867         795
======  ==========  ==========  ==========  ==========

The low range is given in the following table.

======  ==========  ==========  ==========  ==========
IIN uA  tt          ss_lv_cold  ss_hv_cold  ff_lv_hot
======  ==========  ==========  ==========  ==========
16      54          36          40          56
20      68          61          69          69
28      85          79          85          84
40      130         123         125         123
55      172         170         167         165
70      207         208         207         213
85      242         248         242         248
110     307         318         310         305
150     403         423         405         400
200     511         518         522         511
======  ==========  ==========  ==========  ==========

At 1.8 GHz, tt, high range, the core draws about 434 uA. Of this, 83 uA is
IIN, about 59 uA the P1 and N1 branches (48 uA at 67 uA of IIN in the DC
copy) and about 292 uA the ring.

VSG of P0a in volts is given in the following table for the high range.

======  ==========  ==========  ==========  ==========
IIN uA  tt          ss_lv_cold  ss_hv_cold  ff_lv_hot
======  ==========  ==========  ==========  ==========
16      0.405       0.484       0.483       0.318
20      0.416       0.492       0.492       0.329
28      0.435       0.510       0.509       0.351
40      0.459       0.530       0.529       0.378
55      0.483       0.551       0.550       0.405
70      0.504       0.569       0.568       0.427
85      0.522       0.584       0.584       0.447
110     0.547       0.606       0.606       0.475
150     0.582       0.637       0.637       0.513
200     0.619       0.670       0.670       0.553
======  ==========  ==========  ==========  ==========

The low range, with P0b in parallel, is given in the following table.

======  ==========  ==========  ==========  ==========
IIN uA  tt          ss_lv_cold  ss_hv_cold  ff_lv_hot
======  ==========  ==========  ==========  ==========
16      0.355       0.446       0.443       0.260
20      0.364       0.453       0.450       0.271
28      0.378       0.469       0.462       0.287
40      0.397       0.488       0.476       0.307
55      0.413       0.506       0.490       0.326
70      0.427       0.520       0.502       0.342
85      0.438       0.532       0.511       0.355
110     0.455       0.552       0.526       0.374
150     0.478       0.578       0.546       0.399
200     0.501       0.596       0.567       0.425
======  ==========  ==========  ==========  ==========

At the 200 uA top, VSG of P0a is 0.670 V at ss_lv_cold, within the 0.68 V
that MN1 allows.

7. Trip points
==============

The load is taken to leave saturation where its current, with the input
off, has fallen 5% below its value at mid-supply. The trip points are the
inputs at which a stage's output crosses mid-supply. The figures at
IIN = 200 uA in the high range are given in volts in the following table.
The margin is the saturation edge less 0.1 V less the inverter trip point,
and must not be negative at ss_lv_cold (design review, R4).

==========  ========  =========  ========  ========  ========
Corner      Load Vov  Sat. edge  CSI trip  CS trip   Margin
==========  ========  =========  ========  ========  ========
tt          0.460     0.740      0.593     0.812     0.047
ss_lv_cold  0.399     0.681      0.519     0.864     0.062
ss_hv_cold  0.462     0.858      0.646     0.892     0.113
ff_lv_hot   0.438     0.642      0.546     0.729     -0.003
==========  ========  =========  ========  ========  ========

In the low range the margins are 0.126 V (tt), 0.128 V (ss_lv_cold),
0.183 V (ss_hv_cold) and 0.062 V (ff_lv_hot). The common-source input
still trips above the load's saturation edge at every corner.

8. Bias bandwidth and decoupling
================================

Only VBP is decoupled, by a 20 um2 PMOS capacitor to VDD beside the gates of
the inverter stages' PMOS sources (72 um each). VBL and VBN are diodes at a
third of IIN, and a capacitor there would pull their pole under 30 MHz at
the floor. The ring's ripple on them is left in place. It repeats every
cycle, so it shifts the frequency by a fixed amount that the tables include.

The bandwidth from IIN to the stage currents is read on a second core held
at its DC point with IIN at the 20 uA floor, where it is lowest. Copies of a
load (on VBL), of an inverter stage's PMOS source (on VBP) and of its NMOS
source (on VBN) with their drains at mid-supply give the -3 dB frequencies
in MHz in the following table. They come from the same runs as section 4.

==========  =====  =====  =====  =====  =====  =====
Corner      Load   PMOS   NMOS   Load   PMOS   NMOS
            high   high   high   low    low    low
==========  =====  =====  =====  =====  =====  =====
tt          36.5   44.8   39.3   35.5   80.2   42.7
ss_lv_cold  40.5   50.1   44.6   64.2   119.9  78.8
ss_hv_cold  42.1   52.1   45.8   44.1   108.5  56.4
ff_lv_hot   32.9   40.3   35.1   30.8   64.6   35.7
==========  =====  =====  =====  =====  =====  =====

Every figure is above 30 MHz, with the least margin for the loads at
ff_lv_hot.

9. Mismatch
===========

bench/core_mc.sp runs vco_core alone at 45 uA of IIN, tt, high range, the
IIN that gives 1.25 GHz in section 5. IIN comes from a bench sink with
2 MOhm and 4 fF beside it, and nodes 2 and 4 carry the ring bench's buffer
load. The row core_mc_sigma of bench/core.toml holds the core's share of
the frequency spread to 0.015. The run

    signoff sim bench/core.toml core_mc --corner tt --samples 30 -j 2

gave a mean of 1.28 GHz and sigma over mean of 0.0240 over 30 fixed-seed
samples, so the row is not met. The estimate in the design failure note on
the core's mismatch puts most of it on N0 and N1, which run at low
overdrive in the path to the loads.

10. Loop gain
=============

The loop-gain testbench (loopgain, in signoff/gusring.toml) puts a Tian
probe between node 5 and CS1's gate. The converter of the first cut tops out
near 55 uA and cannot drive this core, so the bench feeds iin from a sink at
the 20 uA floor with 2 MOhm beside it, which stands for Vctrl 0.3 V. VBP
keeps the core's own decoupling and VBL and VBN are held by 1 uF bench
capacitors, as the design failure note on the loop-gain holds of this cut
explains. The figures are given in the following table.

==========  ==============  ===============  ==============  ===============
Corner      Gain, high      Crossover, high  Gain, low       Crossover, low
==========  ==============  ===============  ==============  ===============
tt          1.21e5          82.9 MHz         1.03e5          50.5 MHz
ss_lv_cold  1.11e5          78.4 MHz         1.24e5          44.9 MHz
ss_hv_cold  2.12e5          69.2 MHz         1.90e5          47.0 MHz
ff_lv_hot   7.36e4          90.8 MHz         6.56e4          52.5 MHz
==========  ==============  ===============  ==============  ===============

Each figure was made by

    signoff sim signoff/gusring.toml loopgain --corner CORNER --at rng=RNG --out DIR

11. Against the targets
=======================

The following targets are met in the ring-only bench: VSG of P0a at the top
(0.670 V at ss_lv_cold against 0.68 V), the low range's top (1.517 GHz at
ss_lv_cold and 1.568 GHz at ss_hv_cold against 1.05 GHz), both floors at
ff_lv_hot, the R4 margin at ss_lv_cold in both ranges, the 30 MHz bias
bandwidth, the loop gain, a stage-source area of 2 um2 or more, and an N
branch on devices of 4 um2 at a third of IIN.

The following are not met, each with a design failure note:

- Power. The core draws about 434 uA at 1.8 GHz, tt, 351 uA of it beside
  IIN, against about 200 uA.
- The high range's top at ss_lv_cold is 1.788 GHz at 200 uA, under 1.8 GHz.
- Core mismatch is 0.024 against a share of 0.015.
- N0 and N1 run at low overdrive, under the 0.25 V of the gusring
  architecture, section 13, because N1 must stay saturated under P2.
- IIN at 1.8 GHz, tt, is about 83 uA, above the 60 to 75 uA asked.
- The high-to-low ratio at the top falls to 1.18 at ss_lv_cold.

Not run on this cut: duty at 1.25 GHz and start-up inside the macro, both of
which need the converter's second cut, and the crossings of the gusring
architecture, section 8.
