==================================================
vtoi: MN1 in triode at the provisional P0a bound
==================================================

What failed
-----------
With MN1 sinking IIN straight from P0a, the provisional bound of 0.68 V on
P0a's VSG at the top current (ss_lv_cold) leaves MN1 of the planned pair
(w=8 um, l=1 um) at about -0.05 V of saturation margin at VCTRL 0.8 V,
against the 50 mV that the gusring architecture, section 7, asks. The runs
were quick DC runs of MN1 alone and of the planned netlist, made outside
the project (converter datasheet, sections 3.1 and 3.3).

Cause
-----
The bound assumed an NMOS threshold near 0.45 V at ss, -40 C. The kit gives
that only at l=0.13 um. At l=1 um it is 0.31 to 0.33 V, and the pair needs
MN1's threshold low, because MN1 conducts only once VCTRL exceeds the tail
node by it. At ff_lv_hot MN1's threshold falls with P0a's, so that corner
is as tight.

Fix
---
The plan asks the core for VSG of P0a at most 0.58 V at 84 uA at
ss_lv_cold and at most 0.42 V at 76 uA at ff_lv_hot, where MN1 keeps 69 and
61 mV with a stand-in P0a of w=36 um, l=0.3 um. Not fixed in a netlist yet.
