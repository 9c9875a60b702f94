==========================================
vco_core: power of the second cut
==========================================

What failed
-----------
The second cut draws about 434 uA from VDD at 1.8 GHz, tt, high range,
83 uA of IIN included, against the budget of about 200 uA for ring and bank
beside IIN (gusring architecture, section 13). Beside IIN it takes about
351 uA (ring 292 uA, P1 and N1 branches 59 uA). The first cut took 274 uA
beside its 31 uA of IIN. The runs were
``signoff sim bench/core.toml ring --corner tt --at rng=1``.

Cause
-----
Three changes add current that the ring did not give back. P0a must run at
low overdrive to leave MN1 its headroom, so the common-source loads need a
bias branch of their own (N1 and P2) as well as the N branch, a third of IIN
each. IIN itself is about 2.7 times the first cut's at 1.8 GHz, because the
stage currents now pass two mirror ratios below one. The stage sources were
made at least 2 um2, which lengthened them and widened the loads.

The ring itself was not made cheaper. Exploration decks (not committed)
showed that a smaller inverter pair and common-source input cut the ring's
current per GHz at tt by about a quarter, but then the ring reached only
1.2 to 1.45 GHz at ss_lv_cold, because the NMOS pull-downs set the period
when cold. A random search over load width, P2 width, input width and the
inverter pair (24 samples at tt, 70 uA, and ss_lv_cold, 190 uA) found
nothing under 185 uA per GHz at tt that also reached 1.7 GHz at ss_lv_cold.

Fix
---
Not fixed. The common-source stages carry most of the ring's current,
because their load current flows for the whole low phase, which the duty
recursion makes longer than half a period when the rise is slow. A lower
inverter trip point, a lighter ring node and a bias for the loads that does
not cost a branch are the open paths.
