==================================================
pn_1m: fourth attempt, the in-topology levers
==================================================

1. What was done
================

The levers of column A of the plan's phase-noise table (architecture,
sections 14.1 to 14.3) were built into the CS loads, the bank and the
converter one at a time, in the order of their shares. Each was run with
the following commands, at tt unless a corner is named.

    signoff sim bench/vtoi.toml biasnoise --corner tt --at vctrl=VCTRL_1G25 --out DIR
    signoff sim signoff/gusring.toml model --corner tt --schematic --at rng=1 --out DIR
    signoff sim bench/vtoi.toml vtoi --corner ss_lv_cold,ff_lv_hot --out DIR
    signoff sim bench/crossings.toml vtoi --corner ff_lv_hot_wcs --out DIR
    signoff sim bench/macro.toml split --corner tt --schematic --at vctrl=VCTRL_1G8 --out DIR
    signoff sim signoff/gusring.toml tune --corner tt --at ftarget=1.8e9 --at rng=1 --schematic --out DIR

VCTRL_1G25 is the model's 1.25 GHz point of the same run, so that every
row is compared at the same ring frequency, and VCTRL_1G8 the tune
bench's 1.8 GHz point. The model and the macro benches ran on the core's
schematic. The model bench stops when the converter's top lies beyond
the ring table's last IIN step (68 uA above the floor), which the rows at
1.5 times IIN did. Their model figures therefore come from a scratch copy
of the project whose table steps were 1.6 times larger, outside the
project's files. That copy gave -72.833 dBc/Hz for the design before this
attempt, against -72.832 dBc/Hz from the project's own bench. The final
row was run on the project's bench.

2. Lever table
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

3. Result
=========

The model gives -76.67 dBc/Hz at tt on the schematic (ring term -80.38,
bias term -79.07), against -72.83 before this attempt and -80 asked. The
plan's column A estimate was -78.4 dBc/Hz. The 1.7 dB between the two
are RF, which stays at -83.7 dBc/Hz because CF could not grow (lever 3),
and the loss of 0.4 dB in row 5. The bias path's split at the cut (tt,
VCTRL 0.4723 V, IIN 22.2 uA above the floor, load copy 36.7 uA) is given
in the following table.

==================  ========
Device              dBc/Hz
==================  ========
P0a                 -84.6
RF                  -83.7
MN2                 -86.2
MN1                 -88.3
MN3                 -90.6
R1                  -95.8
MNT, MNR            -96.6, -96.7
P1, N0              -99.9, -103.3
MN4 and the chain   -99.1 or less
Sum                 -78.7
==================  ========

At the cut the tune testbench gives 498.15 uW at 1.8 GHz on the schematic
(before this attempt 487.9 uW), against 500 uW. The row pn_1m stays
missed, and column B, the remaining step, was priced and does not meet it
either (failure note on the folded input).

4. Headroom found on the way
============================

The plan takes MN1's margin at ss_lv_cold as the binding one. With the
loads at l=0.36 um it is not: at VCTRL 0.8 V, MN1 is in triode at the hot
low-voltage crossings (-94 mV at ff_lv_hot, -83 mV at ss_lv_hot, -49 mV at
ff_lv_hot_wcs), where a load needs more VSG at the top current, and it
keeps only 18 mV at ss_lv_cold_bcs, where RS is short. At those corners
the top is reached at or below 0.82 V, so MN1 leaving saturation flattens
the transfer near the top only. A level shift that follows the PMOS
threshold (architecture, section 14.3) was not built.
