==============================================
vtoi - V-to-I converter and bias bank, second cut
==============================================

1. Design
=========

MN1 takes VCTRL and sinks IIN straight from the drain of the bank's P0a
diode, with no fold. Its source sits on R1 (rppd) above the tail node, which
a wide MNR holds at VREF less its own VGS. MN1 and MNR form a pair that is
degenerated on MN1's side only, so the turn-on follows VREF (20 uA through
an rppd string) and not a threshold, and the tail MNT, a copy of IREF,
bounds the top current (design review, R1). The floor, a 1:1 copy of IREF,
is sunk from VBP.

The bank's P0a diode is not a plain diode. Its gate (VBP) is taken from its
drain (the iin net) through RS, 26 kOhm of rppd, and the converter's floor
flows through RS. The drain therefore sits 0.23 to 0.29 V above VBP at every
current, and that is the headroom MN1 needs at VCTRL 0.8 V. P0a keeps its
high overdrive (VSG up to 0.85 V at the slow top), so the loads on VBP stay
small. A 0.2 pF MIM capacitor (CS) bypasses RS. Without it the diode is a
two-pole loop with a damping factor of 0.5 sqrt(C_D / (gm R C_VBP)), about
0.07 here (gm 0.3 mS, R 26 kOhm, 40 fF on the drain, 0.25 pF on VBP). With
CS the zero at 1/(RS CS) cancels the second pole as long as CS is several
times the drain's own capacitance, and the diode behaves as a single pole
at gm over the capacitance of VBP and the drain together (section 5).

The floor through RS replaced a first form in which the shift current was a
copy of VBN. That copy closed a positive-feedback loop through P1 and N0
and ran away in the low range (failure note on the level-shift current
copied from VBN). Sinking the floor from VBP costs no current and closes no
loop, but it needs one pin more on each block.

VREF is unfiltered and there is no precharge in this cut. The reference
branch runs at 20 uA, twice IREF, through a PMOS mirror with 0.2 V of
source degeneration on rppd. That choice and its cost in FM are in
section 8.

1.1 Pins
--------

The converter's pins are listed in the following table.

=======  =========  ================================================
Pin      Direction  Description
=======  =========  ================================================
vctrl    input      control voltage, gate load only
iref     input      10 uA sunk into the MN2 diode
iin      output     IIN less the floor, sunk from the P0a drain
ifloor   output     floor current, 10 uA, sunk from VBP
vdd      supply     1.08 to 1.32 V
vss      ground
=======  =========  ================================================

vco_core gains pin vbp, the P0a gate, after iin
(``iin vbp rng n2 n4 vdd vss``). The bank keeps its pins
(``iin rng vbp vbn vdd vss``), now two separate nets, and the top level
joins ifloor to vbp. The pin change reached spice/gusring.sp,
bench/core_osc.sp, bench/ring.sp, bench/core_mc.sp, bench/loopgain.sp,
bench/biasnoise.sp and the three converter testbenches in one commit. The
core_osc testbench leaves vbp on a net of its own, so its floor still flows
from iin and the core runs there with no shift.

2. Devices
==========

Every MOS is sg13_lv. The devices are listed in the following table, with
their currents at tt in the high range at 1.25 GHz (VCTRL 0.458 V, IIN
about 27 uA).

==========  ================================  ====================  ========  =======
Device      Role                              W / L (um)            Gate um2  I (uA)
==========  ================================  ====================  ========  =======
MN2         IREF diode, 4 units               2 / 2, ng=4           4         10
MN3         floor, 4 units                    2 / 2, ng=4           4         10
MNT         tail, 22 units                    11 / 2, ng=22         22        55
MN4         into the PMOS mirror, 8 units     4 / 2, ng=8           8         20
MP1, MP2    VREF mirror, 0.2 V on RP1, RP2    8 / 1, ng=2 each      8 each    20
RP1, RP2    source resistors, rppd            0.5 / 20, 10.5 kOhm             20
RREF        VREF, rppd                        0.5 / 35, 18.5 kOhm             20
MN1         input, sinks IIN from P0a         8 / 0.5, ng=2         4         17
R1          slope, rppd                       1 / 3.5, 0.9 kOhm               17
MNR         reference side, gate on VREF      64 / 0.5, ng=16       32        38
MK, MS, CK  start-up kick                     4 / 0.13, 2 / 2,
                                              140 fF MIM
