==============================================
vtoi - V-to-I converter, second cut (plan)
==============================================

1. Design
=========

MN1 takes VCTRL and sinks IIN straight from the P0a diode of the bank, with
no fold. Its source sits on R1 (rppd) above the tail node, which a wide
device MNR holds at VREF less its own VGS. MN1 and MNR form a pair that is
degenerated on MN1's side only, so that the pair's turn-on follows VREF and
not a threshold, and the tail MNT, a mirror of IREF, bounds the top current
(design review, R1). A floor current from MN3 is sunk from P0a beside MN1.
VREF is a copy of IREF, scaled, through a PMOS mirror into an rppd string,
and is filtered well below 1 MHz. The gate of the floor mirror is filtered
in the same way. Both filters are precharged at power-up (section 6.3).

The pair is asymmetric on purpose. With R1 on MN1's side and MNR wide, the
tail node follows MNR as a source follower, so the tail's noise and error
reach IIN only in the ratio of MN1's branch conductance to MNR's
transconductance, about 0.2 at 1.25 GHz. At the top MN1's source sits on
the tail node through R1 alone, which leaves MN1 the headroom of section 3.3.

MN1's branch is itself part of IIN. The floor and the tail are copies of
IREF with gains of 1.5 and about 6.5, which the first two rules of the
gusring architecture, section 13, allow only because the floor's gate is
filtered and the tail reaches IIN with a weight of about 0.2. The transfer is close to linear from the turn-on
to about 0.75 V (section 3.2) and the Vctrl-to-IIN bandwidth is above
100 MHz (section 6.2), which covers the other two.

1.1 Devices
-----------

The planned devices are listed in the following table, with their currents
at tt in the high range at 1.25 GHz (VCTRL 0.562 V, IIN 39.8 uA). Every
MOS is sg13_lv. The sizes are those of the quick runs.

==========  ==============================  ==================  ========  =======
Device      Role                            W / L (um)          Gate um2  I (uA)
==========  ==============================  ==================  ========  =======
MN1         input, sinks IIN from P0a       8 / 1               8         24.8
R1          MN1 degeneration, rppd          1 / 4, about 1.1k             24.8
MNR         reference side, gate on VREF    60 / 1              60        40.1
MNT         tail, top bound                 85 / 4              340       64.9
MN2         IREF diode                      20 / 4              80        10
MN3         floor                           24 / 4              96        15.0
MN4         VREF unit                       10 / 4              40        3.8
MP1, MP2    VREF mirror                     2 / 8 each          16 each   3.8
RREF        VREF string, rppd               0.5 / 195, 100k               3.8
RF, CF      VREF filter                     2 MOhm, 3 pF
RG, CG      floor gate filter               2 MOhm, 1.5 pF
==========  ==============================  ==================  ========  =======

RF and RG are to be long MOS devices in triode, because an rppd of 2 MOhm
takes about 4,000 um2. CF and CG are NMOS gate capacitors (10.8 fF/um2, a
quick AC run), about 280 and 140 um2. A cap_cmim of 3 pF would take
2,000 um2.

1.2 Figures
-----------

This is the plan of the second cut. The circuit in spice/vtoi.sp is still
the first cut, whose design and results are kept in section 9. Every figure
below is marked as arithmetic, as a quick DC, AC or noise run of the
planned netlist, or as a run of a project testbench. The quick runs were
made outside the project with the kit's corner models, on the device sizes
of section 1.1. In them the filter resistors and capacitors were ideal
elements and P0a was a stand-in diode of w=36 um, l=0.3 um, ng=12, because
the core's second cut has no tables yet.

1.3 Pins
--------

The pins are unchanged from the first cut. They are listed in the following
table.

=======  =========  ===============================================
Pin      Direction  Description
=======  =========  ===============================================
vctrl    input      control voltage, gate load only
iref     input      10 uA sunk into the MN2 diode
iin      output     IIN sunk from the P0a diode of the bank
vdd      supply     1.08 to 1.32 V
vss      ground
=======  =========  ===============================================

2. Interface with the core
==========================

The core's second cut has no frequency tables yet, so the converter is
planned on the provisional figures in the following table. They must be
replaced by the core's tables once these are run.

