=======================================
Sweep testbench over its CPU budget
=======================================

What failed
-----------
The first stepped sweep (21 plateaus of 24 ns after an 80 ns start) took
7 min 16 s of CPU at tt, against 5 minutes for any one run, and its post
script stopped on the plateau levels that the supply ramp passes through.

Cause
-----
The transient's print step of 2 ps also capped ngspice's internal step at
2 ps over 590 ns. The ramp from 0 to 0.3 V crosses twelve 25 mV levels in
2 ns, each too short to hold a cycle.

Fix
---
Every macro testbench prints at 10 ps, which leaves the step to ngspice's
own truncation control, and the post script reads only the plateaus from
0.3 V up.
