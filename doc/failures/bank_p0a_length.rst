=========================================
bank: P0a longer than the stage loads
=========================================

What failed
-----------
A P0a of 1 um2 or more at the stage loads' l=0.18 um would carry about four
times the first cut's IIN. At l=0.5 um (w=4.8 um) the CS load current per
unit of P0a current, relative to the first cut's, was 1.01 at tt, 0.87 at
ss_lv_cold and 1.13 at ff_lv_hot, a spread of 30% between the slow and the
fast corner. This was measured by a DC run of P0a and one CS load at
mid-rail at each corner, outside the project's testbenches.

Cause
-----
The threshold falls with length in this kit, by more at the slow corner,
so a long diode gives a short load less overdrive there.

Fix
---
P0a is l=0.3 um, w=3.6 um (1.08 um2), the shortest that gives about 1 um2
at the current the ring needs. The spread is 0.91 at tt, 0.81 at ss_lv_cold
and 0.98 at ff_lv_hot. The converter's range of IIN (floor 10.6 uA, top
63 to 67 uA) absorbs it, and the ring testbench's tables are taken with the
real bank.
