==================================================
Drawn core: VBN shorted to VSS by a via landing
==================================================

What failed
-----------
The first drawn core that passed DRC failed LVS. signoff's lvs check found
no net for VBN or VBL in the layout, and every MNS gate on port vss. The
check was run against the core's netlists with their estimated wire loads
removed.

Cause
-----
A via on a gate contact needs more Metal1 than the pad to meet the
0.09 um2 area rule. The script ran that Metal1 along the wire, away from
the active, by 0.45 um. Under the MNS and N0 rows the wire ends on the VBN
track, 0.395 um above the VSS rail, so the landing reached the rail. DRC
cannot see a short between shapes on one layer.

Fix
---
A landing now runs across the pad wherever the neighbouring strips leave
room (0.465 um from the pad centre), and the script stops with an error
where a landing along the wire would reach a rail.
