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
