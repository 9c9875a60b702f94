=====================================
vtoi: IREF node slow after the kick
=====================================

What failed
-----------
With the IREF mirror at l=4 um, IIN settled to 2% only 65 ns after a 2 ns
supply ramp at ss_lv_cold, VCTRL 0.8 V, and was 3.3% low at 60 ns. The IREF
node reached 0.41 V during the kick and crept to 0.50 V over 100 ns, and
VREF followed it.

    signoff sim bench/vtoi.toml vtoi_start --corner ss_lv_cold --at vctrl=0.8 --out DIR

Cause
-----
The mirror carried about 170 um2 of gate on the IREF node (the tail alone
88 um2), which MN2 charges with its own transconductance after the kick
ends. The 60 fF kick capacitor was discharged in about 6 ns, before the
node was up.

Fix
---
The mirror units are w=0.5 um, l=2 um (a quarter of the area at the same
overdrive), and the kick capacitor is 140 fF. IIN now settles within 18 to
31 ns at VCTRL 0.8 V over the four corners.
