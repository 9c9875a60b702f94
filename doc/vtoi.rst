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
diode (MPA), copied at half scale by MPB into one output unit (MND) and
mirrored 17 times by MNO into IIN. A cascode gated from PGATE holds the tail
units' drain once the pair has switched, so the top current does not creep
as the tail node follows VCTRL.

The iin node sits as low as 0.20 V at ss, 1.08 V, -40 C and the top current,
where the P0a diode takes 0.88 V. The two sinks on iin (MN3 and MNO) are
therefore made of wide units at about 2 uA each, near weak inversion, with a
VDSAT near 0.1 V at that corner. The IREF mirror unit is w=2 um, l=1 um, and
the output unit w=1 um, l=0.5 um. MN1 has 2.1 um2 of gate, MNR 8.3 um2 and MN2
and MN3 10 um2 each.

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
Floor                MN3 units against 5 in MN2                5         2.4 uA (tt)
Top above floor      MNT units x MPB/MPA x MNO units           2, 1/2,   2.2 uA a MNO unit
                                                               17        (tt)
Turn-on and top      RREF segments, w=0.5 um, l=10 um          17        about 25 mV (tt)
Slope                length of R1 and RR, w=0.5 um             20 um     none
===================  ========================================  ========  =================

VREF is driven from one MN4 unit (2 uA) through the PMOS mirror MP1/MP2 at a
ratio of 2:4. The nominal 4 uA is near 5 uA because the drain of MN4 sits at
PGATE, well above the IREF diode, and the weak-inversion drain-induced
barrier lowering of the kit's NMOS adds 20% to 30% there.

The floor and top counts are trimmed on the P0a stand-in of the testbench at
tt. With the iin node held at 0.20 V instead, the floor falls by about 23%
and the top by about 13% at tt (section 3.1).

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
VDS less the model's VDSAT of MNO, MN3 and the tail units MNT at VCTRL = VDD,
and the input margin is that of MN1 at VCTRL = 0.8 V. The results are given
in the following table.

======================  ======  ==========  ==========  =========  ====================
Figure                  tt      ss_lv_cold  ss_hv_cold  ff_lv_hot  Target
======================  ======  ==========  ==========  =========  ====================
v_on_v (V)              0.364   0.360       0.423       0.312      0.37 tt, 0.31 min ff
v_top_v (V)             0.764   0.629       0.804       0.740      0.78 max ss
iin_floor_ua            12.0    10.4        11.9        12.3       12
iin_top_ua              49.8    34.7        47.2        52.9       50
iin_0v30_ua             12.3    10.5        11.9        13.9
iin_0v80_ua             48.5    34.5        45.3        51.9
gm_max_ua_v             126     108         137         120
v_iin_top_v (V)         0.362   0.272       0.454       0.290
held_floor_ua           9.2     8.5         8.5         9.9
held_top_ua             43.4    32.2        37.7        49.2
idd_0v80_ua             24.2    21.9        23.6        24.9       25 max
sat_margin_v (MNO)      0.065   0.096       0.093       0.040      0.05 min ss_lv_cold
floor_margin_v (MN3)    0.070   0.096       0.096       0.046      0.05 min ss_lv_cold
tail_margin_v (MNT)     0.299   0.083       0.289       0.316
input_margin_v (MN1)    0.224   0.132       0.365       0.098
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
0.30 V     47.8 (12.5)   14.4 (10.4)   11.4 (12.0)   31.9 (13.8)
0.55 V     43.8 (33.3)   19.1 (28.9)   50.4 (27.8)   39.5 (38.3)
0.80 V     15.2 (48.7)   18.7 (34.6)   17.2 (45.5)   13.2 (52.1)
=========  ============  ============  ============  ============

At VCTRL 0.55 V the slow term is VREF, which overshoots by about 4% while
PGATE comes up and then decays through the 90 kOhm string. At VCTRL 0.3 V at
tt the current falls by 1.3% between 60 and 100 ns, which is the fold's gate
node at a few tens of nA in MND. Every run took well under 5 s of CPU time.

4. Open points
==============

The top current at ss_lv_cold is 34.7 uA against 50 uA. The kit's NMOS in
weak inversion changes its current by roughly 15% for 0.25 V of drain
voltage, nearly independent of length from 0.5 to 4 um. MNO then delivers
about 15% under its count with iin at 0.27 V, and the tail units
behind the cascode carry 3.5 uA instead of 4 because their drain sits near
0.2 V against 0.39 V in the IREF diode. The same effect lowers the floor to
10.4 uA at ss_lv_cold and moves both currents with the P0a voltage of the
real bank. A diode with a series device (MN2 and MND drains near 0.2 V)
would match the drain voltages and is the proposed next step.

V_top at ss_hv_cold is 0.804 V against 0.78 V. MN4's drain sits at PGATE,
which follows VDD, so VREF rises with VDD, and the tail units creep as the
cascode gate moves up with it. V_on at tt (0.364 V) sits just under 0.37 V,
and one more RREF segment would lift ss_hv_cold further.

Start-up misses about 40 ns at tt (VCTRL 0.3 and 0.55 V) and at ss_hv_cold,
VCTRL 0.55 V, by up to 10 ns.

The output margins at ff_lv_hot (0.040 V for MNO, 0.046 V for MN3) are under
50 mV with iin held at 0.20 V. At that corner the stand-in leaves iin at
0.29 V at the top, a margin near 0.13 V.

Not run: the bank netlist as the load (it was being changed), noise,
mismatch, the crossings of the architecture's section 8, the low range and
start-up with a slow supply ramp.
