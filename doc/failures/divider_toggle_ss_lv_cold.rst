===================================
Divider toggle rate at ss_lv_cold
===================================

1. Failure
==========

At ss_lv_cold the divider behind the buffer gave ``div_ratio = 3.75`` at
2.2 GHz, the clock that the frequency plan puts at Vctrl = VDD in the high
range (gusring architecture, section 4). The run was
``signoff sim bench/out.toml divider --corner ss_lv_cold``. The same bench
divides by two at 1.914 GHz and fails at 1.936 GHz (``--at fscale=0.87`` and
``--at fscale=0.88``).

2. Cause
========

The limit is the kit flip-flop's own loop from CLK through the slave latch to
Q_N and back through D into the master latch, at 1.08 V and -40 C on the slow
models. A copy of the run deck with the buffer replaced by a 30 ps pulse
source divides at 1.936 GHz and fails at 1.98 GHz, so the buffer's edges cost
only about 1%. The 2.4 fF of Q_N to D wire costs about 6%, because the copy
without it divided at 2.09 GHz. That wire cannot be shortened, since D and
Q_N sit at opposite ends of the cell. The other corners divide at 2.64 GHz
(ss_hv_cold) and 3.24 GHz (ff_lv_hot) and above.

3. Fix
======

No fix lies inside the output path while the divider stays the kit cell that
the logic flow times. The frequency at Vctrl = VDD must be bounded below about
1.9 GHz at ss_lv_cold by the transconductor's top current, which leaves little
room above the 1.8 GHz that the high range must reach at Vctrl 0.8 V. The
alternative is a faster divider. This stays open, and startup_all at
Vctrl = VDD in the high range at ss_lv_cold is expected to fail until one of
the two is done.

4. Closed
=========

The divider's flow now places a kit clock buffer (sg13g2_buf_2) ahead of
the flip-flop's clock pin, which lifts its top toggle rate at ss_lv_cold
from 1.913 to 1.939 GHz on its testbench (divider note). With the
converter's tail at 31 units the clock at Vctrl = VDD in the high range is
1.871 GHz at ss_lv_cold, and startup_all is met at every corner and
crossing in the CI run and the crossing run of 2026-12-26.
