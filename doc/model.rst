=====================================
gusring model - frequency and L(f)
=====================================

1. Design
=========

The behavioural model computes the frequency of the ring from per-position
delays, so that

    f(Vctrl, RNG) = 1 / sum over k = 1..5 of (tpLH_k + tpHL_k)

which is the specification's f = 1/(2(3 td_CS + 2 td_CSI)) with each
position kept apart. tpLH_k is read against the current that charges
node k (the CS load current at positions 1, 3 and 5, the inverter's PMOS
source current at 2 and 4), and tpHL_k against the current that discharges
it (the CS load current, or the inverter's NMOS source current). IIN comes
from the converter's transfer at Vctrl, and each stage current is IIN times
the bank's ratio at that IIN. Kvco is df/dVctrl, taken by a central
difference of 2 mV. Tables are interpolated by monotone cubics, the delays
in log-log, and a query outside a table is refused.

The code is in gusring/model.py (equations) and gusring/tables.py (tables).
gusring/modelbench.py holds the two command benches.

2. Tables
=========

Each bench makes its own tables at its corner, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, with no cache. The decks are listed in the following
table.

==================  ==========================================================
Deck                Table
==================  ==========================================================
model_vtoi.sp       IIN against Vctrl, 0.2 to 0.9 V in 5 mV steps, with the
                    converter sinking from the schematic bank and the ring's
                    gates as stage copies, in both ranges
model_ring.sp       tpLH, tpHL and edge times of each position, and the stage
                    currents, at ten IIN steps from the floor to 78 uA, in
                    both ranges
model_stage.sp      noise current of each stage type at its switching bias
model_bias.sp       relative frequency noise of the stage currents
==================  ==========================================================

The delays are taken from the macro's own core, extracted where the
configuration gives its layout, with node 2 carrying the buffer's input
and node 4 its dummy and each of them the top level's 2 fF of wire. The
ring is started at each IIN step by a 50 ps current pulse, and the last
edge pair that goes once round the ring gives the ten delays. The stage
currents come from stage copies at mid-rail on a schematic bank that
carries the same sinks, because VBN is inside the core.

Each node is timed where it crosses the middle of its own swing, not
mid-rail. Near the floor at ff_lv_hot node 5 swings only from 0 to about
0.7 V, and CS1 trips below mid-rail, so node 1 falls through mid-rail
about 30 ps before node 5 rises through it. Timed at mid-rail, that edge
was paired with node 1's next fall, one period later, and the two lowest
IIN steps of the low range added up to twice the ring's period. The ten
delays of every step must therefore add up to the ring's own period
within 1%, or the table is refused.

An open chain of schematic stages, clocked from a source, was tried first
and given up. Node 5 of this ring is high for only 10% to 40% of the
period, and a clocked chain lost that pulse unless its duty was already
the ring's own. The schematic stages with the extracted wire capacitance
also ran 12% slower than the macro, against 0.5% for the extracted core.

3. Agreement with the transistors
=================================

model_fit runs the macro in one transient per range, with Vctrl stepped
from 0.3 to 0.8 V in nine plateaus of 40 ns, and measures CKOUT over the
second half of each plateau. err_pct is the largest value of
``|f_model - f_macro| / f_macro``. The following table gives the figures from
``signoff sim signoff/gusring.toml model_fit --corner tt,ss_lv_cold,ff_lv_hot -j 2``,
model against the macro with the extracted core, in the sign-off run of
2026-12-26 (``signoff run signoff/gusring.toml``). The specification's
limit is 3%.

==========  ==========  ===========  =======  ============
Corner      Worst, low  Worst, high  err_pct  CPU per run
==========  ==========  ===========  =======  ============
tt          -0.74%      0.84%        0.84     about 240 s
ss_lv_cold  -0.29%      0.39%        0.39     about 240 s
ff_lv_hot   -1.01%      1.08%        1.08     about 240 s
==========  ==========  ===========  =======  ============

With the filter and before the present bias path, the figures were 1.08%,
0.54% and 1.38%. The model is fast by up to 1% in the middle of each range, where the
converter's gain is steepest. Its converter table comes from a DC run,
while the macro's plateaus follow each other faster than the turn-on
filter's node relaxes after MNR's gate capacitance has coupled the tail's
step into it (converter and bias bank note, section 5). Before the filter
the errors were -0.48% and 0.49% at tt, -0.53% and -0.44% at ss_lv_cold,
and -0.65% and 0.62% at ff_lv_hot.

Before the filter, the worst point at ff_lv_hot was the low range at Vctrl 0.3 V, 0.4040 GHz
from the model against 0.4066 GHz from the macro. There the macro's IIN
is 13.29 uA (10.52 uA of floor through MN3 and 2.77 uA through MN1), with
VBP at 0.689 V and VBN at 0.262 V. The model's converter gives 13.30 uA,
and its ring table gives 0.689 V and 0.257 V at that IIN, so the bank is
followed closely even with P0a inside its VDSAT on the floor (converter
and bias bank note, section 4).

At tt the model finds 1.25 GHz at Vctrl 0.4677 V in the high range,
against 0.4699 V from the tune bench on the extracted core, in the sign-off
run of 2026-12-26. Kvco there is 5.68 GHz/V.

4. Phase-noise estimate
=======================

ngspice has no periodic noise analysis, so every L(f) of the model is an
estimate from .noise at fixed bias, and says so in its output. It is the
sum of two terms, printed apart.

The bias term treats the noise of the stage currents as FM. The converter
and the schematic bank set VBP and VBN, and .noise is taken on a CS load
copy, a PMOS source copy and an NMOS source copy, weighted by the ring's
partial sensitivities alpha = d ln f / d ln I from the model's own tables.
The copies' own devices and the bench resistors are taken out. With S_y
the relative frequency noise density, L(fm) = (f0/fm)^2 S_y / 2.

The ring term takes each stage type's noise current at its switching bias
(output held at mid-rail, input at the trip point, ideal VBP and VBN), and
passes it through an assumed triangular ISF at each node. Each edge holds
a triangle whose base is the edge's full-swing time in radians, VDD over
the slope at mid-rail, and whose peak is that same number, positive for a
rising edge. The node charge q_max is C VDD, where C is the charging
current over the rising slope. Noise near DC enters through the ISF's
mean and white noise through its mean square, after Hajimiri and Lee, "A
General Theory of Phase Noise in Electrical Oscillators".

The following table gives the estimate at 1 MHz from 1.25 GHz, tt, high
range, from the model bench of the sign-off run of 2026-12-26 (tables from
the extracted core). The bench builds only the ranges it is asked for. The specification's limit is -80 dBc/Hz,
with a stretch row at -85.

=================  ==============
Term               Estimate
=================  ==============
Bias path (FM)     -78.9 dBc/Hz
Ring (ISF)         -80.5 dBc/Hz
Sum                -76.6 dBc/Hz
=================  ==============

The row is missed after four recorded attempts, the last of which took
the levers that the topology allows (CS loads at l=0.36 um, P0a at 14 um2,
the IREF mirror at l=3 um), and stands on signoff/pending with the failure
note on the model's phase noise and its lever table.

5. Commands
===========

``make model RANGE=hi VCTRL=0.55 OFFSET=1e6`` runs the model bench at tt and
prints, besides the 1.25 GHz figures, the frequency, Kvco and the L(f)
estimate at the offset with its two terms. It writes build/model_hi_pn.png,
the estimate from 10 kHz to 100 MHz. The make target exits non-zero while
pn_1m is missed. The following table gives its figures.

=====================  ==============
Figure                 Model, tt
=====================  ==============
Frequency              1.7040 GHz
Kvco                   5.108 GHz/V
L(1 MHz), ring term    -80.4 dBc/Hz
L(1 MHz), bias term    -79.6 dBc/Hz
L(1 MHz), sum          -77.0 dBc/Hz
=====================  ==============

doc/lf_tt.png is build/model_hi_pn.png from that command, the model's
estimate in the high range at Vctrl 0.55 V.

6. Planted fault
================

The planted fault tests/faults/top_node2_wire.patch types node 2's top-level
wire as 20 fF. The macro's ring slows while the model's tables keep the
intended 2 fF. With the fault, model_fit at ss_lv_cold gives err_pct 28.6%
(the model 24% to 29% fast at every point) against 0.53% clean, from the
fault's own run under ``signoff run signoff/gusring.toml --only faults -j 2``.
That run was stopped before its other corners and its clean reference of
every spec row had finished, so the faults check has not yet reported.
