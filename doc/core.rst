==========================================
vco_core - bias bank and five-stage ring
==========================================

1. Design
=========

vco_core holds the bias bank and the ring. IIN is sunk from the drain of the
P0a diode (pin iin). The gate of P0a, which is VBP (pin vbp), is taken from
that drain through the level shift RS, and the converter's 10 uA floor is
sunk from VBP through RS. CS bypasses RS. P0b is switched in parallel with
P0a by RNG, with its gate taken to VBP (low range) or to VDD (high range)
through transmission gates. P1 copies VBP into the N0 diode, which sets VBN.
CP and CN decouple VBP and VBN. The reasons for this bias path are given in
the converter and bias bank note and are not repeated here.

The ring is CS1, CSI2, CS3, CSI4 and CS5 in a loop. The common-source stages
(1, 3, 5) have an NMOS input and a PMOS load on VBP. The current-starved
inverters (2, 4) have a PMOS source on VBP and an NMOS source on VBN. Node 2
feeds the buffer and node 4 its dummy input. The ring is unchanged since the
first cut.

The pins are listed in the following table.

=====  =========  ============================================================
Pin    Direction  Description
=====  =========  ============================================================
iin    input      IIN less the floor, sunk by the converter from the P0a drain
vbp    input      VBP, the P0a gate, from which the converter sinks its floor
rng    input      1 selects the high range, static, VDD levels
n2     output     ring node 2, to the buffer
n4     output     ring node 4, to the buffer's dummy input
vdd    supply     1.08 to 1.32 V
vss    ground
=====  =========  ============================================================

The bank's own pins are ``iin rng vbp vbn vdd vss`` and the ring's are
``n1 n2 n3 n4 n5 fb vbp vbn vdd vss``. Pin fb is the gate of CS1 at the far
end of the feedback wire from node 5. vco_core gives n5 to both pins, and a
loop-gain bench can put its probe between them. Pins iin and vbp are
separate nets. With nothing sunk from vbp, RS carries no current and P0a is
a plain diode on iin.

The device sizes are given in the following table. Every MOS is sg13_lv.

==============  ===============================  ===================  ========
Device          Role                             W / L (um)           Gate um2
==============  ===============================  ===================  ========
P0a             IIN diode                        3.6 / 0.3, ng=2      1.08
P0b             range switch                     2.6 / 0.13, ng=2     0.34
RS              level shift, rppd, 26 kOhm       2 x 0.5 / 25
CS              RS bypass, cap_cmim, 0.2 pF      12 / 12
P1              copy into N0, 0.2 of P0a         2 / 1                2
N0              VBN diode                        1.6 / 2              3.2
CP              VBP decoupling, 0.2 pF           20 / 1, ng=4         20
CN              VBN decoupling, 0.1 pF           10 / 1, ng=2         10
CS load         PMOS on VBP                      3.4 / 0.18, ng=2     0.61
CS input        NMOS                             1.8 / 0.13           0.23
CSI source P    PMOS on VBP                      20 / 0.18, ng=2      3.6
CSI source N    NMOS on VBN                      12 / 0.25, ng=4      3.0
CSI pair P      inverter pair                    2.4 / 0.13, ng=2     0.31
CSI pair N      inverter pair                    1.0 / 0.18           0.18
==============  ===============================  ===================  ========

