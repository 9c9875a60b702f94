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

The bank's own pins are ``iin rng vbp vbn vdd vss`` and the ring's are
``n1 n2 n3 n4 n5 fb vbp vbn vdd vss``. Pin fb is the gate of CS1 at the far
end of the feedback wire from node 5. vco_core gives n5 to both pins, and a
loop-gain bench can put its probe between them. Pins iin and vbp are
one net, and a parent must join them (vco_core does). The input branch is
complete on iin alone, so the bank still loads the converter correctly with
vbp left open.

P0a is small and runs at high overdrive, so the stages get a large mirror
gain and IIN stays small. VSG of P0a may reach 0.88 V at ss_lv_cold and the
50 uA top. Every PMOS mirror device has L = 0.18 um and every NMOS mirror
device L = 0.25 um, so the ratios hold at every corner. The device sizes
are given in the following table.

=========  ===========================  ==================  ========
Device     Role                         W / L (um)          Gate um2
=========  ===========================  ==================  ========
P0a        IIN diode                    1.3 / 0.18          0.23
P0b        range switch, 1.23 of P0a    1.6 / 0.18          0.29
P1         copy into N0, 0.15 of P0a    0.2 / 0.18          0.04
N0         VBN diode                    0.3 / 0.25          0.08
CS load    2.6 times P0a                3.4 / 0.18, ng=2    0.61
CS input   NMOS                         1.8 / 0.13          0.23
CSI PMOS   source, 15 times P0a         20 / 0.18, ng=2     3.6
CSI NMOS   source, 40 times N0          12 / 0.25, ng=4     3.0
CSI PMOS   inverter pair                2.4 / 0.13, ng=2    0.31
CSI NMOS   inverter pair                1.0 / 0.18          0.18
=========  ===========================  ==================  ========

Every stage source is at least 0.5 um2. The five sources average out, and
at 0.4 V overdrive 0.5 um2 gives under 1% of frequency spread. P0a is far
below the 5 um2 of the gusring architecture, section 7, so its offset
against the stage sources is a larger share of the mismatch budget than
planned. The inverter stages' sources are wide because their drains sit on
the internal nodes, which act as charge reservoirs. The inverter pair's
NMOS is 0.18 um long, because a 0.13 um NMOS carries much less current
at -40 C and low gate drive in this kit.

2. Wire loads
=============

The stages sit in one row at a 4 um pitch in the order 1, 5, 2, 4, 3, with
a dummy stage held off at each end, so the row is 28 um long. Each ring wire
is given 3 um of drops as well as its run along the row. The loads at
0.2 fF/um are listed in the following table.

=======  ========================  =======  =======
Net      Run                       Length   Load
=======  ========================  =======  =======
n1       CS1 to CSI2, 2 pitches    11 um    2.2 fF
n2       CSI2 to CS3, 2 pitches    11 um    2.2 fF
n3       CS3 to CSI4, 1 pitch      7 um     1.4 fF
n4       CSI4 to CS5, 2 pitches    11 um    2.2 fF
n5       CS5 to CS1, 1 pitch       7 um     1.4 fF
VBP      rail along the row        28 um    5.6 fF
VBN      rail along the row        28 um    5.6 fF
VBP      bank to row               15 um    3 fF
VBN      bank to row               15 um    3 fF
=======  ========================  =======  =======

The wires to the buffer belong to the top level. The bench adds 1 fF on
nodes 2 and 4 for them.

3. Bench
========

bench/ring.sp drives vco_core from a current sink on iin that ramps with the
supply. The ring starts at 8 uA, and IIN then steps through 12, 20, 30, 40,
50 and 60 uA in one transient of 76 ns. RNG comes from a static source
through 10 kOhm. Nodes 2 and 4 carry the buffer's first inverter (0.5 um
NMOS, 1.0 um PMOS) and a 3 fF second-stage load. For each step the deck
prints the frequency of node 2, the VDD current (IIN included) and VSG of
P0. Separate DC copies of the bank and of each stage at IIN = 50 uA give
the N branch current and the trip points of section 5. Each run took about
27 CPU seconds. The figures below were made by

    signoff sim bench/core.toml ring --corner CORNER --at rng=RNG --out DIR

with CORNER in tt, ss_lv_cold, ss_hv_cold and ff_lv_hot, RNG 1 and 0, and
one DIR per run. Every run started from the supply ramp with no initial
condition.

4. Frequency and current
========================