==========================================  ==================================
Figure                                      Provisional value
==========================================  ==================================
IIN for 1.8 GHz, tt, high range             60 to 75 uA
IIN for 1.25 GHz, tt, high range            35 to 45 uA
IIN for 1.8 GHz at ss_hv_cold, ss_lv_cold   about 15% above tt
VSG of P0a at the top current, ss_lv_cold   at most 0.68 V
Gate area of P0a                            at least 5 um2
==========================================  ==================================

The Kvco and coverage figures of section 3 use a ring law fitted to the
middle of these figures, f = 1.25 GHz x (IIN / 40 uA)^0.7 at tt. The slow
corners need 15% more current for the same frequency and ff_lv_hot 9% less
(from the first cut's ring tables at 20 uA). The converter needs two
things of the core that the provisional figures do not give, and both are
asked of the core's second cut.

* VSG of P0a at most 0.58 V at 84 uA at ss_lv_cold, and at most 0.42 V at
  76 uA at ff_lv_hot, so that MN1 keeps 50 mV of saturation margin at
  VCTRL 0.8 V (section 3.3). With 0.68 V the margin is about -0.05 V.
* The bank's share of the bias-path FM, P0a's included, at most
  -84 dBc/Hz at 1 MHz, so that the total meets -82 dBc/Hz (section 4). The
  quick noise runs of section 4.2 put a P0a of 5.4 um2 at l=0.3 um near
  -81 dBc/Hz.

3. Transfer
===========

3.1 Thresholds
--------------

The kit's NMOS thresholds set both ends of the converter's headroom. They
are given in volts in the following table, as the model's vth of a w=10 um
device at a drain voltage of 0.4 V, from quick DC runs.

=======  =====  ============  ============  ============  ============
L (um)   VSB    tt            ss (-40 C)    ff (85 C)     ss less ff
=======  =====  ============  ============  ============  ============
0.25     0      0.315         0.398         0.229         0.169
0.25     0.2    0.336         0.419         0.251         0.168
0.5      0      0.254         0.340         0.169         0.171
1        0      0.220         0.305         0.138         0.167
1        0.2    0.242         0.325         0.160         0.165
4        0      0.181         0.259         0.105         0.154
=======  =====  ============  ============  ============  ============

A threshold of 0.45 V at ss, -40 C, which the provisional VSG bound of
0.68 V assumes, is found only at l=0.13 um. At l=1 um it is 0.31 to 0.33 V,
so MN1 needs a higher VBP at the top (section 3.3). The difference between
l=0.25 um and l=1 um is within 3 mV of 0.094 V at every corner.

3.2 Transfer at the four corners
--------------------------------

The transfer was taken by a quick DC sweep of VCTRL from 0 to VDD in 5 mV
steps, with IIN sunk from the P0a stand-in and 10 uA into iref beside
20 MOhm. V_on is the VCTRL where IIN has risen 5% of the way from the floor
(VCTRL = 0) to the top (VCTRL = VDD), and v_95 where it has risen 95% of
the way, as the first cut's testbench defines them. Because IIN still
creeps above 0.8 V, V_top is taken as the knee, where the slope has fallen
to half its peak above the peak. The frequencies and Kvco come from the
ring law of section 2, and Kvco is taken over the 25 mV steps inside the
high band, as the sweep row does. The results are given in the following
table.

======================  ======  ==========  ==========  =========  ==========
Figure                  tt      ss_lv_cold  ss_hv_cold  ff_lv_hot  Target
======================  ======  ==========  ==========  =========  ==========
VREF (V)                0.374   0.347       0.389       0.348
Floor (uA)              15.2    14.6        15.6        15.0
V_on (V)                0.399   0.393       0.428       0.363      0.31 min
IIN at 0.3 V (uA)       15.5    14.8        15.6        16.0
IIN at 0.8 V (uA)       78.9    84.3        84.6        75.8
IIN at VDD (uA)         87.9    89.7        96.2        82.9
Peak slope (uA/V)       188     220         221         165
V_top, knee (V)         0.795   0.740       0.775       0.805      0.78 max ss
v_95 (V)                0.925   0.854       1.058       0.863
f at 0.3 V (GHz)        0.643   0.564       0.587       0.703      0.85 max
f at 0.8 V (GHz)        2.011   1.909       1.914       2.089      1.8 min
VCTRL at 1.8 GHz (V)    0.713   0.717       0.739       0.685
Peak Kvco (GHz/V)       3.86    4.08        4.07        3.65       7.2 max
Kvco at 1.25 GHz        3.82    4.08        4.07        3.55
======================  ======  ==========  ==========  =========  ==========

V_on moves by 65 mV over the corners, of which VREF (IREF times rppd) gives
42 mV. A bare threshold would move it by about 170 mV (section 3.1). IIN
still rises by 6 to 14% from VCTRL 0.8 V to VDD, because the tail's drain
follows VCTRL, so the top is bounded by the tail but not flat. The slow
corners reach 1.8 GHz with 6% of frequency in hand, which leaves little
for the core's tables to differ from the ring law.

3.3 Headroom
------------

At the top MN1 carries IIN less the floor with VCTRL at 0.8 V, and its drain
is VBP. The quick DC runs give the following margins (VDS less the model's
VDSAT) at 0.8 V, with the P0a stand-in.

============  ========  =========  ==========  ===============
Corner        VBP (V)   IIN (uA)   Margin (V)  VBP for 50 mV
============  ========  =========  ==========  ===============
ss_lv_cold    0.516     84.3       0.069       0.497
ff_lv_hot     0.674     75.8       0.061       0.663
tt            0.710     78.9       0.176
ss_hv_cold    0.756     84.6       0.306
============  ========  =========  ==========  ===============

The margin falls one for one with VBP, so VSG of P0a must stay under
1.08 V less 0.497 V, 0.58 V, at ss_lv_cold and under 0.42 V at ff_lv_hot.
The ff corner is as tight as the slow one, because MN1's and P0a's
thresholds fall together there. A narrower MN1 gains margin but stretches
the transfer, and a shorter one raises V_on at ss, because MN1 conducts
only once VCTRL exceeds the tail node by its own threshold. At V_on the
tail node sits at 0.06 V at ss_lv_cold and the tail carries 50 uA of its
70, so the turn-on at that corner leans partly on the tail's threshold.

4. Bias-path FM
===============

4.1 Converter
-------------

The following table gives each device's share of the bias-path FM at
1 MHz from 1.25 GHz, tt, high range, from a quick noise run. The noise was
taken on a copy of P0a held at mid-rail, with alpha 0.653 (section 8.2), and
the copy's own noise and the 1 kOhm loop-filter resistor are left out. The
input-referred column divides by the copy's transconductance, 176 uA/V on a
1:1 copy.

==================  ========  ===========  ==========
Device              pA/rtHz   dBc/Hz       nV/rtHz
==================  ========  ===========  ==========
MN2, IREF diode     1.57      -93.2        8.9
MN1                 1.48      -93.7        8.4
MN3, floor          1.58      -93.1        9.0
RG, floor filter    1.44      -93.9        8.2
R1                  0.86      -98.4        4.9
RF, VREF filter     0.77      -99.4        4.4
MNR                 0.73      -99.9        4.1
MNT, tail           0.69      -100.3       3.9
MN4, MP1, MP2       0.43      -104.4       2.5
RREF                0.17      -112.5       1.0
Converter           3.43      -86.4        19.5
P0a stand-in        5.97      -81.6        34.0
All                 6.89      -80.3        39.2
==================  ========  ===========  ==========

Without the floor-gate filter MN2 gives 3.41 pA/rtHz and the converter
-84.3 dBc/Hz, so the filter is worth 2.1 dB. A CG of 3 pF would cut RG's
share by about 4 dB and bring the converter near -87 dBc/Hz (arithmetic).
With the -82 dBc/Hz target split evenly, each side may give -85 dBc/Hz,
which the converter meets with 1.4 dB in hand. The stretch target of
-85 dBc/Hz in all is out of reach while P0a gives -81.6 dBc/Hz.

4.2 P0a
-------

P0a's noise at 1 MHz is mostly flicker at l=0.3 um. The following table
gives P0a's own share on its 1:1 copy at 40 uA, tt, and its VSG at 85 uA,
ss_lv_cold, from quick noise and DC runs of P0a alone.

================  =========  ==================  ==================
P0a, W / L (um)   Gate um2   FM share (dBc/Hz)   VSG at 85 uA (V)
================  =========  ==================  ==================
18 / 0.3          5.4        -81.0               0.620
36 / 0.3          10.8       -81.4               0.565
24 / 0.6          14.4       -84.0               0.634
48 / 0.6          28.8       -83.8               0.571
36 / 1            36         -85.5               0.635
72 / 1            72         -84.9               0.570
================  =========  ==================  ==================

Only the largest P0a meets both the VSG of section 3.3 and a share near
-85 dBc/Hz. With it and the converter of section 4.1 the bias path comes to
about -82.6 dBc/Hz (arithmetic). The bank's N branch and the stage
devices' own noise are not in these figures.

4.3 Filters
-----------

RF on CF and MNR's gate, and RG on CG and MN3's gate, have corners of 22
and 31 kHz. A resistor R on a capacitor C puts sqrt(4kT/R) / (2 pi f C) on
the filtered node, which is the 4.4 nV/rtHz of RF in section 4.1. RF cannot
be much larger, because NMOS gates leak. A quick DC run gives 0.13 nA per
100 um2 at 0.38 V at tt and 0.95 nA at ff_lv_hot. MNR and CF draw about
3.2 nA through RF at ff_lv_hot, which lowers VREF by about 6.4 mV there
(0.9 mV at tt) and V_on to about 0.357 V. MN3 and CG draw at most 1 nA
through RG at ff_lv_hot (the figure at 0.3 V), which lowers the floor by at
most 2.5%. Both shifts are systematic.

5. Mismatch
===========

The frequency sigma over mean at 1.25 GHz, tt, follows from the IIN error
times alpha (0.7) over IIN (40 uA). The shares are arithmetic, with the
kit's 3.9 mV um (NMOS) and 2.2 mV um (PMOS) and 1.3% um for an rppd sheet,
and with gm/I from the quick DC run. They are given in the following table.

========================  =====================================  ===========
Term                      Sigma                                  f sigma
========================  =====================================  ===========
MN1 against MNR           1.47 mV at the input                   0.45%
VREF, MN2 against MN4     1.13% of 3.8 uA (gm/I 15)
VREF, MP1 against MP2     0.24% (gm/I 3.1)
VREF, RREF                0.13%
VREF in all               4.3 mV at the input                    1.33%
Floor, MN3 against MN2    0.83% of 15 uA                         0.22%
Tail, MNT against MN2     0.61% of 65 uA, weight 0.21            0.15%
R1                        0.65% of MN1's branch, weight 0.2      0.06%
Converter                                                        1.43%
========================  =====================================  ===========

The input terms turn into IIN through the slope of 176 uA/V. The converter
takes 1.4% of the 2% target, which leaves 1.4% for P0a against the stage
sources and the bank's N branch. MN2 and MN4 run near weak inversion
because the tail shares their gate and needs a low VDSAT. Four times their
area, with W and L both doubled, would bring VREF to 2.4 mV and the
converter to about 0.9%, and would add 80% to the gate on the IREF node
(section 6.3).

6. Supply, bandwidth and start-up
=================================

6.1 Supply current
------------------

The converter draws a nearly constant current, the floor and the tail plus
IREF and the VREF branch, of which IIN is the part that MN1 and MN3 sink.
A quick DC run at tt gives the following figures, with IREF's 10 uA
counted beside IIN.

==================================  ==========  ==========
Figure                              1.25 GHz    1.8 GHz
==================================  ==========  ==========
VCTRL (V)                           0.562       0.710
IIN (uA)                            40          67
Converter beside IIN (uA)           57.1        31.3
Converter with IIN (uA)             97.1        98.3
VDD power of the converter (uW)     117         118
==================================  ==========  ==========

The converter stays within its 100 uA at 1.8 GHz. MNR carries about
14 uA there, the price of the tail being sized for the slow corners.

6.2 Bandwidth
-------------

An AC run from VCTRL to the current of a P0a copy, with 0.3 pF on VBP for
the stages' gates, gives a -3 dB frequency of at least 112 MHz for VCTRL
0.3 to 0.8 V at tt and ff_lv_hot, and of at least 169 MHz for 0.4 to 0.8 V
at the slow corners. At 0.3 V at the slow corners MN1 is off and its small
response has no -3 dB point below 10 GHz. The slowest node is VBP itself,
1/gm of P0a on the stage gates.

6.3 Start-up
------------

Three nodes are slow. The IREF node carries about 460 um2 of gate (MN2,
MN4 and MNT), 5 pF, which MN2 drives with 149 uS (gm/I 15 at 10 uA), so it
settles with a time constant of 34 ns. RF on CF and MNR has 7 us and RG on
CG and MN3 about 5 us. A 100 ns testbench would otherwise start with VREF
and the floor gate near ground.

A power-up pulse of about 60 ns, made from the supply ramp as the first
cut's KICK (a MIM capacitor to VDD discharged by IREF mirror units), drives
three boosts. A replica diode of ten MN2 units with 100 uA from a switched
PMOS source is put beside MN2, which cuts the IREF node's time constant to
about 3 ns without moving its voltage. RG is shorted, so CG follows the
IREF node. A replica string of RREF/40 fed with 40 times the VREF current
(150 uA) is switched onto CF, with a time constant of 2.5 kOhm times
3.6 pF, 9 ns. When the pulse ends the error left on CG and CF is the
replicas' mismatch, about 1% of the floor (the 100 uA source against
IREF, through MN4 and the PMOS mirror) and about 1 mV of VREF (the replica
source and string against MP2 and RREF), and it decays with RG CG and RF CF
over microseconds. A supply ramp slower than about 30 us gives no pulse and
needs none. None of this has been simulated.

