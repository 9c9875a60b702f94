=============================================
vtoi - source-degenerated V-to-I converter
=============================================

1. Design
=========

vtoi sinks IIN from the gate-drain node of the bank's P0a diode. IIN is a
floor current mirrored from IREF plus the output of a degenerated NMOS pair.
MN1 takes VCTRL and MNR takes VREF, which is 5 uA from an IREF mirror through
a string of rppd segments. Both sit on equal rppd resistors above a 4 uA
tail, so the threshold of MN1 is cancelled by MNR and the two band ends are
set by rppd and by current ratios (gusring architecture, section 4). The tail
is the top bound. MNR is four times MN1, which moves the balance point up by
about 1.4 nVt. That offset rises with temperature and offsets the lower rppd
of the ff, 85 C corner.

MN1 does not sink IIN directly. Its current is folded through a wide PMOS
diode (MPA), copied at full scale by MPB into two output units (MND) and
mirrored 22 times by MNO into IIN. A cascode gated from PGATE holds the tail
mirror's output once the pair has switched, so the top current does not
creep as the tail node follows VCTRL.

The kit's NMOS near weak inversion gains about 15% of current for 0.25 V of
drain voltage at any length from 0.5 to 4 um, and the iin node sits between
0.20 V (ss, 1.08 V, -40 C, top current) and 0.45 V (ss, 1.32 V). Every
mirror is therefore a self-cascode. Each unit sits under a top device on the
same gate with four to eight times its W/L, so the unit's drain is held at
a low node of 0.06 to 0.12 V on both the diode and the output side. The
IREF mirror unit is w=2 um, l=1 um under a w=8 um, l=0.5 um top device, and
the fold's output unit w=1 um, l=0.5 um under w=4 um, l=0.5 um. The PMOS
mirror MP1/MP2 that feeds VREF is built the same way, so VREF no longer
rises with VDD. MN1 has 2.1 um2 of gate, MNR 8.3 um2, MN2 10 um2 and MN3
8 um2.

The bias must settle soon after power-up. VREF has no filter capacitor, and
a start-up kick charges the IREF node. The supply ramp couples node KICK high
through a 60 fF MIM capacitor, the NMOS follower MK charges IREF until it is
near KICK less VT, and four mirror units (MS) on IREF discharge KICK once IREF
is up. The kick draws no current after start-up.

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

Each figure is set by a count of units, as given in the following table.

===================  ========================================  ========  =================
Figure               Set by                                    Count     Step
===================  ========================================  ========  =================
Floor                MN3 units against 5 in MN2                4         2 uA
Top above floor      MNT units x MPB/MPA x MNO/MND units       2, 1,     2 uA a MNO unit
                                                               22/2
Turn-on and top      RREF segments, w=0.5 um, l=10 um          19        about 25 mV (tt)
Slope                length of R1 and RR, w=0.5 um             20 um     none
===================  ========================================  ========  =================

The floor was cut from 12 to 8 uA and MNO raised from 19 to 22 units, so
that the floor frequency at ff_lv_hot stays under the specification's limits
at 0.3 V, and the top at ss_lv_cold reaches the band's 1.8 GHz. Two RREF segments were added to move V_on and V_top up by about
50 mV, which puts 1.25 GHz near VCTRL 0.5 V at tt in the macro.

VREF is driven from one MN4 unit (2 uA) through the PMOS mirror MP1/MP2 at a
ratio of 2:5. With the iin node held at 0.20 V instead of the P0a stand-in,
the floor falls by about 6% and the top by up to 4% (section 3.1).

3. Results
==========

3.1 DC transfer
---------------

Each corner was run on its own with the following command, where CORNER is
tt, ss_lv_cold, ss_hv_cold or ff_lv_hot.

    signoff sim bench/vtoi.toml vtoi --corner CORNER

The testbench sweeps VCTRL from 0 to VDD in 5 mV steps with 10 uA into iref
from a bench source. It holds two converters. The first sinks IIN from a
stand-in for the P0a diode, a sg13_lv_pmos diode of w=1.5 um, l=0.25 um that
takes 0.88 V at 50 uA at ss_lv_cold. The bank netlist is not used. The second
has its iin node held at 0.20 V by a source at every corner and gives the
held currents and the output margins. V_on and V_top are the VCTRL values
where IIN on the stand-in has risen 5% and 95% of the way from the floor
(VCTRL = 0) to the top (VCTRL = VDD). The supply current counts the
converter's own VDD branches and the 10 uA of IREF. The output margins are
VDS less the model's VDSAT of the top devices of MNO, MN3 and the tail
mirror MNT at VCTRL = VDD, and the input margin is that of MN1 at
VCTRL = 0.8 V. The results are given
in the following table.

