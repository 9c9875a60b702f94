==================================================
vtoi: matching, settling and supply budget clash
==================================================

What failed
-----------
The converter as drawn gives an IIN sigma over mean of 0.201 at VCTRL 0.50 V
(tt, 12 samples) against 0.015. With VCTRL at 0 V the floor alone spreads by
0.029, and with VCTRL at VDD the top by 0.064.

    signoff sim bench/vtoi.toml vtoi_mc --corner tt --samples 12
    signoff sim bench/vtoi.toml vtoi_mc --corner tt --samples 12 --at vctrl=0,1.2

Cause
-----
Three terms, each well over the budget. VREF spreads by 24 mV sigma, which
is 3.6 uA of IIN at the operating point. The transconductor's path through
the tail, MPA/MPB and MND/MNO spreads by about 7%, and the weak-inversion
floor mirror by 2.9%. The kit's mismatch is 3.9 mV um for the NMOS threshold
and 2.2 mV um for the PMOS, and about 1.3% um for an rppd sheet.

A degenerated reference chain (IREF diode and copy on 0.21 V of rppd, a PMOS
mirror on 0.2 V of rppd, units of w=4 um, l=4 um) brought VREF to 3.5 mV
sigma in a run outside the project. That is still twice the input budget,
so the units must be four to five times larger.

The output mirror cannot meet matching, settling and supply current at
once. For 1% of ratio error with a gain of 11 and the gate at about
7.5 V^-1 of gm/I (strong inversion or 0.1 V of degeneration), the diode unit
needs about 10 um2 and COPY carries about 0.9 pF (7.8 fF/um2). At 4 uA the
node's time constant is about 30 ns, and near the turn-on several times that,
against about 2 ns for 1% settling in 10 ns behind the 1 kOhm, 1 pF input.
A buffer on COPY fast enough for this needs tens of uA, while the converter
may draw 12 uA beyond IREF. The iin node at 0.21 V leaves no room for a
cascode or more degeneration.

Fix
---
Not fixed. One of the three goals (1.5% matching, 10 ns settling, 22 uA of
supply current) must give, or the output must be built without a current
mirror of large gain.