The P0b gate switches and the RNG inverter are 1 um wide (0.5 um for the
inverter's NMOS) at 0.13 um. P0a, P1 and N0 are longer than the stage
devices that they bias, so the mirror ratios move with corner. The ring
testbench measures them at 75 uA (section 4). Every stage source is at least
0.5 um2. The five sources average out, and at 0.4 V overdrive 0.5 um2 gives
under 1% of frequency spread. P0a is well below the 5 um2 of the gusring
architecture, section 7, so its offset against the stage sources is a larger
share of the mismatch budget than planned, and the core's own mismatch is
given in section 7. The inverter stages' sources are wide because their
drains sit on the internal nodes, which act as charge reservoirs. The
inverter pair's NMOS is 0.18 um long, because a 0.13 um NMOS carries much
less current at -40 C and low gate drive in this kit.

2. Layout
=========

The core is drawn, and its netlists carry no estimated wire loads. The
floorplan, the extracted capacitances and the start-up of the extracted
core are given in the vco_core layout note. The extracted ring runs within
about 2% of the schematic at the same current (vco_core layout, section 5).
Every macro bench simulates the extracted core. The ring testbench of
section 3 runs on the schematic at the four corners, so those figures carry
no wiring. At the crossings it runs on the extracted core (section 6).

3. Testbench
============

bench/ring.sp drives vco_core as the converter does. The 10 uA floor is sunk
from vbp and the rest of IIN from iin, by two sinks that ramp with the
supply. IIN then steps through 12, 18, 30, 45, 60, 75 and 90 uA in one
transient of 76 ns, and each step is measured in its own window after it
has settled. RNG comes from a static source through 10 kOhm. Nodes 2 and 4
each carry an inverter of 0.5 um NMOS and 1.0 um PMOS with 3 fF on its
output, and 1 fF of tap wire. Note that this inverter is the first cut's
buffer input, larger than the present one of 0.3 and 0.6 um (output path
note, section 3).

For each step the deck prints the frequency of node 2, the VDD current (IIN
included), VSG of P0a and the shift (iin less VBP). Separate DC copies of
the bank and of each stage at IIN = 75 uA give the N branch current, the
load current and the trip points of section 5. The figures of sections 4
and 5 were made by the following command, whose eight runs took about
26 CPU seconds each. Every run started from the supply ramp with no initial
condition.

.. code-block:: sh

   signoff sim bench/core.toml ring --corner tt,ss_lv_cold,ss_hv_cold,ff_lv_hot --at rng=0,1 -j 2 --out DIR

4. Frequency and current
========================

The converter delivers IIN from its floor of about 10 uA up to 63 to 66 uA
at VCTRL = VDD (converter and bias bank note, section 3). The high range
(RNG = 1) is given in GHz in the following table.

======  =====  ==========  ==========  =========
IIN uA  tt     ss_lv_cold  ss_hv_cold  ff_lv_hot
======  =====  ==========  ==========  =========
12      0.612  0.494       0.486       0.732
18      0.855  0.695       0.696       0.847
30      1.280  1.071       1.096       1.447
45      1.772  1.492       1.585       1.956
60      2.198  1.803       1.990       2.385
75      2.545  2.045       2.337       2.725
90      2.825  2.222       2.634       2.991
======  =====  ==========  ==========  =========

The low range (RNG = 0) is given in GHz in the following table. The ring
started at every step at every corner in both ranges.

======  =====  ==========  ==========  =========
IIN uA  tt     ss_lv_cold  ss_hv_cold  ff_lv_hot
======  =====  ==========  ==========  =========
12      0.314  0.338       0.313       0.327
18      0.459  0.472       0.465       0.467
30      0.699  0.699       0.691       0.709
45      0.978  0.953       0.965       1.008
60      1.229  1.173       1.214       1.266
75      1.451  1.362       1.432       1.496
90      1.650  1.524       1.627       1.698
======  =====  ==========  ==========  =========

The high-to-low ratio at 60 uA is 1.79 at tt, 1.54 at ss_lv_cold, 1.64 at
ss_hv_cold and 1.88 at ff_lv_hot. At ff_lv_hot in the high range the
frequency per unit current is highest at 12 uA (0.061 GHz/uA, against
0.047 at 18 uA). At that corner P0a sits at its VDSAT on the floor
(converter and bias bank note, section 4).

The VDD current of the core, IIN included, is given in uA in the following
table for the high range.

======  ===  ==========  ==========  =========
IIN uA  tt   ss_lv_cold  ss_hv_cold  ff_lv_hot
======  ===  ==========  ==========  =========
12      84   66          72          94
18      118  98          110         129
30      185  158         179         196
45      275  232         258         284
60      357  298         345         364
75      431  362         424         441
90      505  422         493         510
======  ===  ==========  ==========  =========

The low range is given in uA in the following table.

======  ===  ==========  ==========  =========
IIN uA  tt   ss_lv_cold  ss_hv_cold  ff_lv_hot
======  ===  ==========  ==========  =========
12      50   48          50          50
18      74   71          76          72
30      110  105         124         106
45      163  151         173         158
60      210  200         223         209
75      256  239         269         246
90      299  277         313         288
======  ===  ==========  ==========  =========

At tt in the high range, 1.25 GHz is reached at about 29 uA and 1.8 GHz at
about 46 uA, where the core draws about 280 uA (interpolated between the
steps).

The bias figures of the high range are given in the following table. VSG
and the shift are in volts, the currents in uA at IIN = 75 uA. The load
current is that of one CS load with its output held at mid-supply.

=======================  =====  ==========  ==========  =========
Figure                   tt     ss_lv_cold  ss_hv_cold  ff_lv_hot
=======================  =====  ==========  ==========  =========
VSG of P0a at 12 uA      0.528  0.594       0.594       0.451
VSG of P0a at 60 uA      0.729  0.776       0.776       0.664
VSG of P0a at 90 uA      0.812  0.850       0.850       0.752
Shift at 12 uA           0.239  0.251       0.252       0.224
Shift at 60 uA           0.181  0.207       0.207       0.159
N branch at 75 uA        15.4   16.1        16.4        14.7
CS load at 75 uA         106.1  94.6        97.9        112.9
=======================  =====  ==========  ==========  =========

In the low range P0b takes part of IIN. There the N branch carries 6.4 to
9.1 uA and a CS load 44.1 to 48.9 uA at 75 uA, and VSG of P0a is at most
0.735 V (ss_lv_cold and ss_hv_cold, 90 uA).

5. Trip points
==============

The load is taken to leave saturation where its current, with the input
off, has fallen 5% below its value at mid-supply. The trip points are the
inputs at which a stage's output crosses mid-supply. The margin is the
saturation edge less 0.1 V less the inverter trip point, and must not be
negative. The figures at IIN = 75 uA in the high range are given in volts
in the following table.

==========  ========  =========  ========  ========  ========
Corner      Load Vov  Sat. edge  CSI trip  CS trip   Margin
==========  ========  =========  ========  ========  ========
tt          0.449     0.751      0.604     0.725     0.047
ss_lv_cold  0.410     0.670      0.526     0.793     0.043
ss_hv_cold  0.491     0.829      0.657     0.792     0.072
ff_lv_hot   0.412     0.668      0.556     0.658     0.012
==========  ========  =========  ========  ========  ========

The inverter stages meet the rule at every corner. In the low range the
margins are 0.050 V (tt), 0.043 V (ss_lv_cold), 0.058 V (ss_hv_cold) and
0.029 V (ff_lv_hot). The common-source input trips above the load's
saturation edge at ss_lv_cold in both ranges (0.793 V and 0.713 V against
0.670 V), and below it at the other corners.

6. Crossings
============

The ring testbench was run at the crossings of the specification's ranges
by ``make crossings`` (configuration bench/crossings.toml), with the
extracted core and both ranges. The crossings are ss at 1.08 V and 85 C
(ss_lv_hot), ff at 1.32 V and 85 C (ff_hv_hot), ff at 1.08 V and -40 C
(ff_lv_cold), tt at 1.08 and 1.32 V (tt_lv, tt_hv), and the passives
swapped against the transistor corner (ss_lv_cold_bcs, ss_hv_cold_bcs,
ff_lv_hot_wcs). The DC copies that give the trip margin are schematic.
The columns give the frequency in GHz and the VDD current in uA (IIN
included) at IIN = 12 and 60 uA, VSG of P0a in volts at 12 and 90 uA, and
the trip margin of section 5 in volts. The high range is given in the
following table.

==============  ======  ======  ======  ======  ======  ======  ======
Crossing        f 12    f 60    IDD 12  IDD 60  VSG 12  VSG 90  Margin
==============  ======  ======  ======  ======  ======  ======  ======
ss_lv_hot       0.581   1.859   76      315     0.552   0.865   0.028
ff_hv_hot       0.666   2.426   109     416     0.451   0.752   0.051
ff_lv_cold      0.627   2.233   83      342     0.500   0.749   0.029
tt_lv           0.624   2.077   79      335     0.528   0.812   0.028
tt_hv           0.587   2.217   91      382     0.529   0.812   0.066
ss_lv_cold_bcs  0.484   1.759   64      298     0.594   0.849   0.044
ss_hv_cold_bcs  0.483   1.950   75      343     0.594   0.849   0.072
ff_lv_hot_wcs   0.748   2.384   95      368     0.453   0.754   0.011
==============  ======  ======  ======  ======  ======  ======  ======

The low range is given in the following table.

==============  ======  ======  ======  ======  ======  ======  ======
Crossing        f 12    f 60    IDD 12  IDD 60  VSG 12  VSG 90  Margin
==============  ======  ======  ======  ======  ======  ======  ======
ss_lv_hot       0.350   1.166   49      200     0.503   0.706   0.048
ff_hv_hot       0.282   1.198   57      229     0.382   0.576   0.050
ff_lv_cold      0.330   1.245   47      203     0.455   0.618   0.025
tt_lv           0.328   1.210   48      201     0.478   0.662   0.038
tt_hv           0.296   1.204   55      224     0.478   0.662   0.059
ss_lv_cold_bcs  0.330   1.136   48      199     0.566   0.733   0.043
ss_hv_cold_bcs  0.317   1.186   53      219     0.566   0.733   0.057
ff_lv_hot_wcs   0.338   1.288   52      210     0.386   0.579   0.029
==============  ======  ======  ======  ======  ======  ======  ======

The ring started at every step at every crossing in both ranges, and no
trip margin is negative. The shift lies between 0.154 and 0.263 V at every
crossing and step. At 12 uA the high range stays at or under 0.748 GHz and
the low range under 0.350 GHz.

One figure misses. At ss_lv_cold_bcs the high range reaches 1.759 GHz at
60 uA, under the specification's 1.8 GHz for the high range at VCTRL 0.8 V,
where the converter gives about 60 uA at ss_lv_cold. The macro sweep of the
same run confirms it. There the high range reaches 1.773 GHz at VCTRL 0.8 V,
a miss of the specification's row hi_covers_top, while the other coverage,
floor and Kvco limits are met at every crossing. This is the same miss as at
ss_lv_cold, where the macro's sign-off gives 1.754 GHz (converter and bias
bank note, section 10).

