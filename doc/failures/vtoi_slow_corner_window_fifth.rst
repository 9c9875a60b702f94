=================================================
vtoi: slow-corner window, fifth attempt
=================================================

What changed
------------
The divider gained a kit clock buffer ahead of its flip-flop and now
follows the clock to 1.939 GHz at ss_lv_cold, 2.046 GHz at ss, 1.08 V,
85 C and 1.953 GHz at ss_lv_cold_bcs (its own testbench). The window
between the high range's top at 0.8 V and the divider's limit at VDD is
therefore wide enough, and the tail MNT was raised from 28 units. Every run
below simulates the extracted core.

Runs
----
The sweep gives the clock at VCTRL 0.8 V and startup the clock and the
divider's ratio at VCTRL = VDD, with the following commands. Both are in
the high range unless a range is named.

    signoff sim signoff/gusring.toml sweep --corner ss_lv_cold --at rng=1 --out DIR
    signoff sim bench/crossings.toml sweep --corner ss_lv_cold_bcs --at rng=1 --out DIR
    signoff sim signoff/gusring.toml startup --corner ss_lv_cold --at vctrl=vdd --at rng=1 --out DIR
    signoff sim bench/crossings.toml startup --corner ss_lv_cold_bcs --at vctrl=vdd --at rng=1 --out DIR
    signoff sim bench/crossings.toml startup --corner ss_lv_hot --at vctrl=vdd --at rng=1 --out DIR

The results are given in GHz in the following table, with the divider's
ratio in parentheses.

=====  ==========  ==============  ==============  ==============  ==========
Units  0.8 V,      0.8 V,          VDD,            VDD,            VDD,
       ss_lv_cold  ss_lv_cold_bcs  ss_lv_cold      ss_lv_cold_bcs  ss_lv_hot
=====  ==========  ==============  ==============  ==============  ==========
30     1.816       1.838           1.851 (2)       1.866 (2)       1.846 (2)
31     1.838       1.860           1.873 (2)       1.889 (2)       1.858 (2)
=====  ==========  ==============  ==============  ==============  ==========

Outcome
-------
31 units reach 1.838 GHz at 0.8 V at ss_lv_cold, but the supply power at
1.8 GHz at tt rose to 501.1 uW against the specification's 500 uW, because
the whole tail flows from VDD at every VCTRL (MNR takes what MN1 does not).
30 units give 499.52 uW and 1.816 GHz, 0.9% above 1.8 GHz at ss_lv_cold.
30 units are kept. With CP at 13 um2 they give 1.817 GHz at 0.8 V at
ss_lv_cold, and the ss_lv_hot run at VDD in the table was made with that
CP. The other runs in the table were made with CP at 20 um2.

    signoff sim signoff/gusring.toml tune --corner tt --at ftarget=1.8e9 --at rng=1 --out DIR

Both tune runs were made with CP at 13 um2 (failure note on the VBP
decoupling cut).

Final count
-----------
The bank's N branch (P1 and N0) was then halved, which took the power at
1.8 GHz at tt from 500.71 to 491.48 uW with 30 units (design review,
finding B1), and the tail was raised to 31 units. The buffer's first
inverter at 0.6/0.3 um lost the divider at ss, 1.08 V, 85 C (ratio 3 at
1.854 GHz with 31 units, 2.84 at 1.841 GHz with 30), so it is at
0.5/0.4 um. The runs above with 31 units and the N branch halved gave the
figures in the following table, in GHz with the divider's ratio in
parentheses. The first inverter was at 0.6/0.3 um in these runs except the
one at ss_lv_hot, which had the final 0.5/0.4 um.

==========================  ==========  ==========
Run                         0.8 V       VDD
==========================  ==========  ==========
ss_lv_cold, high range      1.836       1.871 (2)
ss_lv_cold_bcs, high range  1.858       1.886 (2)
ss_lv_hot, high range                   1.857 (2)
==========================  ==========  ==========

The sign-off run of 2026-12-26 gave 1.838 GHz at 0.8 V at ss_lv_cold and
492.57 uW at 1.8 GHz at tt. 31 units are kept. The top is 2.1% above
1.8 GHz at ss_lv_cold, and the clock at VDD there is 3.5% under the
divider's 1.939 GHz.
