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
