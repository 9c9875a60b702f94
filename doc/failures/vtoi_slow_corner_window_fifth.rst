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
30     1.816       1.838           1.851 (2)       1.866 (2)       not run
31     1.838       1.860           1.873 (2)       1.889 (2)       1.858 (2)
=====  ==========  ==============  ==============  ==============  ==========

Outcome
-------
30 units reach 1.8 GHz at 0.8 V at both slow corners but only 1.816 GHz at
ss_lv_cold, inside 1% of the specification's bound. 31 units are kept.
