=======================================
vtoi: slow bias settling at power-up
=======================================

What failed
-----------
In the whole macro, with VDD ramped from 0 in 2 ns and the 10 uA reference
ramped with it, the IREF node was at 0.34 V after 40 ns at tt and VREF at
0.02 V, so IIN was wrong for hundreds of ns. The converter's own start-up
testbench at tt, VCTRL 0.55 V, showed IREF at 0.49 V and VREF at 0.08 V
after 100 ns.

    signoff sim bench/vtoi.toml vtoi_start --corner tt

Cause
-----
About 1.8 pF of gate sat on the IREF node (l=8 um mirror units and the
cascode MNC) and was charged by 10 uA alone. VREF carried about 5 pF (the
filter gate capacitor and MNR) behind the 100 kOhm string. The fold's wide
PMOS pair and the l=2 um output mirror added further slow nodes, charged by
the pair current.

Fix
---
The mirror units are now w=0.5 um, l=2 um, MN1 is 2 um2 and MNR 8 um2, MNC
is l=0.5 um, the VREF capacitor is gone, MN4 runs one unit at 5 uA into a
1:1 PMOS mirror, the fold PMOS are l=0.5 um and the output units l=1 um. A
start-up kick charges IREF from a follower whose gate is coupled up by the
supply ramp and released by a mirror unit once IREF is up. IIN now settles
to 2% within 8 to 41 ns of the end of the ramp over the four corners and
VCTRL 0.3, 0.55 and 0.8 V, against a 15 ns target that is still missed at
nine of twelve points (see the converter datasheet, section 3.2).
