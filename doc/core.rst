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

The device sizes are given in the following table. P0a, P1 and the
inverter stages' PMOS sources share L = 0.25 um, so their ratios hold at
every corner. The stage sources are 0.94 um2 (loads) and larger, below the
2 um2 of the gusring architecture, section 7. Five independent sources
average out, and at 0.3 V overdrive 0.5 um2 gives about 2% current sigma per
source and under 1% in frequency.

=========  ==========================  ==================  ==========
Device     Role                        W / L (um)          Gate um2
=========  ==========================  ==================  ==========
P0a        IIN diode                   8 / 0.25, ng=4      2.0
P0b        range switch, 1.25 of P0a   10 / 0.25, ng=5     2.5
P1         copy into N0, one finger    2 / 0.25            0.5
N0         VBN diode                   2 / 0.5             1.0
CS load    72 uA at IIN 100 uA         5.2 / 0.18, ng=2    0.94
CS input   NMOS                        1.1 / 0.13          0.14
CSI PMOS   source, 4 times P0a         32 / 0.25, ng=4     8.0
CSI NMOS   source, 20 times N0         40 / 0.5, ng=4      20
CSI pair   input inverter              1.2 / 0.13 (ng=2), 0.7 / 0.13
=========  ==========================  ==================  ==========

The inverter stages' sources are wide because their drains sit on the
internal nodes, which act as charge reservoirs, so their width adds no
ring-node capacitance. The NMOS devices that run at low gate drive are
0.5 um long, because short NMOS devices have a much higher threshold at
-40 C in this kit.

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
supply, and steps IIN through 25, 40, 60, 80, 100 and 125 uA in one
transient of 51 ns. RNG comes from a static source through 10 kOhm. Nodes 2
and 4 carry the buffer's first inverter (0.5 um NMOS, 1.0 um PMOS) and a
3 fF second-stage load. For each step the deck prints the frequency of node
2, k = f/IIN, the VDD current (IIN included) and VSG of P0. Separate DC
copies of the bank and of each stage, at IIN = 100 uA, give the trip points
of section 5. Each run took about 17 CPU seconds. The figures below were
made by

    signoff sim bench/core.toml ring --corner CORNER --at rng=RNG

with CORNER in tt, ss_lv_cold, ss_hv_cold and ff_lv_hot, and RNG 1 and 0.
Every run started from the supply ramp with no initial condition.

4. Frequency and current
========================

The IIN range asked of the converter is a 25 uA floor and a 100 uA top.
The high range (RNG = 1) is given in GHz in the following table.

======  =====  ==========  ==========  =========
IIN uA  tt     ss_lv_cold  ss_hv_cold  ff_lv_hot
======  =====  ==========  ==========  =========
25      0.740  0.571       0.614       0.870
40      1.063  0.826       0.918       1.214
60      1.395  1.072       1.233       1.564
80      1.659  1.245       1.494       1.830
100     1.867  1.358       1.710       2.030
125     2.066  1.431       1.929       2.206
======  =====  ==========  ==========  =========

The low range (RNG = 0) is given in GHz in the following table.

======  =====  ==========  ==========  =========
IIN uA  tt     ss_lv_cold  ss_hv_cold  ff_lv_hot
======  =====  ==========  ==========  =========
25      0.355  0.224       0.237       0.460
40      0.578  0.447       0.473       0.680
60      0.791  0.609       0.667       0.917
80      0.977  0.755       0.837       1.120
100     1.142  0.883       0.991       1.298
125     1.325  1.019       1.164       1.491
======  =====  ==========  ==========  =========

The high-to-low ratio at the 100 uA top is 1.63 at tt, 1.54 at ss_lv_cold,
1.73 at ss_hv_cold and 1.56 at ff_lv_hot.

The VDD current of the core, IIN included, is given in uA in the following
table for the high range. The P1 and N0 branch draws 25 uA at IIN 100 uA
(tt, high range) and 12 uA in the low range.

======  ===  ==========  ==========  =========
IIN uA  tt   ss_lv_cold  ss_hv_cold  ff_lv_hot
======  ===  ==========  ==========  =========
25      110  87          99          119
40      177  143         164         178
60      245  202         236         248
80      317  264         301         316
100     381  318         367         380
125     454  384         449         457
======  ===  ==========  ==========  =========

At tt in the high range, 1.8 GHz is reached at about 94 uA, where the core
draws about 360 uA. VSG of P0a at the 100 uA top is 0.716 V at ss_lv_cold.

5. Trip points
==============

The load is taken to leave saturation where its current, with the input
off, has fallen 5% below its value at mid-supply. The trip points are the
inputs at which a stage's output crosses mid-supply. The figures at
IIN = 100 uA in the high range are given in volts in the following table.
The margin is the saturation edge less 0.1 V less the inverter trip point,
and must not be negative.

==========  ========  =========  ========  ========  ========
Corner      Load Vov  Sat. edge  CSI trip  CS trip   Margin
==========  ========  =========  ========  ========  ========
tt          0.445     0.755      0.608     0.770     0.047
ss_lv_cold  0.411     0.669      0.541     0.836     0.028
ss_hv_cold  0.505     0.815      0.664     0.836     0.051
ff_lv_hot   0.396     0.684      0.555     0.702     0.029
==========  ========  =========  ========  ========  ========

The inverter stages meet the rule at every corner, and the low-range margin
at ss_lv_cold is 0.011 V. The common-source input still trips above the
load's saturation edge.

6. Against the plan
===================

The first cut missed its frequency plan (1.10 GHz at 125 uA, tt), as the
failure note on ring speed records. The second cut runs faster per unit
current but still misses. At the 100 uA top it reaches 1.36 GHz at
ss_lv_cold against 1.85 to 1.90 GHz, and 1.71 GHz at ss_hv_cold against
1.8 GHz. The low range at the top is below 1.05 GHz at both slow corners
(0.88 and 0.99 GHz). At the 25 uA floor at ff_lv_hot the high range runs at
0.870 GHz against 0.85 GHz and the low range at 0.460 GHz against 0.45 GHz.
At tt the core draws about 360 uA at 1.8 GHz against about 260 uA. The
reasons are in the failure note on the slow-corner speed limit.

Not run: the crossings of the gusring architecture, section 8, mismatch,
and the ring inside the macro with the real buffer.
