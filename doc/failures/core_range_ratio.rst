=========================
vco_core: range ratio
=========================

What failed
-----------
With P0b at 0.8 of P0a, the high range ran only 1.57 times faster than the
low range at IIN 125 uA (1.094 against 0.699 GHz at tt). The run was
``signoff sim bench/core.toml ring --corner tt --at rng=0``.

Cause
-----
The ring's frequency rises more slowly than its current, so dividing the
current by 1.8 divides the frequency by less.

Fix
---
P0b was made 1.2 times P0a (12 fingers against 10), which divides the ring
current by about 2.2.
