==============================================
vtoi: P0a's flicker noise over the FM budget
==============================================

What failed
-----------
The bias-path FM at 1 MHz from 1.25 GHz (tt, high range), counted on a
copy of P0a, was -80.3 dBc/Hz for the planned converter with a stand-in
P0a of w=36 um, l=0.3 um, against the -82 dBc/Hz budget. The converter alone
gave -86.4 dBc/Hz and P0a -81.6 dBc/Hz. The runs were quick noise runs
made outside the project (converter datasheet, sections 4.1 and 4.2).

Cause
-----
P0a's noise at 1 MHz is mostly flicker at l=0.3 um (4.7 of 6.0 pA/rtHz),
and P0a's own relative noise reaches every stage unchanged. A wider P0a at
the same length lowers VSG but not the noise, because its gm over I rises.

Fix
---
Not fixed in the converter. A P0a of w=72 um, l=1 um gives -84.9 dBc/Hz at
a VSG of 0.570 V at 85 uA, ss_lv_cold, which would bring the bias path to
about -82.6 dBc/Hz. The plan asks the core for a bank share of at most
-84 dBc/Hz.
