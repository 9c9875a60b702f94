=============================================
vtoi - source-degenerated V-to-I converter
=============================================

1. Design
=========

vtoi sinks IIN from the gate-drain node of the bank's P0a diode. IIN is a
floor current mirrored from IREF plus the output of a degenerated NMOS pair.
MN1 takes VCTRL and MNR takes VREF, which is 5 uA from an IREF mirror through
a string of rppd segments. Both sit on equal rppd resistors above a 10 uA
tail, so the threshold of MN1 is cancelled by MNR and the two band ends are
set by rppd and by current ratios (gusring architecture, section 4). The tail
is the top bound. MNR is four times MN1, which moves the balance point up by
about 1.4 nVt. That offset rises with temperature and offsets the lower rppd
of the ff, 85 C corner, so V_on stays above 0.31 V there while V_top stays
below 0.78 V at ss, -40 C.

MN1 does not sink IIN directly. Its current is folded through a wide PMOS
diode (MPA), copied by MPB into MND and mirrored 13 times by MNO into IIN. A
cascode gated from IREF holds the tail units' drain once the pair has
switched, so the top current does not creep as the tail node follows VCTRL
up to VDD.

The pins are listed in the following table.

=======  =========  ===============================================
Pin      Direction  Description
=======  =========  ===============================================
vctrl    input      control voltage, gate load only
iref     input      10 uA sunk into the MN2 diode
iin      output     IIN sunk from the P0a diode of the bank
vdd      supply     1.08 to 1.32 V
vss      ground
=======  =========  ===============================================

2. Trim counts
==============

The first cut's currents will be retrimmed once the ring's frequency per unit
current is known. Each figure is set by a count of units, as given in the
following table.

===================  ======================================  =======  ============
Figure               Set by                                  Count    Step
===================  ======================================  =======  ============
Floor                MN3 fingers against 2 in MN2            9        5 uA
Top above floor      tail fingers (MNT) x MNO fingers        2 x 13   9.6 uA a MNO finger
Turn-on and top      RREF segments, w=0.5 um, l=10 um        19       26 mV (tt)
Slope                length of R1 and RR, w=0.5 um           14 um    none
===================  ======================================  =======  ============

With 18 segments V_on at ff_lv_hot was 0.306 V, so a 19th segment was added.

3. Results
==========

Each corner was run on its own with the following command, where CORNER is
tt, ss_lv_cold, ss_hv_cold or ff_lv_hot.

    signoff sim bench/vtoi.toml vtoi --corner CORNER

The testbench sweeps VCTRL from 0 to VDD in 5 mV steps with 10 uA into iref
from a bench source. IIN is drawn from the bank netlist in the high range
(RNG at VDD, VBP tied to its input). V_on and V_top are the VCTRL
values where IIN has risen 5% and 95% of the way from the floor (VCTRL = 0) to
the top (VCTRL = VDD). The supply current counts the converter's own VDD
branches and the 10 uA of IREF. The saturation margins are VDS less the
model's VDSAT at VCTRL = 0.8 V, for the output sink MNO and for MN1. The
results are given in the following table.

======================  ========  ==========  ==========  =========  =============
Figure                  tt        ss_lv_cold  ss_hv_cold  ff_lv_hot  Target
======================  ========  ==========  ==========  =========  =============
v_on_v (V)              0.379     0.428       0.438       0.325      0.37 tt, 0.31 min ff
v_top_v (V)             0.747     0.748       0.764       0.728      0.74 tt, 0.78 max ss
iin_floor_ua            45.8      44.8        46.0        45.8       45
iin_top_ua              171.0     159.6       169.8       172.1      165
iin_0v30_ua             46.6      44.9        46.1        49.6
iin_0v80_ua             168.8     157.9       166.9       170.5
gm_max_ua_v             390       399         426         365
idd_0v80_ua             36.5      35.6        36.0        36.8       25
sat_margin_v (MNO)      0.279     0.172       0.403       0.172      0.05 min
input_margin_v (MN1)    0.222     0.125       0.360       0.099      0.05 min
======================  ========  ==========  ==========  =========  =============

Every run took under 2 s of CPU time.

4. Standing-current variant
===========================

The other circuit named in the architecture subtracts a standing current I0
from the drain current of MN1, so IIN starts where MN1 carries I0 and V_on is
VGS(I0) + I0 R1. It was simulated once with the same floor, fold and output,
I0 = 5 uA and R1 = 23 kOhm, in a deck kept outside the project, taking V_on as
the VCTRL where IIN has risen 6 uA (5% of the 120 uA span). The results are
given in the following table.

=================  =======  ==========  =========
Figure             tt       ss_lv_cold  ff_lv_hot
=================  =======  ==========  =========
V_on (V)           0.393    0.500       0.282
=================  =======  ==========  =========

The threshold of MN1 still sets V_on, which spreads by 0.22 V and falls below
0.31 V at ff_lv_hot. The pair spreads by 0.11 V over the same corners.

5. Open points
==============

The converter's own supply current is 36 uA against about 25 uA in the power
budget (gusring architecture, section 5). The fold doubles the pair current,
and the turn-on reference takes 7.5 uA. The fold is needed because MN1 cannot
sink from the P0a diode at ss, 1.08 V, -40 C (see the design-failure note on
input headroom). If the bank lowered VSG of P0a so that its drain sat at
0.46 V or more there, MN1 could sink IIN directly and save about 10 uA.

The top current at ss_lv_cold is 4% under the others because the tail units
work near their knee behind the cascode.

The peak slope is 1.2 to 1.4 times the mean slope between V_on and V_top.

Not run: noise, mismatch, the crossings of the architecture's section 8, and
the bank in the low range. The output mirror gain of 13 and the 10 uA pair
raise the bias-path noise above that of a converter sinking IIN through MN1.
The gate capacitor on VREF (about 5 pF) was not checked against the kit's
MOS capacitance at ss, -40 C.
