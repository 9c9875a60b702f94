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

The bias must settle soon after power-up, so gate areas are kept small. The
IREF mirror uses units of w=0.5 um, l=2 um, MN1 and MN2 have 2 um2 of gate
(MNR 8 um2, MN3 9 um2), and VREF has no filter capacitor. The IREF node still
carries the reference's own capacitance, which 10 uA charges too slowly. A
start-up kick handles this. The supply ramp couples node KICK high through
a 60 fF MIM capacitor, the NMOS follower MK charges IREF until it is near
KICK less VT, and one mirror unit (MS) on IREF discharges KICK once IREF is
up. The kick draws no current after start-up, and a slow supply ramp does
not need it because IREF then follows its own ramp.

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
VREF is 5 uA from one MN4 unit through the 1:1 PMOS mirror MP1/MP2.

3. Results
==========

3.1 DC transfer
---------------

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
v_on_v (V)              0.380     0.428       0.446       0.321      0.37 tt, 0.31 min ff
v_top_v (V)             0.753     0.752       0.769       0.731      0.74 tt, 0.78 max ss
iin_floor_ua            45.9      44.3        46.0        46.0       45
iin_top_ua              167.5     152.8       166.2       168.9      165
iin_0v30_ua             46.6      44.3        46.0        50.0
iin_0v80_ua             164.6     150.9       162.8       166.9
gm_max_ua_v             381       382         422         356
idd_0v80_ua             38.2      37.0        37.8        38.6       25
sat_margin_v (MNO)      0.281     0.174       0.401       0.177      0.05 min
input_margin_v (MN1)    0.251     0.159       0.394       0.124      0.05 min
======================  ========  ==========  ==========  =========  =============

3.2 Start-up
------------

The start-up testbench ramps VDD from 0 in 2 ns through 0.5 Ohm with 10 pF,
ramps the 10 uA reference with it (20 MOhm and 0.2 pF beside the source) and
brings VCTRL up through 1 kOhm and 1 pF, as the macro testbenches do. IIN is
drawn from the bank in the high range. The final current is the mean over
90 to 100 ns, and settle_ns is the time after the end of the ramp at which
IIN last leaves a 2% band around it. All twelve runs were made with the
following command.

    signoff sim bench/vtoi.toml vtoi_start --corner tt,ss_lv_cold,ss_hv_cold,ff_lv_hot --at vctrl=0.3,0.55,0.8 -j 2

The results are given in the following table, as settle_ns with
iin_final_ua in parentheses. The target is 15 ns at every point.

=========  ============  ============  ============  ============
VCTRL      tt            ss_lv_cold    ss_hv_cold    ff_lv_hot
=========  ============  ============  ============  ============
0.30 V     29.2 (47.0)   21.9 (44.5)   20.8 (46.3)   40.7 (50.1)
0.55 V     18.1 (102.6)  39.7 (85.9)   22.1 (84.7)   16.8 (117.5)
0.80 V     12.6 (165.1)  29.5 (151.1)  8.1 (163.3)   13.5 (167.2)
=========  ============  ============  ============  ============

The first cut had not settled at 100 ns (IREF at 0.49 V and VREF at 0.08 V
at tt, VCTRL 0.55 V). At VCTRL 0.3 V the current still falls by 0.2% to 0.6%
between 60 ns and the end of the run. The output unit MND then carries well
under 1 uA, so the fold's gate node settles slowly. Every run took under
3 s of CPU time.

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

Start-up misses 15 ns at nine of the twelve points. The remaining terms are
the VREF node (about 60 fF of MNR gate behind the 100 kOhm string, a time
constant near 6 ns, from zero), the tail of the IREF node after the kick
(0.2 pF of reference capacitance against the gm of MN2), and the fold's gate
node at low MN1 current. Lowering the string to 50 kOhm with 10 uA made tt,
VCTRL 0.55 V slower (23 ns) because PGATE then carries twice the gate, and it
raised the supply current to 43 uA. Followers from KICK into VREF and into
the fold's gate node overshot and were removed.

The converter's own supply current is 38 uA, 2 uA above the first cut,
because MN4 now runs one unit at 5 uA for a fast PGATE. The power budget
allows about 25 uA (gusring architecture, section 5). The fold doubles the
pair current, and the turn-on reference takes 10 uA. The fold is needed
because MN1 cannot sink from the P0a diode at ss, 1.08 V, -40 C (see the
design-failure note on input headroom).

The top current at ss_lv_cold is 9% under tt (7% in the first cut) because
the tail units work near their knee behind the cascode, and the shorter
cascode MNC leaves them a little less drain voltage.

Without the VREF capacitor the string's thermal noise, about 40 nV/rtHz,
and the noise of MP2 reach the pair input unfiltered, and the shorter
mirror units raise the flicker noise of the floor. Both add to the bias-path
term of the phase-noise budget (gusring architecture, section 6). The
smaller gate areas raise the mismatch of MN1, MN2 and the 1:1 PMOS mirror of
the turn-on reference.

Not run: noise, mismatch, the crossings of the architecture's section 8,
the bank in the low range, and start-up with a slow supply ramp.
