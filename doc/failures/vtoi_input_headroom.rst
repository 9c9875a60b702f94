=========================================
vtoi: MN1 in triode on the P0a diode
=========================================

What failed
-----------
With MN1 sinking IIN straight from the stand-in P0a diode, MN1 was in triode
at VCTRL 0.8 V, ss_lv_cold. The P0a drain sat at 0.371 V at 165 uA. VDS less
VDSAT of MN1 at 120 uA was -0.02 V at l=0.5 um and -0.04 to -0.16 V for
longer or wider devices. The run was a DC operating point of MN1 alone at that
drain voltage, made outside the project.

Cause
-----
The margin is about VD - VG + VT. With VG = 0.8 V and VD = 0.37 V it needs a
threshold near 0.48 V, and the kit's sg13_lv_nmos gives 0.3 to 0.4 V at
-40 C, including body effect. Longer devices have a lower threshold here.

Fix
---
MN1 works into a wide PMOS diode (MPA), whose drain sits near VDD - 0.5 V,
and its current reaches IIN through MPB, MND and the output sink MNO.
MN1 now has 0.125 V of margin at ss_lv_cold, and MNO 0.172 V on the bank
netlist, whose P0a drain sits near 0.40 V there. The fold costs
about 10 uA of supply current.
