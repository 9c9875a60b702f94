=================================
gusring divider: RTL, bench, flow
=================================

1. Design
=========

The divider (``ckdiv2``) halves CKOUT for CKDIV2. It is a toggle flip-flop
with an active-low asynchronous reset, written in SystemVerilog
(``rtl/ckdiv2.sv``) and taken through the kit's stock OpenROAD flow by
``flow/run.sh``. While RSTB is low, CKDIV2 is held low. After RSTB is
released, CKDIV2 toggles on every rising edge of CKOUT. The phase of CKDIV2
after a release is not specified, so RSTB may be released at any point of
the clock.

The macro benches simulate the flow's routed gate netlist with its extracted
wire loads, which ``gusring.netlist`` writes to ``spice/ckdiv2.sp`` as the
subcircuit that ``spice/gusring.sp`` instantiates.

The module has the ports in the following table.

=====  =========  ===========================================
Port   Direction  Description
=====  =========  ===========================================
ck     input      CKOUT from the buffer
rstb   input      active-low asynchronous reset (RSTB)
q      output     CKOUT divided by two (CKDIV2)
=====  =========  ===========================================

The subcircuit adds the supplies after these, as ``ck rstb q vddd vss``.

2. Routed netlist
=================

The routed divider holds the two kit cells in the following table.

===================  ================  ======================================
Instance             Cell              Function
===================  ================  ======================================
``q$_DFF_PN0_``      sg13g2_dfrbp_1    toggle flip-flop, Q_N fed back to D,
                                       CKDIV2 from Q
``clock_buffer``     sg13g2_buf_2      sharpens CKOUT at the flip-flop's CLK
===================  ================  ======================================

Yosys maps a toggle flip-flop to a register's Q with an inverter back to D,
which loads the loop with the inverter's delay and input. The flow therefore
maps the register through Q_N (``flow/dff_map.v``), so that Q_N drives D
directly, and moves the output from a second inverter on Q_N onto the
flip-flop's own Q before the floorplan (``flow/output_pin.tcl``). In runs of
the same flow without the two changes, the setup slack at the slow corner
was -27 ps (Q through an inverter, on sg13g2_dfrbpq_2) and -5 ps (Q_N to D
with the output inverter also on Q_N).

CKOUT reaches the divider with edges of about 200 ps at ss and 1.08 V, and
the flip-flop's slave latch then passes its node late in every cycle. A
kit buffer is therefore placed between the ck pin and CLK
(``flow/clock_buffer.tcl``, before the floorplan). Its delay is common to
launch and capture, so the toggle loop gains the sharper edge and loses
nothing. The buffer is marked do not touch until global placement is over,
because the floorplan and global placement remove buffers, and the mark is
then lifted and its supplies connected (``flow/clock_buffer_release.tcl``).
The ports are left without buffers (``DONT_BUFFER_PORTS``), because the
clock buffer's delay comes ahead of CLK to Q on the path to the q port, and
a port buffer behind Q left that path 64 ps short of its period at the slow
corner. Q drives the q pin, and RSTB drives RESET_B, directly.

The extracted total capacitance of each routed net is placed as one
``cparasitic`` to VSS, as given in the following table.

===============================  =======
Net                              Routed
===============================  =======
Q_N to D (``_0_``)               1.40 fF
ck, pin to the clock buffer      2.71 fF
buffer to CLK (``ck_buffered``)  0.88 fF
rstb, pin to RESET_B             2.28 fF
q, Q to pin                      3.91 fF
===============================  =======

The pins sit within 10 um of each other on the die's left edge, and the
cells are placed beside them, but the stock power ring keeps the core 20 um
from the pins. The ck wire therefore adds 2.7 fF to CKOUT in the macro.

3. RTL bench
============

``tb/ckdiv2_tb.sv`` clocks the RTL from a behavioural VCO whose frequency
follows Vctrl linearly across the band of the selected range (0.5 to
1.05 GHz or 0.95 to 1.8 GHz between 0.3 and 0.8 V), and 3% beyond the top
at Vctrl = VDD. Four hundred steps draw the range, Vctrl and a run of 5 to
64 cycles from a fixed seed, and one step in four asserts RSTB at a random
phase and releases it in the low phase of the clock. A reference model in
the bench counts rising edges since the last reset and expects CKDIV2 to be
their parity. Each falling clock edge and each change of RSTB is compared,
and every mismatch or unknown value counts as a failure. The bench fails if
it makes fewer than 10,000 comparisons.

