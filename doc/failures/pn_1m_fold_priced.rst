====================================================
pn_1m: folded input priced on the block testbenches
====================================================

What was tried
--------------
Column B of the plan's phase-noise table (architecture, section 14.1)
takes MN1's drain off the bank's input node with a fold at full current,
so that P0a and the CS loads can take the degeneration and length that
their shares need. It was priced on a scratch copy of the converter, not
in the project's netlists, on the converter of the fourth attempt with 30
tail units (failure note on the fourth attempt at pn_1m). MN1's drain went to a PMOS diode MPF, whose mirror
MPG fed an NMOS diode MNF, and MNF's mirror MNG sank IIN from P0a's drain.
Each device carried a source resistor of rppd. The sizes and figures are
given in the following table, from the converter testbench at three
corners and from the bias-noise testbench at tt with the load copy at
35.1 uA (the 1.25 GHz point, VCTRL 0.46 V).

    signoff sim bench/vtoi.toml vtoi --corner tt,ss_lv_cold,ff_lv_hot --out DIR
    signoff sim bench/vtoi.toml biasnoise --corner tt --at vctrl=0.46,0.48,0.5 --out DIR

=====================  =========================  ===========================
Device                 W / L (um), source R       Share at tt (dBc/Hz)
=====================  =========================  ===========================
MPF, fold diode        40 / 2, ng=8; 0.54 kOhm    -87.1
MPG, its mirror        40 / 2, ng=8; 0.54 kOhm    -86.8
MNF, NMOS diode        8 / 2, ng=4; 4.1 kOhm      -94.0 (resistor -93.2)
MNG, sinks IIN         8 / 2, ng=4; 4.1 kOhm      -93.7 (resistor -93.0)
Fold in all                                       -82.0
=====================  =========================  ===========================

The bias path gave -77.0 dBc/Hz with the fold against -78.6 dBc/Hz without
it (29 tail units), at the same P0a, loads and converter. MN1's margin at
VCTRL 0.8 V fell to -53 mV at ss_lv_cold (58 and 64 mV without the fold at
29 and 28 tail units), MNG's own margin was -6 mV there, and the load
copy's bandwidth at 0.40 V fell to 17.2 MHz at ss_lv_cold and 20.5 MHz at
ff_lv_hot, against 30 MHz.

Estimate with column A
----------------------
With P0a degenerated to the plan's -90 dBc/Hz and the fold's -82.0
dBc/Hz put in place of P0a's -84.6 dBc/Hz, the bias testbench's sum moves
from -78.6 to -77.5 dBc/Hz. Loads at l=0.5 um (1.9 dB less flicker each
than l=0.36 um, from the single-device run of architecture, section 14.1)
would take the model's ring term from -80.4 to about -81.7 dBc/Hz. The sum
is about -76.5 dBc/Hz against -76.6 dBc/Hz for column A as built, and
both are estimates by arithmetic from the shares, not a model run.

Power
-----
A fold of this polarity needs two mirror branches, each at IIN: MPF to
MPG and MNF to MNG, beside the P0a branch that MNG sinks. A single folded
branch at full current gives IIN = I_B - I_MN1, whose slope has the wrong
sign. The bank's branch at 1.8 GHz, tt, is 56.3 uA (split testbench,
``signoff sim bench/macro.toml split --corner tt --schematic --at
vctrl=0.57865``, on the cut with 28 tail units), so the fold adds about
113 uA, or 135 uW, to the 498.15 uW of the tune testbench at 1.8 GHz on
the schematic.

Result
------
Not built. The fold's PMOS diode sits in MN1's headroom as P0a did, so it
cannot take the degeneration that would quiet it, and with it the bias
path is louder, MN1 is in triode at ss_lv_cold, the bandwidth misses 30
MHz and power_1g8 misses 500 uW by about 135 uW. Neither pn_1m (-80
dBc/Hz) nor power_1g8 is met, so the testbenches do not show both rows
met together.
