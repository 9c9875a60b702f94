==========================================
vco_core - bias bank and five-stage ring
==========================================

1. Design
=========

vco_core holds the bias bank and the ring. IIN is sunk from the drain of the
P0a diode (pin iin). The gate of P0a, which is VBP (pin vbp), is taken from
that drain through the level shift RS, and the converter's 12.5 uA floor is
sunk from VBP through RS. CS bypasses RS. P0b is switched in parallel with
P0a by RNG, with its gate taken to VBP (low range) or to VDD (high range)
through transmission gates. P1 copies VBP into the N0 diode, which sets VBN.
CP and CN decouple VBP and VBN. The reasons for this bias path are given in
the converter and bias bank note and are not repeated here.

The ring is CS1, CSI2, CS3, CSI4 and CS5 in a loop. The common-source stages
(1, 3, 5) have an NMOS input and a PMOS load on VBP. The current-starved
inverters (2, 4) have a PMOS source on VBP and an NMOS source on VBN. Node 2
feeds the buffer and node 4 its dummy input. The CS loads were lengthened to
0.36 um for their flicker noise, and the rest of the ring is unchanged since
the first cut.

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
P0a             IIN diode                        10 / 1.4, ng=8       14
P0b             range switch                     2.6 / 0.13, ng=2     0.34
RS              level shift, rppd, 21 kOhm       2 x 0.5 / 20.2
CS              RS bypass, cap_cmim, 0.2 pF      12 / 12
P1              copy into N0, 0.13 of P0a        1 / 1                1
N0              VBN diode                        0.8 / 2              1.6
CP              VBP decoupling, 0.13 pF          13 / 1, ng=2         13
CN              VBN decoupling, 0.05 pF          5 / 1, ng=1          5
CS load         PMOS on VBP                      3.4 / 0.36, ng=2     1.22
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
under 1% of frequency spread. P0a (14 um2) and the CS loads (0.36 um long)
were made larger for their flicker noise (gusring architecture, section
14.1), which also takes most of P0a's former share of the mismatch. The
core's own mismatch is given in section 7. The inverter stages' sources are wide because their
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

bench/ring.sp drives vco_core as the converter does. A 10 uA floor is sunk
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

The converter delivers IIN from its floor of 12.5 uA up to its top at
VCTRL = VDD (converter and bias bank note, section 3). The figures of this
section and section 5 were made on the schematic by the following command.

.. code-block:: sh

   signoff sim bench/core.toml ring --corner tt,ss_lv_cold,ss_hv_cold,ff_lv_hot --at rng=0,1 -j 2 --out DIR

The high range (RNG = 1) is given in GHz in the following table.

======  =====  ==========  ==========  =========
IIN uA  tt     ss_lv_cold  ss_hv_cold  ff_lv_hot
======  =====  ==========  ==========  =========
12      0.467  0.413       0.391       0.534
18      0.655  0.583       0.562       0.729
30      0.990  0.900       0.883       1.090
45      1.441  1.278       1.311       1.557
60      1.833  1.571       1.692       1.953
75      2.141  1.802       2.002       2.263
90      2.398  1.973       2.275       2.509
======  =====  ==========  ==========  =========

The low range (RNG = 0) is given in GHz in the following table. The ring
started at every step at every corner in both ranges.

======  =====  ==========  ==========  =========
IIN uA  tt     ss_lv_cold  ss_hv_cold  ff_lv_hot
======  =====  ==========  ==========  =========
12      0.220  0.278       0.245       0.220
18      0.328  0.397       0.361       0.313
30      0.508  0.580       0.552       0.477
45      0.716  0.779       0.767       0.689
60      0.904  0.956       0.959       0.879
75      1.068  1.108       1.126       1.045
90      1.215  1.239       1.279       1.191
======  =====  ==========  ==========  =========

The CS loads copy a smaller share of P0a's current than before (W/L 9.4
against P0a's 7.1, where it was 18.9 against 12), so every step runs
slower than with the former bank. The high-to-low ratio at 60 uA is 2.03
at tt, 1.64 at ss_lv_cold, 1.76 at ss_hv_cold and 2.22 at ff_lv_hot.

The VDD current of the core, IIN included, is given in uA in the following
table for the high range.

======  ===  ==========  ==========  =========
IIN uA  tt   ss_lv_cold  ss_hv_cold  ff_lv_hot
======  ===  ==========  ==========  =========
12      65   53          58          70
18      93   82          85          99
30      149  129         148         156
45      223  196         225         224
60      301  262         298         301
75      364  319         364         368
90      431  373         429         430
======  ===  ==========  ==========  =========

The low range is given in uA in the following table.

======  ===  ==========  ==========  =========
IIN uA  tt   ss_lv_cold  ss_hv_cold  ff_lv_hot
======  ===  ==========  ==========  =========
12      40   40          43          37
18      58   59          63          51
30      85   88          99          80
45      131  131         140         124
60      163  165         184         155
75      201  203         225         190
90      238  238         258         223
======  ===  ==========  ==========  =========

