=============================================
vtoi: VREF mismatch sets the frequency spread
=============================================

What failed
-----------
The mismatch testbench (30 fixed-seed samples at tt, high range, Vctrl
0.506 V) gave a frequency sigma over mean of 0.167 against the
specification's 0.03, with samples from 0.88 to 1.60 GHz. The run was the
mc testbench of signoff/gusring.toml in `signoff run`.

Cause
-----
Twelve operating points of the converter alone at tt with the kit's
mismatch libraries (seeds 1 to 12, VCTRL 0.506 V, iin held at 0.35 V) gave
VREF from 0.471 to 0.574 V about a nominal 0.522 V, and IIN from 12.7 to
27.4 uA. VREF is 5 uA from the MN4 unit through the PMOS mirror MP1/MP2 into
the rppd string. All three run near weak inversion on 1 to 2.5 um2 of gate,
so each contributes several percent of current error, which the string turns
into tens of millivolts. Near the operating point IIN changes by about 1% a
millivolt of input, so the frequency budget of 3% leaves about 4.7 mV of
input-referred error in all, shared with the MN1/MNR offset (about 3 mV on
2.1 and 8.3 um2).

Fix
---
Fixed in the converter's second cut. VREF is a 20 uA copy through a PMOS
mirror with 0.2 V of rppd degeneration, and its sigma is 8.6 mV
(converter and bias bank note, section 7). The macro's mismatch row gives
0.0270 against 0.03 on the extracted core.
