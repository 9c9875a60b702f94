==========================================
vco_core: mismatch over the core's share
==========================================

What failed
-----------
Frequency sigma over mean of the core alone is 0.0240 over 30 fixed-seed
samples at 45 uA of IIN (1.28 GHz mean), tt, high range, against the core's
share of about 0.015. The run was
``signoff sim bench/core.toml core_mc --corner tt --samples 30 -j 2``.

Cause
-----
Estimated by arithmetic with the kit's 3.9 mV um (NMOS) and 2.2 mV um
(PMOS) threshold coefficients, not by a split run. N0 and N1 (4 um2 each)
run at low overdrive, where gm/I is about 12 to 15 per volt, so each is
worth about 2.5% of its branch current. Both lie in the path to the three
loads, with P1 (6 um2 at low overdrive, about 1%) and P2 (0.64 um2, about
1.2%). Their errors are common to the three loads, so they do not average
out, and the loads set most of the period at tt.

Fix
---
Not fixed. N0 and N1 were 16 um2 at L = 1 um, but then VBN's pole fell
under 30 MHz at the floor current (vco_core, section 8). Larger bank
devices at higher overdrive need a bias for the loads that leaves N1 more
than about 0.3 V of drain voltage at ss_lv_cold.
