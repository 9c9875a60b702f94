=============================================
core_osc: low range not started within 60 ns
=============================================

What failed
-----------
The first core_osc runs on the extracted core, 60 ns long at IIN 8 uA,
printed started = 0 in the low range at tt, ss_lv_cold and ss_hv_cold. The
runs were ``signoff sim CONFIG core_osc --corner C --at rng=0`` on the
second cut's netlist as drawn.

Cause
-----
The bias nodes charge through their decoupling at the floor current, so
node 2 drifts for 20 to 30 ns after the ramp before the ring starts, 35 ns
after it at tt and 55 ns after it at ss_lv_cold. The last three cycles then
did not fit in the last 40% of the run.

Fix
---
The bench ran for 120 ns, which left about six cycles at 0.12 GHz in its
last 48 ns. The second cut's tables then set the floor at 20 uA, where the
ring starts within 25 ns at every corner in both ranges, so the bench now
sinks 20 uA for 60 ns.
