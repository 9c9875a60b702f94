=========================================
vtoi: high range short at ss_lv_cold
=========================================

What failed
-----------
The macro sweep gave 1.7951 GHz at VCTRL 0.8 V at ss_lv_cold in the high
range, against 1.8 GHz, while the same trim gave 1.8426 GHz at VCTRL = VDD,
close to the 1.85 GHz that the divider follows at that corner.

    signoff sim signoff/gusring.toml sweep --corner ss_lv_cold --at rng=1 --out DIR
    signoff sim signoff/gusring.toml startup --corner ss_lv_cold --at vctrl=vdd --at rng=1 --out DIR

Cause
-----
The window between the two is about 3 uA of IIN (1.8 GHz near 60 uA, the
divider's limit near 63.5 uA), and IIN still rose by 3.4 uA from 0.8 V to
VDD. Near the top MNR leaves the tail in weak inversion, so the tail node
rises by about n Vt ln 10 for each decade of MNR's current and the top is
approached slowly.

Fix
---
R1 is shorter (l=3.5 um, slope up from 150 to about 175 uA/V) and VREF is
10 mV lower, which brings IIN at 0.8 V 0.2 uA closer to the top. A floor
widened to 10.6 uA then reached 1.8 GHz but put the top at VDD at
1.8638 GHz, where the divider divided by 2.28 instead of 2:

    signoff sim signoff/gusring.toml startup --corner ss_lv_cold,tt --at vctrl=vdd --at rng=1 --out DIR

The floor is back at 10 uA, which keeps the divider working at VDD and
leaves the high range a few MHz short of 1.8 GHz at 0.8 V at this corner on
the schematic. The extracted core, about 7% slower, will need its own tail
count. A sharper top, a tail cascode or a clamp that takes MNR's last
current, is the next step and is not built.
