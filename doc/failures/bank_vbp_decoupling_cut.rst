=================================================
bank: VBP decoupling cut to P0a's added area
=================================================

What failed
-----------
The load copy's bandwidth at ff_lv_hot_wcs was 29.3 MHz at VCTRL 0.30 V,
against the 30 MHz target, with CP at 20 um2. P0a grew from 1.08 to
14 um2 of gate and now decouples VBP itself, so CP was first cut by that
much, to 7 um2 (w=7 um, l=1 um, ng=2). The bandwidth rose to 45.3 MHz,
but the load copy then peaked by 12% at 0.30 V and the VBP ripple in the
macro at 1.25 GHz rose from 15.1 to 20.3 mV peak to peak.

    signoff sim bench/crossings.toml vtoi --corner ff_lv_hot_wcs --out DIR
    signoff sim bench/macro.toml ripple --corner tt --out DIR

The runs are given in the following table, with the extracted core in the
ripple run.

========  ============  ===========  ==========  ==========
CP (um2)  BW 0.30 V     BW 0.40 V    Peak 0.30   VBP ripple
          (MHz)         (MHz)        V           (mV)
========  ============  ===========  ==========  ==========
20        29.3          35.3         1.00        15.1
13        36.1          43.8         1.00        17.6
7         45.3          55.0         1.12        20.3
========  ============  ===========  ==========  ==========

Cause
-----
CP sets both the VBP pole and the charge that the ring's edges kick into
VBP, so the bandwidth and the ripple trade against each other. Below about
10 um2 the P0a diode's pole no longer sits low enough against CS's zero,
and the response peaks.

Fix
---
CP is 13 um2, which keeps the bandwidth 6 MHz above the target with no
peaking and raises the VBP ripple by 2.5 mV.
