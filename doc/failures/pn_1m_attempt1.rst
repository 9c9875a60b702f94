==========================================
pn_1m, first attempt: converter second cut
==========================================

1. Change
=========

The converter's second cut (degenerated pair on rppd, VREF chain at 20 uA,
no fold) with the bank's P0a at w=3.6 um, l=0.3 um and the CS loads at
w=3.4 um, l=0.18 um.

2. Command
==========

    signoff sim signoff/gusring.toml model --corner tt --out DIR

3. Figures
==========

The model's estimate at 1 MHz from 1.25 GHz, tt, extracted core, is given
in the following table.

==============================  ===============
Term                            dBc/Hz
==============================  ===============
Bias path, as FM                -72.1
Ring stages, through the ISF    -78.7
Sum                             -71.3
==============================  ===============

The converter's bias-noise testbench gave -71.6 dBc/Hz at the same point.
The unfiltered turn-on reference and P0a at the overdrive that MN1's
headroom allows were the largest shares (failure note on the model's phase
noise, section 2).
