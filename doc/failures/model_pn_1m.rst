==================================================
Model phase noise at 1 MHz misses -80 dBc/Hz
==================================================

1. Failure
==========

The specification's pn_1m row asks for at most -80 dBc/Hz at 1 MHz from
1.25 GHz at the typical corner, estimated by the model. The sign-off run
``signoff run signoff/gusring.toml`` of 2026-12-26 gives -76.64 dBc/Hz on
the extracted core, after four recorded attempts. The row stays on
signoff/pending with this figure.

2. Attempts
===========

Each attempt has a record of its own with the change, the commands and the
figures. They are listed in the following table, with the model's estimate
at tt after each.

=====  ===============================================  ===============
No.    Change                                           pn_1m (dBc/Hz)
=====  ===============================================  ===============
1      converter second cut, unfiltered turn-on         -71.3
2      P0a at four times its area, not kept             -71.7 (bench)
3      turn-on reference filtered (RF, CF)              -73.0
4      loads at l=0.36 um, P0a at 14 um2 and 1.3 times  -76.6
       IIN, IREF mirror at l=3 um
=====  ===============================================  ===============

The figure of attempt 2 is the bias-noise testbench's, because the change
was run on the block only. Attempt 4 was run on the schematic core (-76.67)
and then on the drawn core in the sign-off run (-76.64).

3. Lever table
==============

The levers are given in the following table. The share is the lever's own
device in the bias-noise testbench's split (the loads' share is the
model's ring term, which holds their flicker). The bias path is that
testbench's sum, the model figure the model's pn_1m. MN1's margin is taken
at VCTRL 0.8 V at ss_lv_cold, P0a's at the floor at ff_lv_hot, both in
the high range, and the bandwidth is the load copy's at VCTRL 0.40 V at
ff_lv_hot_wcs. The current is the macro's VDD current at 1.8 GHz at tt
from the split testbench.

=====  =========================  ==========  ======  ======  =====  =====  =====  ======  =================
No.    Change                     Share       Bias    Model   MN1    P0a    BW     I 1.8G  Area
                                  (dBc/Hz)    path    pn_1m   (mV)   (mV)   (MHz)  (uA)
=====  =========================  ==========  ======  ======  =====  =====  =====  ======  =================
0      design before this         P0a -76.0   -74.0   -72.8   141    -1     44.2   406.6   P0a 1.08 um2
       attempt                    ring -78.5
1      CS loads l=0.36 um,        ring -80.4  -77.1   -75.4   141    -1     42.0   not     loads 1.22 um2
       w=3.4 um, ng=2                         (mod.)          (a)                  run     each
2      P0a 12/1.4 um, ng=8, and   P0a -85.3   -78.7   -76.7   68     +8     39.4   435.1   P0a 16.8 um2
       the converter at 1.5
       times IIN (floor 6, tail
       33 units, R1 2.3 um)
3      CF three times, chain at   not built   (b)     (b)     (b)    (b)    (b)    (b)     CF +400 um2
       a quarter with a replica
4a     MN1 12 um wide             MN1 -89.5   -78.3   -76.5   56     +8     39.6   not     MN1 6 um2
                                                                                   run
4b     mirror units l=3 um        MN2 -86.3   -79.3   -77.0   69     +11    39.9   not     IREF mirror
                                                                                   run     1.5 times
5      MP1 at 5 uA, P0a 10/1.4    P0a -84.6   -78.6   -76.6   58     +8     35.0   not     P0a 14 um2
       um at 1.3 times IIN                                                         run
       (floor 5, tail 29 units)
6      tail 28 units, the cut     P0a -84.6   -78.7   -76.7   64     +8     34.8   415.1   as row 5
=====  =========================  ==========  ======  ======  =====  =====  =====  ======  =================

(a) Lever 1 alone leaves IIN as before, so the loads carry about 0.6
times their current at the same VCTRL. Its margin and bandwidth are at
that lower current, and its bias figure is the model's bias term.

(b) The quarter-current chain with a replica precharge left VREFF 14 mV
below VREF at ss_lv_cold, and CF at twice its value (0.6 pF) with the old
chain left it 5.8 mV below, so neither was kept (failure note on the
turn-on chain at a quarter with a replica).

Lever 4a lowered MN1's share but raised the pair's slope, which copies
RF's and MN2's noise with more gain, so it was not kept (failure note on
the wider input device). Mirror units at l=4 um took MN2 to -87.2 dBc/Hz
and the model to -77.2 dBc/Hz, but left IIN settling in 58.6 ns at
ss_lv_cold, so l=3 um was kept. MN3's share is -90.6 dBc/Hz, 0.4 dB of
the bias path, so it was not degenerated, which would have taken 0.1 to
0.15 V from VBP at the slow top. Row 5 pays for rows 1 to 4b. Row 2 had
raised power_1g8 from 487.9 to 522.0 uW on the schematic, and row 5
brought the converter's IIN to 1.3 times the first value and MP1 to a
quarter of MP2, which leaves VREF's impedance and the precharge as they
were.

Rows 0 to 6 are schematic runs of the fourth attempt. The drawn core adds
the tail at 31 units and the N branch at half its current, which bought
back the power of rows 2 and 6 (power_1g8 492.57 uW and pn_1m -76.64
dBc/Hz in the sign-off run of 2026-12-26).

4. Why the row is out of reach
==============================

Every remaining share sits behind one of three costs, given in the
following table from the lever table and the failure note on the folded
input.

===========================  ==========  =====================================
Share at the cut             dBc/Hz      Cost of the next step
===========================  ==========  =====================================
CS loads, flicker (ring)     -80.4       l=0.5 um adds 129 mV of VSG at
                                         ss_lv_cold, past MN1's 64 mV margin
P0a, flicker                 -84.6       degeneration drops the load
                                         bandwidth under 30 MHz and takes
                                         MN1 into triode
RF, filter resistor          -83.7       CF three times needs a faster
                                         precharge, and the quarter or half
                                         chain settles too slowly
MN2, IREF diode              -86.2       l=4 um leaves IIN settling in 59 ns
MN1                          -88.3       wider raises the slope and copies
                                         RF and MN2 with more gain
===========================  ==========  =====================================

The fold that takes MN1's drain off VBP costs two branches at IIN (about
135 uW at 1.8 GHz on top of the 500 uW row), its PMOS diode sits in the
same headroom as P0a, and it gives about -76.5 dBc/Hz. Scaling the ring
and its bias together at the same design buys 3 dB for each doubling of
power, so the 3.4 dB still missing would take about twice the power of
the ring and its bias, which the 500 uW row does not leave (492.57 uW now).