7. Against the plan
===================

The high range reaches 1.803 GHz at 60 uA at ss_lv_cold on the schematic,
and the extracted core runs within about 2% of it. The low range passes
1.05 GHz at 60 uA at every corner. At 12 uA both ranges stay under the
specification's 0.85 and 0.45 GHz at VCTRL 0.3 V, where the converter gives
10 to 13 uA. The high-to-low ratio at 60 uA is 1.54 to 1.88, against the
specification's ratio near 1.8.

Two targets are missed. At tt the core draws about 280 uA at 1.8 GHz on
the ring testbench, against 225 uA for ring and bank (gusring architecture,
section 13). The macro's own split on the extracted core is given in the
converter and bias bank note, section 9.

The frequency sigma over mean of the core alone is 2.19% over 30 fixed-seed
samples at 27.5 uA (17.5 uA into iin and 10 uA from vbp), tt, high range,
against the project's own block limit of 1.5% (row core_mc_sigma), so the
core misses its share. The run was made with the following command.

.. code-block:: sh

   signoff sim bench/core.toml core_mc --corner tt --samples 30 --out DIR

The macro's loop gain (loop_gain), its start-up (macro_tt, startup_all) and
the ring behind the real buffer are run on the extracted core in the
macro's sign-off, ``signoff run signoff/gusring.toml``. The start-up of the
extracted core alone is given in the vco_core layout note, section 5.

Not run: the core's mismatch at any corner but tt or in the low range, the
ring testbench on the extracted core at the four corners, and the ring
testbench behind the present buffer input size.
