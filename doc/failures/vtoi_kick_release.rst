=====================================
vtoi: slow kick release at power-up
=====================================

What failed
-----------
After the IREF mirror unit was cut to 2 uA, IIN at tt, VCTRL 0.3 V settled
50.4 ns after the end of the supply ramp, and 56.5 ns at ss_hv_cold,
VCTRL 0.55 V.

    signoff sim bench/vtoi.toml vtoi_start --corner tt,ss_lv_cold,ss_hv_cold,ff_lv_hot --at vctrl=0.3,0.55,0.8 -j 2

Cause
-----
One mirror unit (MS) discharges the 60 fF KICK node, and at 2 uA it took
about 35 ns, during which the follower MK held IREF up.

Fix
---
MS is four units, and MP1/MP2 use narrower fingers to cut the drain
capacitance on VREF. The two points now settle in 47.8 ns and 50.4 ns, still
over the 40 ns target (converter datasheet, section 3.2).