``tb/ckdiv2_reset_tb.sv`` releases reset with the clock running, with the
clock stopped, and after a 20 ps pulse while the clock is high. After the
first release it samples CKDIV2 at every clock edge and every change, and
counts x and z values as unknowns.

``tb/run.sh`` lints the RTL with Verilator, compiles each bench with Icarus
(``iverilog -g2012``) and prints ``failures`` and ``unknowns``. A missing
tool, a compile error, an early exit or a missing figure stops it with a
non-zero exit and no figure. The results are given in the following table,
from ``signoff sim signoff/gusring.toml div2_rtl --out DIR``.

==========  ======  =====================
Figure      Result  Checks
==========  ======  =====================
failures    0       14,479 comparisons
unknowns    0       904 samples
==========  ======  =====================

The planted fault ``tests/faults/ckdiv2_reset_polarity.patch`` drops the
inversion of RSTB in the reset branch. div2_rtl then reports 7300 failures,
from ``signoff run CONFIG --only faults`` on a configuration that holds
div2_rtl, its two rows and this fault alone.

4. Flow
=======

``flow/run.sh`` runs the ORFS ``finish`` target with ``flow/config.mk`` in a
run folder (``build/flow``, or the bench's own folder under signoff), then
times the routed design in one OpenROAD session (``flow/report.tcl``) and
writes the routed netlist. Synthesis, placement, clock tree, routing and
timing repair are the stock flow's. The settings are given in the following
table.

============================  ==============================================
Setting                       Value
============================  ==============================================
Clock period (SDC)            0.50 ns
Liberty corners               slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Derates                       0.95 early, 1.05 late, on cells and nets
Hold and setup margins        20 ps and 10 ps
Die and core                  100 um by 100 um, core 20 to 80 um
Clock tree                    clusters of 8, buffers every 100 um
Tracks                        0.48 um by 0.42 um on Metal1 to Metal5
Fill cells                    sg13g2_fill_1 and sg13g2_fill_2, no decaps
Clock buffer                  sg13g2_buf_2 between ck and CLK
Port buffers                  none
============================  ==============================================

The SDC period of 0.50 ns is the band's top of 1.8 GHz with 10% margin. At
0.45 ns the kit's slow Liberty leaves the toggle loop with almost no setup
slack. The input ports are driven by sg13g2_buf_2 and CKDIV2 carries 5 fF.
RSTB has a 0.50 ns bound and no hold check, because either outcome of a
release near a clock edge is a valid divider phase. CKDIV2 must settle within
one period of the edge that launched it.

The results are given in the following table, from ``signoff sim
signoff/gusring.toml div2_flow --corner tt --out DIR``, timed on the routed
design with its OpenRCX parasitics.

=============================  ======  ======
Figure                         slow    fast
=============================  ======  ======
setup slack (ns)               0.032   0.305
hold slack (ns)                0.293   0.122
=============================  ======  ======

The worst setup path runs from the flip-flop to the q port at the slow
corner, with 0.118 ns of clock buffer and 0.350 ns from CLK to Q into the
pin's load. The worst hold path is the toggle loop at the fast corner. The
detailed router, check_antennas, the slew, capacitance and fanout checks
and check_placement find no violation. The cells cover 61.69 um2. The run
takes about 45 s of CPU time.

The bench compares the netlist that it writes with ``spice/ckdiv2.sp`` and
fails on any difference, so the committed netlist is always the routed one.
``make flow`` runs the flow and writes ``spice/ckdiv2.sp``.

5. Divider in the macro
=======================

5.1 Top toggle rate
-------------------

The divider testbench (``bench/divider.sp``) drives the buffer from two
pulse sources through 3 kOhm, with edges of a fifth of the period as the
ring's own near its top, and clocks the routed divider from the buffer's
output into 20 fF. It first runs at the clock given by ``ftop`` for the
ratio and the VDDD power, and then searches the top toggle rate
(``ftoggle_ghz``). The search steps the clock up by 8% from 1.5 GHz until
the divider misses, and then halves the bracket down to 0.2%. A clock
passes when the mean CKDIV2 period over ten periods is twice the mean
CKOUT period over twenty within 1%. Every trial is echoed in the run's log
(``search=0`` skips the search).

The top toggle rate at each corner and crossing is given in the following
table, before the clock buffer (the netlist of the previous flow run) and
after it, from ``signoff sim CONFIG divider --corner ALL --at ftop=1.8e9
-j 1 --out DIR``. CONFIG is bench/crossings.toml for the divider as built,
and a copy that includes it and names the previous netlist for ckdiv2 for
the one before. ALL is the four corners and the eight crossings. The high
range's top at Vctrl 0.8 V must be 1.818 GHz at ss_lv_cold, which puts the
clock at Vctrl = VDD near 1.97 GHz at ss, 1.08 V and 85 C (gusring
architecture, section 14.5). Figures are in GHz.

==============  ======  =====
Corner          Before  After
==============  ======  =====
tt              3.319   3.441
ss_lv_cold      1.913   1.939
ss_hv_cold      3.437   3.524
ff_lv_hot       3.267   3.404
ss_lv_hot       1.989   2.046
ff_hv_hot       4.758   4.758
ff_lv_cold      3.197   3.291
tt_lv           2.550   2.622
tt_hv           4.100   4.273
ss_lv_cold_bcs  1.932   1.953
ss_hv_cold_bcs  3.473   3.559
ff_lv_hot_wcs   3.231   3.368
==============  ======  =====

The search stops above 5 GHz, so the 4.758 GHz at ff_hv_hot is a lower
bound both before and after. The divider is slowest at ss and 1.08 V when
cold, where the ring is slowest as well. At ss_lv_hot it counts to
2.046 GHz, 3.9% above the 1.97 GHz asked, and at ss_lv_cold to 1.939 GHz.
The buffer gains between 1.1% (ss_lv_cold_bcs) and 4.2% (ff_lv_hot and
tt_hv), and 2.9% at ss_lv_hot.

5.2 Start-up with the divider
-----------------------------

The startup bench divides by two with the routed divider at every corner,
as given in the following table for the high range at Vctrl = VDD, from
``signoff sim signoff/gusring.toml startup --corner
tt,ss_lv_cold,ss_hv_cold,ff_lv_hot --at vctrl=vdd --at rng=1 -j 1 --out
DIR`` and, at ss_lv_hot, from ``signoff sim bench/crossings.toml startup
--corner ss_lv_hot --at vctrl=vdd --at rng=1 -j 1 --out DIR``, both on the
divider as built. The start-up runs of ``make crossings`` that stand as the
crossings' baseline were made on the divider before the clock buffer.

==========  =======  =========
Corner      f_ghz    div_ratio
==========  =======  =========
tt          2.339    2
ss_lv_cold  1.811    2
ss_hv_cold  2.118    2
ff_lv_hot   2.553    2
ss_lv_hot   1.910    2
==========  =======  =========

5.3 VDDD power
--------------

The clock buffer adds to the divider's VDDD power at 1.8 GHz, as given in
the following table in uW, from the same runs as the toggle rate (the
divider and the buffer's share of VDDD are not told apart). No row of the
specification judges this power, which the datasheet reports on its own.

==============  ======  =====
Corner          Before  After
==============  ======  =====
tt              120.6   143.8
ss_lv_cold      96.2    114.4
ss_hv_cold      144.3   172.1
ff_lv_hot       100.6   119.8
ss_lv_hot       95.5    113.5
ff_hv_hot       155.7   185.2
ff_lv_cold      98.7    117.9
tt_lv           96.7    115.5
tt_hv           147.5   175.8
ss_lv_cold_bcs  95.0    112.9
ss_hv_cold_bcs  142.5   169.9
ff_lv_hot_wcs   101.8   121.3
==============  ======  =====
