=============================================
bank: level-shift current copied from VBN
=============================================

What failed
-----------
The first form of the level shift sank its current from VBP through an
NMOS on VBN (0.15 of P0a's current, with a second copy switched in for the
low range), so that IIN sat above VBP by that current times RS. In the ring
testbench the DC copy of the bank drew 100 uA from its supply at an IIN of
75 uA at ss_hv_cold in the low range, and the shift grew from 0.05 V at
12 uA to 0.30 V at 90 uA instead of staying near 0.3 V at the top.

    signoff sim bench/core.toml ring --corner ss_hv_cold --at rng=0 --out DIR

Cause
-----
VBN is itself a copy of VBP, so the sink closed a positive-feedback loop
through P1, N0 and the sink. P1 (l=1 um) grows faster with VSG than P0a
(l=0.3 um), so the loop gain rose with current and passed one in the low
range, where the switched copy doubled it. The shift and N branch together
took about 0.37 of IIN at tt.

Fix
---
The converter's floor (10.6 uA, a copy of IREF) is now sunk from VBP, so it
is the current through RS. The shift is the floor times RS, 0.23 to 0.29 V
over the corners, it costs no current and it closes no loop. The converter
and the core each gain a pin (ifloor on vtoi, vbp on vco_core).
