=========================================
vtoi: gate leakage on the filtered nodes
=========================================

What failed
-----------
A first candidate filtered the gate of the IREF mirrors with 20 MOhm and
2 pF. In a quick DC run of it at tt, made outside the project, the filtered
gate sat 1.3 mV below the IREF node, about 3% of the mirrored currents, and
the leakage behind it grows about eight times at ff_lv_hot.

Cause
-----
Thin-oxide NMOS gates leak 0.13 nA per 100 um2 at 0.38 V at tt and 0.95 nA
at ff_lv_hot (quick DC run), and the leakage of the mirror gates and the
MOS filter capacitor flows through the filter resistor.

Fix
---
The filter resistors are 2 MOhm and the capacitors 1.5 to 3 pF, which keeps
the offsets at about 6 mV of VREF and 2.5% of the floor at ff_lv_hot
(converter datasheet, section 4.3). The tail's gate is left unfiltered,
because its 340 um2 would hold the resistor near 0.5 MOhm and call for
about 19 pF.
