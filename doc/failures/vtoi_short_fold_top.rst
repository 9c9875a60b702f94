=========================================
vtoi: short top devices in the fold
=========================================

What failed
-----------
With the fold's self-cascode top devices at w=2 um, l=0.25 um a unit (W/L
ratio 4 to the unit), the top current at ss_lv_cold fell to 43.5 uA
against 47.5 uA with l=0.5 um top devices, and the tail cascode margin to
0.019 V.

    signoff sim bench/vtoi.toml vtoi --corner ss_lv_cold

Cause
-----
The kit's short NMOS has a higher threshold near l=0.13 to 0.25 um and
roughly twice the output conductance of an l=0.5 um device in weak
inversion, so the top device passes more of the drain difference between
MND and MNO to the units below.

Fix
---
The top devices are back at l=0.5 um. The gain in settling time (52 to
70 ns at VCTRL 0.55 V) did not make up for a 9% lower top.