7. Alternatives
===============

Four other ways of meeting the rules of the gusring architecture, section
13, were weighed. They are given in the following table.

=====================================  ====================================
Circuit                                Cost, from the figures above
=====================================  ====================================
Fold at full current (MN1 into a       About IIN again from VDD, 52 uA at
PMOS diode, 1:1 into an NMOS output)   1.8 GHz, so the converter draws
                                       about 150 uA and the macro over
                                       500 uW. Its four mirror devices at
                                       40 uA and 0.3 V of overdrive add
                                       about -85.5 dBc/Hz (arithmetic).
Unfiltered VREF of I times R           Thermal noise of RREF alone is
                                       sqrt(4kT 0.37 V / I), 39 nV/rtHz at
                                       4 uA. Under 5 nV/rtHz needs about
                                       250 uA, more than half the macro's
                                       budget.
Single MN1 on R1 to ground             Quietest (R1 and MN1 only), but V_on
(the bare transconductor)              is a threshold and moves by 0.17 V
                                       (section 3.1), which the design
                                       review's R1 forbids.
Filtered gate for the tail as well     MNT's 340 um2 leaks about 1.4 nA at
                                       ff_lv_hot, so its filter resistor
                                       must stay near 0.5 MOhm, and 1.5
                                       nV/rtHz at 1 MHz then needs 19 pF. The
                                       tail's weight of 0.2 does not pay
                                       for it.
