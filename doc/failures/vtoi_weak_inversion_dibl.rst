==========================================
vtoi: top current low at ss_lv_cold
==========================================

What failed
-----------
With the output sinks made of wide units for a 0.20 V drain, the top current
at ss_lv_cold was 37.1 uA against 50 uA, while tt gave 53.5 uA on the same
counts (MN3 6 units, MNO 19 units, P0a stand-in).

    signoff sim bench/vtoi.toml vtoi --corner ss_lv_cold

Cause
-----
Two terms. The tail cascode was gated from IREF, which sits near 0.39 V at
ss, -40 C with the new wide units, and left the tail units at a drain of
0.10 V, so they carried 2.5 uA of 4. Beyond that, the kit's NMOS in weak
inversion changes its current by about 15% for 0.25 V of drain voltage at
any length from 0.5 to 4 um, and the output and tail units sit well below
the drain voltage of their diodes there.

Fix
---
The cascode is now gated from PGATE, which brings the tail units to 3.5 uA
at ss_lv_cold. The counts were set to 5 MN3 and 17 MNO units for 12 uA and
50 uA at tt. The remaining spread (34.7 uA top at ss_lv_cold) is an open
point of the converter datasheet, section 4.
