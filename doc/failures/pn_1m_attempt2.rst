=====================================================
pn_1m, second attempt: P0a at four times its area
=====================================================

1. Change
=========

P0a at four times its area at the same W/L (w=7.2 um, l=0.6 um, ng=2), in
a copy of the bank. Nothing else changed.

2. Command
==========

    signoff sim bench/vtoi.toml biasnoise --corner tt --out DIR

3. Figures
==========

P0a's own share fell from -76.0 to -79.6 dBc/Hz, and the bias path as a
whole from -71.6 to -72.0 dBc/Hz. The unfiltered VREF chain gave about
-75 dBc/Hz alone, and the longer P0a cut the load copy's current from 37 to
31 uA at the same VCTRL. The change was not kept.