=====================================  ====================================

The standing-current circuit of the gusring architecture, section 4, is
the bare transconductor shifted by I0 unless I0 is taken out through a fold
or a clamp, and a clamp between MN1's drain and VBP costs a threshold of
headroom.

8. Bias-path FM testbench
=========================

8.1 Testbench
-------------

bench/biasnoise.sp holds the converter sinking IIN from the bank's own P0a
through a 0 V meter, with RNG high. IREF is a bench source of 10 uA with
20 MOhm and 0.2 pF beside it, and VCTRL (a .param, default 0.5035 V, the
first cut's 1.25 GHz point) comes from a source through 1 kOhm and 1 pF.
Three stage copies at mid-rail, each through a 0 V meter and a 1 Ohm CCVS,
give the stage currents: a common-source stage with its input low (its
load), and two inverter stages with their inputs low and high (their PMOS
and NMOS sources). The deck runs .noise from VCTRL with SPARSE, because KLU
refuses .noise. rppd does make noise there (13.09 nV/rtHz on 10.3 kOhm
against 13.06 for 4kTR in a quick run).

The FM output is a VCVS sum of the three senses, each weighted by its
alpha over its DC current, so its noise is the relative frequency noise with
the correlation between the copies kept. The deck prints the following
figures.

=====================  =========================================================
Figure                 Meaning
=====================  =========================================================
s_load_1m_hz           relative noise density of the load copy at 1 MHz (1/Hz)
s_psource_1m_hz        the same for the inverter stage's PMOS source copy
s_nsource_1m_hz        the same for its NMOS source copy
l_bias_1m_dbc          10 log10(0.5 (f0/1 MHz)^2 S) of the weighted sum
l_sumsq_1m_dbc         the same from the sum of alpha^2 S, correlation left out
l_sweep_*_dbc          l_bias at 10 kHz to 100 MHz, one point a decade
iin_noise_pa           noise of IIN in its meter (pA/rtHz), as in C1
l_iin_1m_dbc           FM from the IIN meter with the summed alpha
l_control_1m_dbc       share of the 1 kOhm loop-filter resistor
fm_*_dbc               share of each main device of the device list
=====================  =========================================================

The copies' own devices (the ring's budget), the control resistor and the
reference's 20 MOhm are left out of every figure. f0 is a .param of
1.25 GHz. The device list is a ``set`` line at the top of the control
section and must follow the netlists.

