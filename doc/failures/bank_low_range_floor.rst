==============================================
bank: low range too slow on the floor at ss
==============================================

What failed
-----------
The macro sweep in the low range at ss_lv_cold and ss_hv_cold stopped at
its first step, VCTRL 0.3 V, with "3 rising edges, at least 4 needed". The
ring ran at about 0.2 GHz on the 10 uA floor, and the sweep counts edges in
the second half of each 32 ns step.

    signoff sim signoff/gusring.toml sweep --corner ss_lv_cold --at rng=0 --out DIR

Cause
-----
P0a at l=0.3 um gives the loads (l=0.18 um) less current per unit of IIN at
the slow corners (failure note on P0a length), and P0b (4/0.3 um, 1.11 of
P0a) took more than half of the floor in the low range.

Fix
---
P0b is 2.6/0.13 um. Its higher threshold leaves it a small share of the
current in weak inversion, at the floor, and a share near its width ratio
at the top. The ring testbench in the low range now gives 0.345 GHz at
12 uA at ss_lv_cold (0.194 GHz before), 0.363 GHz at ff_lv_hot and
1.18 GHz at 60 uA at ss_lv_cold:

    signoff sim bench/core.toml ring --corner CORNER --at rng=0 --out DIR