P0a         IIN diode                         3.6 / 0.3, ng=2       1.08      27
P0b         range switch, short               2.6 / 0.13, ng=2      0.34
RS          level shift, rppd, 2 segments     0.5 / 25 each, 26k              10
CS          RS bypass, cap_cmim               12 / 12, 0.2 pF
P1          N branch, about 0.2 of P0a        2 / 1                 2
N0          VBN diode                         1.6 / 2               3.2
==========  ================================  ====================  ========  =======

The mirror units are w=0.5 um, l=2 um, a quarter of the area first planned,
because 170 um2 on the IREF node settled too slowly after power-up (failure
note on the IREF node). MN1 is short and narrow because its threshold sets
its own headroom (section 4). MNR is wide so the top is reached quickly.
P0a is l=0.3 um, not the loads' 0.18 um, because 1 um2 at 0.18 um would
carry four times the first cut's IIN. Its ratio to the loads then moves by
about 18% between the slow and fast corners (failure note on P0a length).
P0b is short on purpose. Its higher threshold leaves it little of the
floor in weak inversion, so the low range keeps about 0.3 GHz on the floor
at the slow corners, and near the top it takes a share close to its width
(failure note on the low range's floor). N0 and P1 are long and at least
1 um2 (design review, C7). Their ratio to
the inverter stages' sources (l=0.25 um) moves with corner as well, but
the ring follows the NMOS sources with an alpha of only about 0.05.

2.1 Trim counts
---------------

Each figure is set by a count or a length, as given in the following
table.

===========================  =======================================  =============
Figure                       Set by                                   Now
===========================  =======================================  =============
Floor, and the shift         MN3 units against 4 in MN2               4 (10 uA)
Top above the floor          MNT units, 2.5 uA each                   22
Turn-on                      RREF length                              35 um
Slope                        R1 length                                3.5 um
Shift                        RS length                                2 x 25 um
Range ratio                  P0b width, l=0.13 um                     2.6 um
===========================  =======================================  =============

3. Transfer
===========

The DC transfer was run with the converter sinking IIN from the real bank,
the floor into vbp, and the ring's stages as copies on VBP and VBN, with
the following command for each corner and range.

    signoff sim bench/vtoi.toml vtoi --corner CORNER --at rng=R --out DIR

IIN counts the floor. V_on and v_95 are the VCTRL at which IIN has risen 5%
and 95% of the way from VCTRL = 0 to VCTRL = VDD. The high range is given in
the following table. The low range is within 1 uA and 40 mV of it at every
corner.

======================  ======  ==========  ==========  =========
Figure                  tt      ss_lv_cold  ss_hv_cold  ff_lv_hot
======================  ======  ==========  ==========  =========
VREF (V)                0.350   0.354       0.380       0.320
Floor (uA)              10.4    9.9         10.4        10.4
V_on (V)                0.345   0.376       0.391       0.303
IIN at 0.3 V (uA)       11.3    10.1        10.5        13.0
IIN at 0.8 V (uA)       62.5    59.9        60.7        64.0
IIN at VDD, top (uA)    66.1    63.1        66.4        65.9
v_95 (V)                0.864   0.836       1.02        0.750
Peak slope (uA/V)       179     172         187         167
======================  ======  ==========  ==========  =========

V_on moves by 88 mV over the corners, 60 mV of it from VREF (rppd and the
mirror) and the rest from MN1 against MNR. The top is the tail plus the
floor and moves by 5%. IIN still rises by 3 to 6 uA from 0.8 V to VDD
(section 10).

4. Headroom
===========

The margins are VDS less the model's VDSAT, from the same runs. MN1's is
taken at VCTRL 0.8 V, P0a's at 0.8 V (top) and at VCTRL 0 (floor only).
They are given in volts in the following table.

==============================  ======  ==========  ==========  =========
Margin                          tt      ss_lv_cold  ss_hv_cold  ff_lv_hot
==============================  ======  ==========  ==========  =========
Shift, iin less VBP, high       0.256   0.263       0.280       0.232
MN1 at 0.8 V, high range        0.197   0.141       0.391       0.028
MN1 at 0.8 V, low range         0.315   0.248       0.498       0.153
P0a at the top, high range      0.174   0.246       0.230       0.110
P0a at the top, low range       0.128   0.204       0.190       0.059
P0a at the floor, high range    0.076   0.159       0.148       -0.001
P0a at the floor, low range     0.046   0.134       0.122       -0.035
==============================  ======  ==========  ==========  =========

MN1 keeps 141 mV at ss, 1.08 V, -40 C, against 50 mV. At ff_lv_hot in the
high range it keeps 28 mV. At that corner MN1's threshold and P0a's VSG
fall together, so more shift would help MN1 but would push P0a at the floor
further in. P0a at the floor at ff_lv_hot sits on its VDSAT in the high
range and 35 mV inside it in the low range, where it carries 5 uA in weak
inversion. The effect is a small rise of the mirror gain on the floor, which
the sweep's figure at 0.3 V includes.

5. Bandwidth
============

The same runs take an AC response from VCTRL to IIN and to the current of
one CS load copy on VBP, with the other four stages' gates on VBP and VBN.
The -3 dB points of the load copy are given in MHz in the following table,
high range.

=========  ======  ==========  ==========  =========
VCTRL (V)  tt      ss_lv_cold  ss_hv_cold  ff_lv_hot
=========  ======  ==========  ==========  =========
0.30       124     163         (off)       118
0.40       153     162         155         150
0.50       210     247         229         195
0.60       325     432         383         279
0.70       2,730   1,880       2,150       2,470
=========  ======  ==========  ==========  =========

The low range is faster (155 to 865 MHz). At 0.3 V at ss_hv_cold, and at
0.8 V everywhere, the response at 100 kHz is on the floor or the top
plateau (2 to 22 uA/V against about 200 in the band) and has no -3 dB point
of its own. The response from VCTRL to IIN has no -3 dB point below
100 GHz, because IIN is MN1's drain current and P0a is not in its path.
The load copy shows no peaking over its 100 kHz value between 0.4 and
0.6 V, where the pair has gain, so the P0a diode is damped by CS. The
bandwidth leaves room for about three times VBP's capacitance, but no
decoupling was added in this cut (section 10).

6. Start-up
===========

bench/vtoi_start.sp ramps VDD and IREF from 0 in 2 ns with no initial
condition and sinks IIN into the real bank with 0.2 pF on VBP for the
ring's gates. The settling time is the last time IIN leaves a 2% band
around its value at 90 to 100 ns, less the ramp. The runs were made with
the following command.

    signoff sim bench/vtoi.toml vtoi_start --corner tt,ss_lv_cold,ss_hv_cold,ff_lv_hot --at vctrl=0.3,0.55,0.8 --out DIR

The results are in section 9.

7. Mismatch
===========

The converter's and the core's shares are run apart. bench/vtoi_mc.sp
takes IIN at VCTRL 0.5 V into the real bank, and bench/core_mc.sp the
frequency of the core on a bench current of 27.5 uA (17.5 uA into iin and
10 uA into vbp), the ring table's figure for 1.25 GHz at tt. The results
are in section 9.

8. Bias-path FM
===============

bench/biasnoise.sp holds the converter sinking IIN from the bank's own P0a
drain through a 0 V meter and the floor from VBP, with RNG high. IREF is a
bench source with 20 MOhm and 0.2 pF beside it, and VCTRL (0.4581 V, the
second cut's 1.25 GHz point) comes through 1 kOhm and 1 pF. Three stage
copies at mid-rail give the stage currents: a CS stage with its input low
(its load on VBP) and two inverter stages with their inputs low and high.
The FM output is the sum of the three senses, each weighted by its alpha
over its DC current, so the correlation between them is kept (design
review, C8). The copies' own devices, the 1 kOhm control resistor and the
bench reference's 20 MOhm are left out of every figure.

The alphas sum to 0.83, the ring testbench's slope of ln f against ln IIN
between 18 and 30 uA at tt in the high range. They are split as in the
first cut's ring run (0.733 loads, 0.043 and 0.054 sources), in which the
three banks were stepped one at a time. That split was not run again on
this cut. The results are in section 9.

The noise of an unfiltered VREF is set by the current and the voltage spent
on it. A copy of current I through a device or resistor that spends V
carries a relative noise of about sqrt(4kT / (I V)) a device, and VREF
passes to the input one for one, so VREF's noise is about
VREF sqrt(4kT (n + 1) / (I V)) with n mirror devices. At 20 uA with 0.2 V
of degeneration that is 30 to 35 nV/rtHz at the input, and -82 dBc/Hz would
need about 100 uA in the branch. A VREF filtered well below 1 MHz is the
next step. It must settle after power-up within the macro's 60 ns and for
every ramp rate, which the planned precharge did not (design review of the
plan, V1 and V2).

9. Results
==========

TABLES

10. Not met and open points
===========================

OPEN
