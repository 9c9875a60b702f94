=================================================
vtoi: slow-corner window, third attempt
=================================================

What failed
-----------
Once the macro benches simulated the extracted core, the high range reached
only 1.667 GHz at VCTRL 0.8 V at ss_lv_cold, because the drawn ring runs
about 7% slower than its schematic at the same IIN.

    signoff sim signoff/gusring.toml sweep --corner tt,ss_lv_cold --at rng=1 --out DIR

With the tail raised from 22 to 24 units, the same sweep gave 1.7325 GHz at
0.8 V, and startup at VCTRL = VDD gave 1.7828 GHz with the divider still
dividing by two.

    signoff sim signoff/gusring.toml startup --corner ss_lv_cold --at rng=1 --at vctrl=vdd --out DIR

Cause
-----
The ratio of the frequency at VDD to the one at 0.8 V is 1.029 at this
corner, while the divider follows the clock only up to about 1.85 GHz
(failure note on the slow-corner window). Every tail count therefore leaves
the high range at most about 1.80 GHz at 0.8 V with no margin at VDD.

The ratio comes from the tail MNT and not from MNR. At VCTRL 0.8 V the
tail node sits at 0.23 V, just above MNT's VDSAT of 0.19 V, and rises to
0.44 V at VDD. Over that range a mirror unit of the kit's lv NMOS gains
about 6% of its current, at l=2 um and at l=4 um alike (a DC run of one
unit against its diode, 2.31 to 2.45 uA from 0.25 to 0.45 V). MNR carries
0.1 nA at VDD, so the pair itself has switched.

Two changes were run as DC copies of the converter at ss_lv_cold, with the
ratio of IIN at 0.8 V to IIN at VDD as the figure (0.949 as built):

=============================================  =========
Change                                         IIN ratio
=============================================  =========
Mirror units w=1 um, l=4 um, ratios kept       0.955
MN1 twice as wide, tail 30 mV higher           0.955
=============================================  =========

Neither reaches the 0.975 or so that 1.8 GHz at 0.8 V with 1% margin to
the divider would need, and a cascode on the tail has no headroom while
the tail sits at 0.23 V.

Fix
---
Not fixed. The tail is trimmed so that the clock at VDD keeps about 1% of
margin to the divider, and hi_covers_top stays on the pending list with
its best figure. A faster divider, or a top bound that does not ride on the
tail's drain voltage, is the next step.

Fourth attempt
--------------
The divider routed by the stock flow follows the clock to 1.9 GHz at
ss_lv_cold, above the hand netlist's 1.85 GHz, so the tail was raised to 24
units. The high range then reached 1.828 GHz at 0.8 V at ss_lv_cold and
divided by two at VDD there (1.880 GHz), but at ss, 1.08 V and 85 C the
clock at VDD rose to 1.971 GHz and the divider gave a ratio of 4.

    signoff sim signoff/gusring.toml sweep --corner ss_lv_cold --at rng=1 --out DIR
    signoff sim signoff/gusring.toml startup --corner ss_lv_cold --at temp=85 --at rng=1 --at vctrl=vdd --out DIR

With 22 units the same hot run gives 1.910 GHz and divides by two, and 23
units would give only about 1.79 GHz at 0.8 V at ss_lv_cold. The tail stays
at 22 units, because a divider that miscounts inside the supply and
temperature ranges is worse than a high range 2% short at one corner.
