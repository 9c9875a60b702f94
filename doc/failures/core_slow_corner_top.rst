==========================================
vco_core: slow-corner top under 1.8 GHz
==========================================

What failed
-----------
At ss_lv_cold in the high range the second cut reaches 1.788 GHz at its
200 uA top, against the band's 1.8 GHz (1.85 to 1.9 GHz asked at the top
current). The run was
``signoff sim bench/core.toml ring --corner ss_lv_cold --at rng=1``.

Cause
-----
Two limits meet there. VSG of P0a is 0.670 V at 200 uA, so the top cannot
rise much further within the 0.68 V that MN1 allows. The frequency also
flattens with current (1.709 GHz at 150 uA, 1.788 GHz at 200 uA), because
the loads' VBL falls to about 0.2 V there and the common-source and
inverter pull-downs, with thresholds high at -40 C, set the period. A
sweep of the input and inverter-pair widths moved the 190 uA figure by no
more than 0.1 GHz.

Fix
---
Not fixed. A wider P0a lowers VSG and allows a higher top current, at a
cost in VBP capacitance and in the converter's range. The first cut's
ring, which reached 1.887 GHz there, had its loads at VSG 0.86 V and a
smaller VBL to VDD drop to carry.
