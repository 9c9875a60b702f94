=====================================
vtoi: starved tail under the pair
=====================================

What failed
-----------
The first circuit ran the degenerated pair at the full 120 uA span, with MN1
sinking IIN and a 24 uA-per-unit tail under rppd of about 900 Ohm a side.
At tt the tail node sat at 0.056 V at VCTRL 0.37 V and 0.094 V at 0.55 V. The
transfer softened to V_on 0.316 V and V_top 0.98 V at tt, and the top at
ss_lv_cold was 101 uA above the floor against 120. The run was a DC sweep
made outside the project.

Cause
-----
With the pair's midpoint near 0.55 V, VGS at 60 uA and the resistor drop
leave under 0.1 V for the tail, so it ran in triode through the transition.

Fix
---
The pair now runs at a 10 uA tail with rppd of 7.4 kOhm a side, which keeps
the tail node at 0.13 V or more from V_on upwards at ss_lv_cold, and the output mirror
provides the gain.
