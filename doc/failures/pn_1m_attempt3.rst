==================================================
pn_1m, third attempt: filtered turn-on reference
==================================================

1. Change
=========

MNR's gate takes VREF through RF (4.4 MOhm of rhigh) and CF (0.3 pF of
MIM), a pole below 120 kHz, with a precharge timed from RSTB's rise. No
supply current is added at rest. The change was kept.

2. Commands
===========

    signoff sim signoff/gusring.toml model --corner tt --out DIR
    signoff sim bench/vtoi.toml biasnoise --corner tt --out DIR

3. Figures
==========

The figures at 1 MHz from 1.25 GHz, tt, extracted core, are given in the
following table.

==============================  ==============  ==============
Figure                          Before          After
==============================  ==============  ==============
Model, bias term                -72.1 dBc/Hz    -74.4 dBc/Hz
Model, ring term                -78.7 dBc/Hz    -78.7 dBc/Hz
Model, sum (pn_1m)              -71.3 dBc/Hz    -73.0 dBc/Hz
biasnoise, bias path            -71.6 dBc/Hz    -74.0 dBc/Hz
==============================  ==============  ==============

The VREF chain's devices fell to -99.7 dBc/Hz or less each, and P0a
(-76.7 dBc/Hz in the model's split) became the largest share. The
signoff/gusring.toml run of the continuous integration on 2026-12-25 gave
-73.0 dBc/Hz.
