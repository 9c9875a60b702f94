==================================================
Model phase noise at 1 MHz misses -80 dBc/Hz
==================================================

1. Failure
==========

The specification's pn_1m row asks for at most -80 dBc/Hz at 1 MHz from
1.25 GHz at the typical corner, estimated by the model. The model gives
-71.3 dBc/Hz on the extracted core, from
``signoff sim signoff/gusring.toml model --corner tt``. This is the first
recorded attempt.

The two terms are given in the following table.

==============================  ===============  ================
Term                            Estimate         Budget
==============================  ===============  ================
Bias path, as FM                -72.1 dBc/Hz     -82 dBc/Hz
Ring stages, through the ISF    -78.7 dBc/Hz     -88 dBc/Hz
Sum                             -71.3 dBc/Hz     -80 dBc/Hz
==============================  ===============  ================

2. Cause
========

The bias path dominates. Its estimate agrees with the converter's own
bias-noise testbench (-71.6 dBc/Hz with the first cut's split of alpha).
The model's sensitivities at 1.25 GHz are 0.56 for the CS loads, 0.04 for
the inverter stages' PMOS sources and 0.15 for their NMOS sources. The
turn-on reference runs unfiltered at 20 uA, and P0a runs at the overdrive
that MN1's headroom allows, so both add their noise to every stage
current. The ring term is 9 dB above its budget as well. It rests on a
triangular ISF and a node capacitance taken from the charging current and
the rising slope, so it is the less certain of the two.

3. Fix needed
=============

The bias path must come down by about 10 dB. The converter and bias bank
note (section 8) lists the means: a filtered turn-on reference with a fast
precharge, and a P0a and converter branch at a larger current, both of
which cost supply current against the power row. The ring term must come
down by about 2 dB more once the bias path is fixed, which needs more
charge per edge (larger swing or node capacitance at the same current).

4. Second attempt
=================

P0a was given four times its area at the same W/L (7.2/0.6 um, ng=2) in a
copy of the bank, and the converter's bias-noise testbench was run at tt:

    signoff sim bench/vtoi.toml biasnoise --corner tt --out DIR

P0a's own share fell from -76.0 to -79.6 dBc/Hz, but the bias path as a
whole moved only from -71.6 to -72.0 dBc/Hz, because the VREF chain gives
about -75 dBc/Hz on its own, and the longer P0a cut the load copy's current
from 37 to 31 uA at the same VCTRL. The change was not kept. Together with
the ring term of -78.7 dBc/Hz, which misses -80 on its own, this shows that
the row needs a quieter turn-on reference and a ring with more charge per
edge at once. Each costs supply current against the power row, which has
7.5 uW of margin.

5. Third attempt
================

The turn-on reference was filtered at MNR's gate, 4.4 MOhm of rhigh and
0.3 pF of MIM, with a timed precharge at power-up (V-to-I note, sections 1,
6 and 8). It costs no supply current. The model and the converter's
bias-noise testbench were run at tt:

    signoff sim signoff/gusring.toml model --corner tt --out DIR
    signoff sim bench/vtoi.toml biasnoise --corner tt --out DIR

The model's bias term moved from -72.1 to -74.4 dBc/Hz and the sum from
-71.3 to -73.0 dBc/Hz. The VREF chain's devices fell to -99.7 dBc/Hz or
less each, so P0a (-76.7 dBc/Hz in the model's split) is now the bias
term's largest share. The change was kept. The CI run's figure is in the
README's results table.

6. What is left
===============

The split of the model's estimate at tt after the third attempt is given
in the following table, from a one-point .noise at 1 MHz of the model's
bias testbench and the model's ring term taken position by position.

===========================================  ==============
Share                                        dBc/Hz
===========================================  ==============
P0a, mostly flicker                          -76.7
Rest of the converter and bank               -78.3
Ring, CS stages, flicker through ISF mean    -79.5 (sum of three)
Ring, CS stages, white                       -87.0 (about)
Ring, inverter stages                        -95 (about)
Sum                                          -73.0
===========================================  ==============

With a noiseless converter and bank except P0a, the sum would be about
-74.6 dBc/Hz. P0a at four times its area, which the drawn bank does not
hold, would take its share to about -80 dBc/Hz and the sum to about
-74.2 dBc/Hz. The ring's term rests on the CS loads' flicker, whose ISF mean
is large because their rising edge (260 to 330 ps) is much slower than
their falling edge (34 to 83 ps). It falls only with more charge per edge
or more gate area on the loads, and either raises the current at 1.8 GHz,
where the power row has 5.3 uW of margin after the filter. Phase noise falls as 1/P when the ring and its bias are
scaled together at the same design, so the 7 dB still missing would take
about five times their power. The row is therefore out of reach within the power row
of the specification, and stays pending with its best figure.