8.2 Sensitivities
-----------------

The alphas are .params. They come from a ring run of the first cut kept
outside the project, in which the five stages and the row dummies were
driven from three copies of the first cut's bank, one for the
common-source loads, one for the inverter stages' PMOS sources and one for
their NMOS sources, each sinking 19.3 uA. The first cut's buffer drove
23 fF from node 2, with 2 fF of wire on nodes 2 and 4 and the ring's wire
loads in place. Each run was a 60 ns transient from the supply ramp at tt,
high range, and the frequency of node 2 was taken over 35 to 60 ns. One
bank's current was stepped by 5% up and down at a time. The results are
given in the following table.

===========================  ===============  ===============  =======
Current stepped              f at +5% (GHz)   f at -5% (GHz)   alpha
===========================  ===============  ===============  =======
none                         1.2906
common-source loads          1.3292           1.2507           0.609
inverter PMOS sources        1.2928           1.2882           0.036
inverter NMOS sources        1.2933           1.2875           0.045
===========================  ===============  ===============  =======

The three add up to 0.69, against about 0.70 from the first cut's ring
table (1.330 GHz at 20 uA, 0.919 GHz at 12 uA). The frequency follows the
common-source loads almost alone. The core's second cut feeds its loads
from VBL, so its alphas must be run again before the testbench's figure
means anything there.