======================  ======  ==========  ==========  =========  ====================
Figure                  tt      ss_lv_cold  ss_hv_cold  ff_lv_hot  Target
======================  ======  ==========  ==========  =========  ====================
v_on_v (V)              0.421   0.457       0.475       0.369      0.31 min ff
v_top_v (V)             0.748   0.732       0.758       0.734      0.78 max ss
iin_floor_ua            8.3     8.1         8.3         8.5        8
iin_top_ua              55.0    49.3        54.2        56.1       50
iin_0v30_ua             8.4     8.1         8.3         9.0
iin_0v80_ua             54.2    49.0        53.3        55.5
gm_max_ua_v             170     172         189         158
v_iin_top_v (V)         0.339   0.205       0.424       0.275
held_floor_ua           7.8     7.7         7.7         8.0
held_top_ua             53.4    49.2        52.4        55.0
idd_0v80_ua             25.6    24.8        25.4        25.9       25 max
sat_margin_v (MNO)      0.001   0.034       0.032       -0.026     0.05 min
floor_margin_v (MN3)    0.007   0.048       0.048       -0.027     0.05 min
tail_margin_v (MNT)     0.225   0.019       0.228       0.232      0.05 min
input_margin_v (MN1)    0.225   0.130       0.365       0.100      0.05 min
======================  ======  ==========  ==========  =========  ====================

3.2 Start-up
------------

The start-up testbench ramps VDD from 0 in 2 ns through 0.5 Ohm with 10 pF,
ramps the 10 uA reference with it (20 MOhm and 0.2 pF beside the source) and
brings VCTRL up through 1 kOhm and 1 pF, as the macro testbenches do. IIN is
drawn through the same P0a stand-in as in section 3.1, with 3 fF of wire. The
final current is the mean over 90 to 100 ns, and settle_ns is the time after
the end of the ramp at which IIN last leaves a 2% band around it. All twelve
runs were made with the following command.

    signoff sim bench/vtoi.toml vtoi_start --corner tt,ss_lv_cold,ss_hv_cold,ff_lv_hot --at vctrl=0.3,0.55,0.8 -j 2

The results are given in the following table, as settle_ns with
iin_final_ua in parentheses. The target is about 40 ns at every point.

=========  ============  ============  ============  ============
VCTRL      tt            ss_lv_cold    ss_hv_cold    ff_lv_hot
=========  ============  ============  ============  ============
0.30 V     12.1 (8.7)    16.7 (8.1)    7.0 (8.3)     75.5 (9.6)
0.55 V     57.1 (25.5)   80.5 (20.8)   60.2 (19.2)   66.0 (31.4)
0.80 V     26.6 (52.4)   43.2 (47.3)   32.1 (51.5)   12.9 (53.6)
=========  ============  ============  ============  ============

The slow term was the fold's gate node COPY, whose self-cascode top devices
add gate area. MPB now copies all of MN1's current into two MND units, which
doubles the charge current and the diode's gm on COPY and cut the tt figure
at 0.55 V from 71 to 52 ns in a run made before the floor was cut. The
remaining slow terms at 0.55 V were not traced. Every run took well under 5 s of CPU
time.

4. Standing-current variant
===========================

The other circuit named in the architecture subtracts a standing current I0
from the drain current of MN1, so IIN starts where MN1 carries I0 and V_on is
VGS(I0) + I0 R1. It was simulated once on the first cut's floor, fold and
output (top 165 uA), with I0 = 5 uA and R1 = 23 kOhm, in a deck kept outside
the project, taking V_on as the VCTRL where IIN has risen 6 uA (5% of the
120 uA span). The results are given in the following table.

=================  =======  ==========  =========
Figure             tt       ss_lv_cold  ff_lv_hot
=================  =======  ==========  =========
V_on (V)           0.393    0.500       0.282
=================  =======  ==========  =========

The threshold of MN1 still sets V_on, which spreads by 0.22 V and falls below
0.31 V at ff_lv_hot. The first cut's pair spread by 0.11 V over the same
corners, so the pair was kept.

5. Open points
==============

The top current spreads from 47.4 uA (ss_lv_cold) to 54.1 uA (ff_lv_hot),
a ratio of 1.14 against the 5% aim. The remaining terms are the top
devices' own output conductance, which still passes a few percent of the
drain difference between diode and output, the tail mirror's output at
0.16 V against 0.41 V in its diode at ss_lv_cold, and MPB/MPA, which runs
from 0.51 to 0.53. A larger W/L ratio in the self-cascode narrows the
spread (49.6 uA at ss_lv_cold and 53.5 uA at ff_lv_hot with a ratio of 12,
in a DC run made outside the project) but raises the low node and costs
output headroom.

The MNO and MN3 margins with iin held at 0.20 V are under 50 mV at every
corner, and negative at ff_lv_hot. The held currents stay within 4% of the
stand-in's, so the outputs are not yet collapsed at 0.20 V, but the model's
VDSAT of the top device plus the low node exceeds 0.15 V. The tail
cascode's margin at ss_lv_cold (0.019 V) was 0.066 V with MNC at w=40 um,
which in turn slowed PGATE at start-up.

Start-up misses 40 ns at most points (section 3.2), so the macro
testbenches measure only after 60 ns.

Not run: the bank netlist as the load, noise, mismatch, the crossings of
the architecture's section 8, the low range and start-up with a slow supply
ramp.
