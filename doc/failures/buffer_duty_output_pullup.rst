===============================================
CKOUT duty at ff_hv_hot, output-side trims lost
===============================================

1. Failure
==========

CKOUT's duty at 1.25 GHz in the high range at the crossing ff_hv_hot
(ff, 1.32 V, 85 C) was 60.6%, against the specification's 40 to 60% and
the target of 41 to 59%. Every trim of inverter 2 or inverter 3 that
brings it inside 59% loses the divider at the top clock at ss, even behind
the divider's new clock buffer. The skew of inverter 1 that was kept
brings it to 59.2%, inside the specification but 0.2 points over the
target.

The runs were the following commands, each on a copy of the project with
the variant in place of buf, behind the extracted core.

.. code-block:: sh

   signoff sim bench/crossings.toml tune --corner ff_hv_hot --at ftarget=1.25e9 --at rng=1 --out DIR
   signoff sim bench/out.toml divider --corner ss_lv_cold --at ftop=1.9e9 --out DIR
   signoff sim signoff/gusring.toml startup --corner ss_lv_cold --at vctrl=vdd --at rng=1 --out DIR

Their figures are given in the following table, with widths as NMOS/PMOS
in um. The divider bench column gives the ratio at 1.9 GHz and the
highest clock at which the bench's own search still found a ratio of two.
The start-up column gives CKDIV2's ratio inside the macro at VCTRL = VDD
(1.80 GHz), and a dash where it was not run.

========================================  =========  =======================  ========
Variant                                   ff_hv_hot  Divider bench, ss cold   Start-up
========================================  =========  =======================  ========
as built, inv 1 0.3/0.6, inv 3 0.8/1.5    60.63%     2.005, 1.899 GHz         2
xp3 1.1                                   58.49%     0, 1.758 GHz             \-
xp3 0.9                                   56.80%     0, below 1.5 GHz         \-
inv 1 0.4/0.5                             60.26%     2.000, 1.944 GHz         \-
inv 1 0.5/0.4                             59.47%     2.000, 2.003 GHz         2
inv 1 0.5/0.4, xp3 1.3                    58.55%     0, 1.835 GHz             \-
inv 1 0.5/0.4, xn3 1.0                    58.16%     2.002, 1.901 GHz         3
inv 1 0.5/0.4, xp2 0.8                    58.36%     2.104, 1.899 GHz         3
kept: inv 1 0.6/0.3                       59.15%     2.000, 2.003 GHz         2
========================================  =========  =======================  ========

2. Cause
========

A trim of inverter 2 or 3 shifts CKOUT's edges by a roughly fixed time,
which costs the duty half again as much at the top clock at ss (1.8 to
1.9 GHz) as at 1.25 GHz, and inside the macro the divider then counts by
three. The threshold of inverter 1 tracks the supply instead, so it lowers
the duty at ff and 1.32 V and leaves the top clock at ss alone, but its
effect flattens as the PMOS narrows (1.5 points from 0.3/0.6 to 0.6/0.3).

3. Fix
======

Inverter 1 and its node 4 copy were skewed to 0.6/0.3 um, and the trims of
inverters 2 and 3 were dropped. The last 0.2 points to 59% at ff_hv_hot
are not fixed. A further skew of inverter 1 (0.7 um or more of NMOS) was
not run.