At tt in the high range, 1.25 GHz is reached at about 39 uA and 1.8 GHz at
about 59 uA, where the core draws about 295 uA (interpolated between the
steps). The core's mismatch bench finds 1.25 GHz at 33 uA, because its
buffer loads on node 2 and node 4 are lighter than this testbench's.

The bias figures of the high range are given in the following table. VSG
and the shift are in volts, the currents in uA at IIN = 75 uA. The load
current is that of one CS load with its output held at mid-supply.

=======================  =====  ==========  ==========  =========
Figure                   tt     ss_lv_cold  ss_hv_cold  ff_lv_hot
=======================  =====  ==========  ==========  =========
VSG of P0a at 12 uA      0.533  0.592       0.593       0.460
VSG of P0a at 60 uA      0.773  0.805       0.804       0.720
VSG of P0a at 90 uA      0.880  0.897       0.897       0.838
Shift at 12 uA           0.188  0.199       0.200       0.175
Shift at 60 uA           0.102  0.128       0.128       0.081
N branch at 75 uA        19.7   19.3        19.8        19.5
CS load at 75 uA         81.7   76.8        78.2        84.7
=======================  =====  ==========  ==========  =========

In the low range P0b takes part of IIN. There the N branch carries 6.7 to
9.4 uA and a CS load 26.9 to 35.5 uA at 75 uA, and VSG of P0a is at most
0.741 V (ss_lv_cold and ss_hv_cold, 90 uA).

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
tt          0.410     0.790      0.604     0.689     0.086
ss_lv_cold  0.370     0.710      0.526     0.766     0.084
ss_hv_cold  0.413     0.907      0.657     0.763     0.151
ff_lv_hot   0.400     0.680      0.556     0.614     0.024
==========  ========  =========  ========  ========  ========

The inverter stages meet the rule at every corner. In the low range the
margins are 0.146 V (tt), 0.122 V (ss_lv_cold), 0.176 V (ss_hv_cold) and
0.104 V (ff_lv_hot). The common-source input trips above the load's
saturation edge at ss_lv_cold in the high range (0.766 V against 0.710 V),
and below it at the other corners and in the low range.

6. Crossings
============

``make crossings`` was run on the present circuit on 2026-12-26, and its
tables, every block bench and macro row included, are in the crossing
tables (gusring crossing tables). Every row of the specification holds
there. The tables below are kept for the runs that they name.

The ring testbench was run at the crossings of the specification's ranges
by ``make crossings`` (configuration bench/crossings.toml), with the
extracted core and both ranges, on the former bank (P0a 3.6/0.3 um, loads
at 0.18 um). It has not been run on the present sizes. The crossings are ss
at 1.08 V and 85 C (ss_lv_hot), ff at 1.32 V and 85 C (ff_hv_hot), ff at 1.08 V and -40 C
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

On the schematic the high range reaches 1.802 GHz at 75 uA at ss_lv_cold,
where it reached 1.803 GHz at 60 uA with the former bank, so the converter's
top current must rise with the bank. The low range passes 1.05 GHz at 75 uA
at every corner but ff_lv_hot (1.045 GHz), and at 90 uA at every corner. At
12 uA both ranges stay under the specification's 0.85 and 0.45 GHz at VCTRL
0.3 V (0.534 and 0.278 GHz at most). The high-to-low ratio at 60 uA is 1.64
to 2.22, against the specification's ratio near 1.8. Whether the converter
reaches these currents is judged by the macro's sweep.

One target is missed. At tt the core draws about 295 uA at 1.8 GHz on
the ring testbench, against 225 uA for ring and bank (gusring architecture,
section 13). The macro's own split on the extracted core is given in the
converter and bias bank note.

The frequency sigma over mean of the core alone is 0.92% over 30 fixed-seed
samples at 33 uA (20.5 uA into iin and 12.5 uA from vbp, 1.25 GHz), tt, high
range, which meets the project's own block limit of 1.5% (row
core_mc_sigma). With P0a at 3.6/0.3 um and the loads at 0.18 um it was
2.19% at 27.5 uA. The run was made with the following command.

.. code-block:: sh

   signoff sim bench/core.toml core_mc --corner tt --samples 30 -j 2 --out DIR

The macro's loop gain (loop_gain), its start-up (macro_tt, startup_all) and
the ring behind the real buffer are run on the extracted core in the
macro's sign-off, ``signoff run signoff/gusring.toml``. The start-up of the
extracted core alone is given in the vco_core layout note, section 5.

Not run: the core's mismatch at any corner but tt or in the low range, the
ring testbench on the extracted core at the four corners, the ring
testbench at the crossings on the present sizes, and the ring testbench
behind the present buffer input size.
