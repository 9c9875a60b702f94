==========================================
vco_core: second cut withdrawn
==========================================

What failed
-----------
The core's second cut (low-overdrive P0a, a VBL branch for the
common-source loads, stage sources of 2 um2 or more) was measured with
``signoff sim bench/core.toml ring`` at the four corners in both ranges.
Against the first cut it needed 83 uA of IIN for 1.8 GHz at tt instead of
31 uA, drew 434 uA at that point instead of 305 uA, reached only 1.788 GHz
at its 200 uA top at ss_lv_cold (the row hi_covers_top needs 1.8 GHz), and
its own mismatch run gave a frequency sigma over mean of 0.024.

Cause
-----
The low overdrive of P0a was chosen so that MN1 could sink IIN straight
from the P0a diode and stay saturated at 0.8 V, 1.08 V, ss, -40 C. A mirror
copies VSG, so every device on VBP then ran at low overdrive as well. That
made the loads either wide (heavy ring nodes) or fed from a branch of their
own, and either way the ring lost speed per microamp, most of all at
ss_lv_cold. The power, slow-corner and mismatch notes of the second cut
give the detail.

Fix
---
The ring, its stages and the bank's topology return to the first cut, whose
loads run at high overdrive and which meets every coverage row. MN1's
headroom is found in the bank instead: a resistor in the P0a diode's
gate connection, carrying the floor current, holds P0a's drain above VBP,
so MN1's drain no longer sits a full VSG below VDD. The buffer keeps the
second cut's lighter inverters.
