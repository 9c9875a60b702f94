================================
vtoi: top current creep
================================

What failed
-----------
Without the tail cascode, IIN kept rising above VCTRL 0.8 V, from 163.9 uA
to 170.3 uA at VCTRL 1.3 V at ss_hv_cold. Because V_top is taken against the
current at VCTRL = VDD, it moved to 0.815 V against the 0.78 V target. The
run was a DC sweep made outside the project.

Cause
-----
The tail node follows VCTRL up to 0.75 V. The 5 uA tail units (l=8 um) add
about 1.4% of their current for every 0.1 V of drain voltage, and a
low-overdrive tail unit was worse.

Fix
---
A wide cascode (MNC) gated from IREF sits between the tail node and the tail
units. It is in triode through the transition and holds the units' drain
near 0.3 V once the pair has switched. V_top at ss_hv_cold is now 0.764 V.
