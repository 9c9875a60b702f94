====================================================
CKOUT duty at ff_hv_hot, output-side trims lost
====================================================

1. Failure
==========

CKOUT's duty at 1.25 GHz in the high range at the crossing ff_hv_hot
(ff, 1.32 V, 85 C) was 60.6%, against the round's target of 41 to 59%.
Every trim of inverter 2 or inverter 3 that brings it inside loses the
divider at the top clock at ss_lv_cold, even behind the divider's new clock
buffer.

The runs were the following commands, each on a copy of the project with
the variant in place of buf, behind the extracted core.

.. code-block:: sh

   signoff sim bench/crossings.toml tune --corner ff_hv_hot --at ftarget=1.25e9 --at rng=1 --out DIR
   signoff sim bench/out.toml divider --corner ss_lv_cold --at ftop=1.9e9 --out DIR

Their figures are given in the following table. The divider column gives
the highest clock at which the divider's own search still found a ratio of
two.

============  ===============  =========================  =======================
xp3           Duty, ff_hv_hot  Divider at 1.9 GHz, ss     Highest ratio-2 clock
============  ===============  =========================  =======================
1.5 um, kept  60.63%           2.005                      1.899 GHz
1.1 um        58.49%           0, no CKDIV2 edges         1.758 GHz
0.9 um        56.80%           0, none from 1.5 GHz up    below 1.5 GHz
============  ===============  =========================  =======================

2. Cause
========

A narrower xp3 delays CKOUT's rising edge by a fixed time, which costs
the duty half again as much at the top clock at ss (1.9 GHz) as at
1.25 GHz. The flip-flop then sees a high phase too short to pass its
master latch, so the clock buffer ahead of CLK does not help.

3. Fix
======

Dropped. xp3 stays at 1.5 um, and the duty is corrected at inverter 1
instead (output path datasheet, section 3).
