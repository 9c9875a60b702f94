==========================================
vco_core: typical power and fast floor
==========================================

What failed
-----------
The third sizing meets the speed plan, but at tt in the high range it draws
about 305 uA at 1.8 GHz (31 uA of IIN) against 280 uA. At the 12 uA floor
at ff_lv_hot it runs at 0.989 GHz in the high range and 0.524 GHz in the
low range, against 0.80 and 0.43 GHz. The runs were
``signoff sim bench/core.toml ring --corner tt --at rng=1`` and
``signoff sim bench/core.toml ring --corner ff_lv_hot --at rng=R`` with
R 1 and 0.

Cause
-----
The slow corner needs wide inverter-pair devices and a strong
common-source input, and at tt those devices cost about 170 uA per GHz.
A random search over the stage sizes at a fixed P0a found nothing faster
at ss_lv_cold with less current per GHz at tt. Raising the stage currents
alone did not help, because at ss_lv_cold the inverter stages and the
common-source pull-down set the period, not the loads.

The ring's frequency rises more slowly than its current, so the 12 uA floor
is a larger share of the top frequency than of the top current. At
ff_lv_hot it lands above both floor limits.

Fix
---
Not fixed in this cut. The floor limits at ff_lv_hot are met at about 9 uA
(0.74 GHz at 8 uA and 0.99 GHz at 12 uA in the high range, 0.37 and
0.52 GHz in the low range). At 8 uA in the low range the ring had not
started within 34 ns at either slow corner, probably because the N branch then
carries under 1 uA into the VBN gates, so a lower floor needs a start-up
check of its own. The power miss needs a ring with fewer slow edges at
ss_lv_cold, or a relaxed typical budget.
