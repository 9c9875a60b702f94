==================================================
pn_1m: fourth attempt, the in-topology levers
==================================================

1. What was done
================

The levers of column A of the plan's phase-noise table (architecture,
sections 14.1 to 14.3) were built into the CS loads, the bank and the
converter one at a time, in the order of their shares. Each was run with
the following commands, at tt unless a corner is named.

    signoff sim bench/vtoi.toml biasnoise --corner tt --at vctrl=VCTRL_1G25 --out DIR
    signoff sim signoff/gusring.toml model --corner tt --schematic --at rng=1 --out DIR
    signoff sim bench/vtoi.toml vtoi --corner ss_lv_cold,ff_lv_hot --out DIR
    signoff sim bench/crossings.toml vtoi --corner ff_lv_hot_wcs --out DIR
    signoff sim bench/macro.toml split --corner tt --schematic --at vctrl=VCTRL_1G8 --out DIR
    signoff sim signoff/gusring.toml tune --corner tt --at ftarget=1.8e9 --at rng=1 --schematic --out DIR

VCTRL_1G25 is the model's 1.25 GHz point of the same run, so that every
row is compared at the same ring frequency, and VCTRL_1G8 the tune
bench's 1.8 GHz point. The model and the macro benches ran on the core's
schematic. The model bench stops when the converter's top lies beyond
the ring table's last IIN step (68 uA above the floor), which the rows at
1.5 times IIN did. Their model figures therefore come from a scratch copy
of the project whose table steps were 1.6 times larger, outside the
project's files. That copy gave -72.833 dBc/Hz for the design before this
attempt, against -72.832 dBc/Hz from the project's own bench. The final
row was run on the project's bench.

2. Levers
=========

Each lever's share, headroom, bandwidth, current and area is given in the
lever table of the failure note on the model's phase noise (section 3),
which these runs made.

3. Result
=========

The model gives -76.67 dBc/Hz at tt on the schematic (ring term -80.38,
bias term -79.07), against -72.83 before this attempt and -80 asked. The
plan's column A estimate was -78.4 dBc/Hz. The 1.7 dB between the two
are RF, which stays at -83.7 dBc/Hz because CF could not grow (lever 3),
and the loss of 0.4 dB in row 5. The bias path's split at the cut (tt,
VCTRL 0.4723 V, IIN 22.2 uA above the floor, load copy 36.7 uA) is given
in the following table.

==================  ========
Device              dBc/Hz
==================  ========
P0a                 -84.6
RF                  -83.7
MN2                 -86.2
MN1                 -88.3
MN3                 -90.6
R1                  -95.8
MNT, MNR            -96.6, -96.7
P1, N0              -99.9, -103.3
MN4 and the chain   -99.1 or less
Sum                 -78.7
==================  ========

At the cut the tune testbench gives 498.15 uW at 1.8 GHz on the schematic
(before this attempt 487.9 uW), against 500 uW. The row pn_1m stays
missed, and column B, the remaining step, was priced and does not meet it
either (failure note on the folded input).

4. Headroom found on the way
============================

The plan takes MN1's margin at ss_lv_cold as the binding one. With the
loads at l=0.36 um it is not: at VCTRL 0.8 V, MN1 is in triode at the hot
low-voltage crossings (-94 mV at ff_lv_hot, -83 mV at ss_lv_hot, -49 mV at
ff_lv_hot_wcs), where a load needs more VSG at the top current, and it
keeps only 18 mV at ss_lv_cold_bcs, where RS is short. At those corners
the top is reached at or below 0.82 V, so MN1 leaving saturation flattens
the transfer near the top only. A level shift that follows the PMOS
threshold (architecture, section 14.3) was not built.
