==============================================
vtoi: wider input device and longer mirrors
==============================================

What failed
-----------
MN1 was widened from 8 to 12 um (l=0.5 um, ng=3) to lower its own share
of the bias-path FM, with RREF 4% longer to hold the turn-on. The model
gave -76.48 dBc/Hz at tt against -76.73 dBc/Hz before, and MN1's margin
at VCTRL 0.8 V, ss_lv_cold fell from 68 to 56 mV (16 um gave 48 mV). The
mirror units at l=4 um, a second step of the IREF diode's lever, brought
MN2's share from -86.3 to -87.2 dBc/Hz but left IIN settling in 58.6 ns at
ss_lv_cold and VREFF 3.3 mV below VREF at 280 to 300 ns.

    signoff sim signoff/gusring.toml model --corner tt --schematic --at rng=1 --out DIR
    signoff sim bench/vtoi.toml biasnoise --corner tt --at vctrl=VCTRL_1G25 --out DIR
    signoff sim bench/vtoi.toml vtoi --corner ss_lv_cold,ff_lv_hot --out DIR
    signoff sim bench/vtoi.toml vtoi_start --corner tt,ss_lv_cold,ss_hv_cold,ff_lv_hot --out DIR

VCTRL_1G25 is the model's 1.25 GHz point of each run. The model was run
on a copy of the project whose ring table reaches further in IIN
(failure note on the fourth attempt at pn_1m, section 1).

Cause
-----
A wider MN1 raises the pair's slope, so every share that enters as a
voltage (RF, MN2 through the tail, VREF) is copied into IIN with more
gain, which outweighs MN1's own gain of 0.8 dB. Its VGS falls as well,
and MN1's source rises with it, so the saturation margin shrinks. Longer
mirror units add gate area on the IREF node, which then settles more
slowly after power-up, and the turn-on chain follows it after the
precharge has released.

Fix
---
MN1 stays 8 um wide. The mirror units are l=3 um (MN2's share -86.3
dBc/Hz, IIN settled in 37 ns at ss_lv_cold).