The IIN range asked of the converter is a 12 uA floor and a 50 uA top. The
high range (RNG = 1) is given in GHz in the following table.

======  =====  ==========  ==========  =========
IIN uA  tt     ss_lv_cold  ss_hv_cold  ff_lv_hot
======  =====  ==========  ==========  =========
8       0.676  0.592       0.607       0.736
12      0.919  0.831       0.858       0.989
20      1.330  1.178       1.253       1.427
30      1.752  1.502       1.658       1.861
40      2.086  1.730       1.991       2.202
50      2.356  1.887       2.266       2.465
60      2.574  1.989       2.494       2.673
======  =====  ==========  ==========  =========

The low range (RNG = 0) is given in GHz in the following table. At 8 uA
the ring had not started by the end of the first window (34 ns) at either
slow corner, which is marked as a dash.

======  =====  ==========  ==========  =========
IIN uA  tt     ss_lv_cold  ss_hv_cold  ff_lv_hot
======  =====  ==========  ==========  =========
8       0.304  -           -           0.374
12      0.474  0.329       0.372       0.524
20      0.725  0.632       0.648       0.794
30      1.001  0.895       0.930       1.083
40      1.241  1.100       1.161       1.336
50      1.451  1.269       1.362       1.556
60      1.639  1.413       1.544       1.751
======  =====  ==========  ==========  =========

The high-to-low ratio at the 50 uA top is 1.62 at tt, 1.49 at ss_lv_cold,
1.66 at ss_hv_cold and 1.58 at ff_lv_hot.

The VDD current of the core, IIN included, is given in uA in the following
table for the high range.

======  ===  ==========  ==========  =========
IIN uA  tt   ss_lv_cold  ss_hv_cold  ff_lv_hot
======  ===  ==========  ==========  =========
8       102  84          97          102
12      138  119         142         139
20      207  185         217         210
30      292  254         299         293
40      379  320         383         367
50      447  385         461         434
60      509  436         530         502
======  ===  ==========  ==========  =========

At tt in the high range, 1.8 GHz is reached at about 31 uA, where the core
draws about 305 uA. The P1 and N0 branch draws 7.9 uA at IIN 50 uA (tt,
high range), 7.0 uA at ss_lv_cold and 8.6 uA at ff_lv_hot, and 2.9 to
4.0 uA in the low range. VSG of P0a at the 50 uA top is 0.864 V at
ss_lv_cold.

5. Trip points
==============

The load is taken to leave saturation where its current, with the input
off, has fallen 5% below its value at mid-supply. The trip points are the
inputs at which a stage's output crosses mid-supply. The figures at
IIN = 50 uA in the high range are given in volts in the following table.
The margin is the saturation edge less 0.1 V less the inverter trip point,
and must not be negative.

==========  ========  =========  ========  ========  ========
Corner      Load Vov  Sat. edge  CSI trip  CS trip   Margin
==========  ========  =========  ========  ========  ========
tt          0.454     0.746      0.604     0.749     0.042
ss_lv_cold  0.416     0.664      0.526     0.827     0.038
ss_hv_cold  0.493     0.827      0.656     0.826     0.071
ff_lv_hot   0.416     0.664      0.558     0.672     0.006
==========  ========  =========  ========  ========  ========

The inverter stages meet the rule at every corner. In the low range the
margins are 0.053 V (tt), 0.046 V (ss_lv_cold), 0.065 V (ss_hv_cold) and
0.026 V (ff_lv_hot). The common-source input still trips above the load's
saturation edge at the slow corners.

6. Against the plan
===================

The second cut missed the slow corner, as the failure note on the
slow-corner speed limit records. This cut uses the VSG headroom of 0.88 V
at ss_lv_cold and meets the speed plan. At the 50 uA top the high range
runs at 1.887 GHz at ss_lv_cold (1.85 to 1.90 GHz asked), 2.266 GHz at
ss_hv_cold, 2.356 GHz at tt and 2.465 GHz at ff_lv_hot. The low range is
above 1.08 GHz at every corner, and the ratio is at most 1.66.

Two targets are missed, as the failure note on power and floor records.
At tt the core draws about 305 uA at 1.8 GHz against 280 uA. At the 12 uA
floor at ff_lv_hot the ring runs at 0.989 GHz in the high range and
0.524 GHz in the low range, against 0.80 and 0.43 GHz. A floor near 9 uA
would fit both at that corner.

Not run: the crossings of the gusring architecture, section 8, mismatch,
the loop-gain bench, start-up inside the macro, and the ring with the real
buffer.
