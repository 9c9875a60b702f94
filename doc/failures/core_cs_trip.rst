==========================================
vco_core: common-source trip at ss_lv_cold
==========================================

What failed
-----------
With a 0.8 um common-source input device, the high range stopped rising
above 165 uA at ss_lv_cold (0.907 GHz at 165 uA, 0.912 GHz at 200 uA). The
run was ``signoff sim bench/core.toml ring --corner ss_lv_cold --at rng=1``.

Cause
-----
The short NMOS input has a high threshold at -40 C. Its pull-down trip point
was 0.89 V, above the 0.71 V at which the load leaves saturation. CS1 is
driven by the rising edge of CS5, so that edge had to finish on a load in
triode before CS1 switched.

Fix
---
The input device was widened to 1.5 um. Its trip point at ss_lv_cold is now
0.78 V, and the high range reaches 1.09 GHz at 200 uA there. The trip point
still lies above the load's saturation edge at that corner (vco_core,
section 5).