8.3 First cut
-------------

The testbench was run on the first cut's converter and bank, in a checkout
of commit 026048e, with the following command.

    signoff sim bench/vtoi.toml biasnoise --corner tt

In the first cut the bank has six pins and the common-source loads sit on
VBP, so three lines of the deck were changed for that run: the bank's
instance lost pin vbl, the load copy took vbp for its bias, and n1 and p2
left the device list. The results are given in the following table.

====================  ===============  ============================
Figure                First cut, tt    First cut's review (C1)
====================  ===============  ============================
IIN                   19.05 uA         19.3 uA
iin_noise_pa          48.4 pA/rtHz     48.8 pA/rtHz
l_iin_1m_dbc          -56.2 dBc/Hz     about -56 dBc/Hz
l_bias_1m_dbc         -56.6 dBc/Hz
l_sumsq_1m_dbc        -57.4 dBc/Hz
s_load_1m_hz          6.18e-12
s_psource_1m_hz       2.50e-12
s_nsource_1m_hz       6.01e-12
====================  ===============  ============================

The largest shares were MP1 (-60.6 dBc/Hz), MN4 (-62.7) and MP2 (-64.5),
the VREF chain, then MPA and MPB (-71.9, -72.1), P0a (-72.2) and MN2
(-72.9). This reproduces the order of the first cut's review. The run took
1.5 s. The same command at ss_lv_cold, ss_hv_cold and ff_lv_hot runs
without error (-55.2, -55.0 and -59.2 dBc/Hz at VCTRL 0.5035 V, which is
not their 1.25 GHz point).

