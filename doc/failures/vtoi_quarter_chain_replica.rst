==================================================
vtoi: turn-on chain at a quarter with a replica
==================================================

What failed
-----------
The turn-on chain was run at a quarter of its current (MN4 one unit, MP1
at 2.5 uA, MP2 at 5 uA, RP1, RP2 and RREF four times longer), with CF
three times larger (0.9 pF), to lower RF's share of the bias-path FM and
to save about 22 uA. A replica leg (five mirror units into a PMOS diode
MP4, copied eight times by MP3 into a twentieth of RREF) drove VREFF
through SW while PC was high, and the timer was cut to release at about
45 ns, before the window of 60 to 100 ns in which the tune bench reads
power. The runs were

    signoff sim bench/vtoi.toml vtoi_start --corner tt,ss_lv_cold,ss_hv_cold,ff_lv_hot --out DIR
    signoff sim bench/vtoi.toml vtoi_start --corner tt,ss_lv_cold,ss_hv_cold,ff_lv_hot --at trelease=1e-6 --out DIR

The second holds RSTB low, so PC stays high and VREFF shows the replica's
own settled value. The figures of the last sizing are given in the
following table, in mV of VREFF less VREF.

==================================  ======  ==========  ==========  =========
Figure                              tt      ss_lv_cold  ss_hv_cold  ff_lv_hot
==================================  ======  ==========  ==========  =========
Replica held, before its trim       -15.1   -17.0       -11.8       -17.0
After release, 280 to 300 ns        +2.6    -14.0       +0.8        +8.3
Release (ns after the ramp)         45.7    49.4        48.8        42.5
==================================  ======  ==========  ==========  =========

Earlier sizings failed as well. MP3 at forty times MP1 on the chain's own
PMOS gate loaded that node so heavily that VREF took over 200 ns to rise.
A replica with its own degenerated diode settled too slowly at
ss_lv_cold, and an undegenerated one at l=0.5 um moved by 7.6 mV between
1.08 and 1.32 V.

Cause
-----
The precharge must end before the tune bench's power window at 60 ns, or
the replica's 100 uA is counted in power_1g8, and it must leave VREFF
within about 1 mV of the final VREF, because the error then relaxes over
RF CF (4 us at 0.9 pF). At ss_lv_cold the IREF node itself is still
creeping at 45 to 60 ns (0.528 V at 30 ns, 0.537 V at 60 ns, with VREF
following by 20 mV), so no copy of IREF is final by then. A replica of a
different structure than the chain also tracks it only to a few mV over
supply and corner.

A CF of 0.6 pF with the chain at full current and the old precharge
(release at 103 to 115 ns) left VREFF 5.8 mV below VREF at 280 to 300 ns
at ss_lv_cold, and IIN took 62.3 ns to settle at ss_hv_cold, over the
macro's 60 ns.

Fix
---
Dropped. CF stays 0.3 pF and the chain keeps its 20 uA output leg, so the
precharge is as before. Part of the saving was kept by running MP1 at a
quarter of MP2 (5 uA), which leaves VREF's impedance and the precharge
unchanged and saves 5 uA. RF remains the largest share of the converter
after P0a (-83.6 dBc/Hz). A longer RF would lower it without touching the
precharge, but three times RF is about 2,700 um2 more of rhigh.