9. First cut
============

The first cut's design and measured results are kept here as a baseline.
They describe the netlist in spice/vtoi.sp today.

9.1 Design
----------

A degenerated NMOS pair compares VCTRL with VREF, 5 uA through a string of
19 rppd segments, under a 4 uA tail. MNR is four times MN1, which moves the
balance point up by about 1.4 nVt. That offset grows with temperature and
offsets the fall of rppd at ff, 85 C. MN1 cannot sink IIN itself in that
design, because its drain would sit on the P0a diode and leave it in triode,
so its current is folded through MPA and MPB into two MND units and
mirrored 22 times by MNO into IIN.

The kit's NMOS near weak inversion gains about 15% of current for 0.25 V of
drain voltage, and the iin node sits anywhere from 0.20 to 0.45 V, so every
mirror is a self-cascode. Each unit sits under a top device of four to
eight times its W/L on the same gate, so its drain is held at a low node of
0.06 to 0.12 V. VREF comes from one MN4 unit (2 uA) through the PMOS mirror
MP1/MP2 at 2:5 and has no filter. A start-up kick charges the IREF node
from a follower whose gate is coupled up by the supply ramp.

9.2 Trim counts
---------------

Each figure of the first cut is set by a count of units, as given in the
following table.

===================  ========================================  ========  =================
Figure               Set by                                    Count     Step
===================  ========================================  ========  =================
Floor                MN3 units against 5 in MN2                4         2 uA
Top above floor      MNT units x MPB/MPA x MNO/MND units       2, 1,     2 uA a MNO unit
                                                               22/2
Turn-on and top      RREF segments, w=0.5 um, l=10 um          19        about 25 mV (tt)
Slope                length of R1 and RR, w=0.5 um             20 um     none
===================  ========================================  ========  =================

9.3 Results
-----------

The DC transfer was run at each corner with the following command, on a
stand-in for the P0a diode (w=1.5 um, l=0.25 um).

    signoff sim bench/vtoi.toml vtoi --corner CORNER

The results that still bear on the second cut are given in the following
table.

======================  ======  ==========  ==========  =========
Figure                  tt      ss_lv_cold  ss_hv_cold  ff_lv_hot
======================  ======  ==========  ==========  =========
v_on_v (V)              0.421   0.457       0.475       0.369
v_top_v (V)             0.748   0.732       0.758       0.734
iin_floor_ua            8.3     8.1         8.3         8.5
iin_top_ua              55.0    49.3        54.2        56.1
gm_max_ua_v             170     172         189         158
idd_0v80_ua             25.6    24.8        25.4        25.9
======================  ======  ==========  ==========  =========

IIN settled to 2% in 7 to 81 ns after the end of the supply ramp over the
four corners and VCTRL 0.3, 0.55 and 0.8 V, with the following command.

    signoff sim bench/vtoi.toml vtoi_start --corner tt,ss_lv_cold,ss_hv_cold,ff_lv_hot --at vctrl=0.3,0.55,0.8 -j 2

The first cut's bias-path FM, mismatch and Kvco are those of the design
review, section 3 (C1 to C3), and of section 8.3.

10. Open points
===============

The plan leaves the following points open.

* The core must confirm P0a's VSG (section 3.3) and noise (section 4.2),
  its new alphas (section 8.2) and its tables (section 2).
* IIN rises by 6 to 14% from 0.8 V to VDD with the tail's drain. A
  self-cascode tail, as in the first cut, would hold it, at the cost of
  part of the 0.06 V that the tail has at V_on at ss_lv_cold.
* V_top at the slow corners (0.740 and 0.775 V) is within the 0.78 V of
  the gusring architecture, section 4, but at tt it is 0.795 V against the
  0.74 V there, because the transfer is stretched to keep Kvco near
  4 GHz/V.
* The converter takes 1.4% of the 2% frequency sigma target, which is
  tight for the bank.
* The power-up pulse and its three boosts are arithmetic only.

Not run: the planned netlist with kit devices in place of RF, RG, CF and
CG, the start-up, the crossings of the gusring architecture, section 8,
mismatch samples, the low range, the planned netlist inside the macro, and
the testbench on the core's second cut with its own alphas.
