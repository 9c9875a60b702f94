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

The routed divider holds the three kit cells in the following table.

==================  ================  ==================================
Instance            Cell              Function
==================  ================  ==================================
``q$_DFF_PN0_``     sg13g2_dfrbp_1    toggle flip-flop, Q_N fed back to D
``input1``          sg13g2_buf_1      RSTB port buffer
``output2``         sg13g2_buf_2      CKDIV2 port buffer, driven from Q
==================  ================  ==================================

Yosys maps a toggle flip-flop to a register's Q with an inverter back to D,
which loads the loop with the inverter's delay and input. The flow therefore
maps the register through Q_N (``flow/dff_map.v``), so that Q_N drives D
directly, and moves the output from a second inverter on Q_N onto the
flip-flop's own Q before the floorplan (``flow/output_pin.tcl``). In runs of
the same flow without the two changes, the setup slack at the slow corner
was -27 ps (Q through an inverter, on sg13g2_dfrbpq_2) and -5 ps (Q_N to D
with the output inverter also on Q_N).

The extracted total capacitance of each routed net is placed as one
``cparasitic`` to VSS, as given in the following table beside the estimates
of the former hand netlist.

======================  =======  ============
Net                     Routed   Hand netlist
======================  =======  ============
Q_N to D (``_0_``)      0.98 fF  2.4 fF
ck, pin to CLK          2.99 fF  none
rstb, pin to buffer     2.57 fF  1.0 fF
RESET_B (``net1``)      0.42 fF  (in rstb)
Q to buffer (``net2``)  1.24 fF  2.0 fF
q, buffer to pin        3.30 fF  (in Q)
======================  =======  ============

The pins sit within 10 um of each other on the die's left edge, and the
cells are placed beside them, but the stock power ring keeps the core 20 um
from the pins. The ck wire therefore adds 3 fF to CKOUT in the macro.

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
============================  ==============================================

The SDC period of 0.50 ns is the band's top of 1.8 GHz with 10% margin. At
0.45 ns the kit's slow Liberty leaves the toggle loop with almost no setup
slack. The input ports are driven by sg13g2_buf_2 and CKDIV2 carries 5 fF.
RSTB has a 0.50 ns bound and no hold check, because either outcome of a
release near a clock edge is a valid divider phase. CKDIV2 must settle within
one period of the edge that launched it.

The results are given in the following table, from ``signoff sim
signoff/gusring.toml div2_flow --out DIR``, timed on the routed design with
its OpenRCX parasitics.

=============================  ======  ======
Figure                         slow    fast
=============================  ======  ======
setup slack (ns)               0.032   0.306
hold slack (ns)                0.290   0.120
=============================  ======  ======

The worst setup path is the toggle loop at the slow corner, with 0.296 ns
from CLK to Q_N against a setup time of 0.208 ns. The worst hold path is the
same loop at the fast corner. The detailed router, check_antennas, the
slew, capacitance and fanout checks and check_placement find no violation.
The cells cover 68.95 um2. The run takes about 50 s of CPU time.

The bench compares the netlist that it writes with ``spice/ckdiv2.sp`` and
fails on any difference, so the committed netlist is always the routed one.
``make flow`` runs the flow and writes ``spice/ckdiv2.sp``.

5. Divider in the macro
=======================

The startup bench divides by two with the routed divider at every corner,
as given in the following table for the high range at Vctrl = VDD, from
``signoff sim signoff/gusring.toml startup --corner
tt,ss_lv_cold,ss_hv_cold,ff_lv_hot -j 2 --out DIR``. startup_all holds in
all 16 of its runs.

==========  =======  =========
Corner      f_ghz    div_ratio
==========  =======  =========
tt          2.340    2
ss_lv_cold  1.811    2
ss_hv_cold  2.118    2
ff_lv_hot   2.554    2
==========  =======  =========

Behind the buffer at ss_lv_cold, the routed divider divides by two at
1.9 GHz and not at 1.95 GHz (ratio 2.73), from ``signoff sim bench/out.toml
divider --corner ss_lv_cold --at ftop=1.85e9,1.9e9,1.95e9,2.0e9 -j 2 --out
DIR``. The hand netlist failed at 1.9 GHz, so the shorter Q_N wire gains
about 50 MHz.

The port buffer and the pin wires raise the VDDD power at 1.8 GHz, as given
in the following table, from ``signoff sim bench/out.toml divider --corner
tt,ss_lv_cold,ss_hv_cold,ff_lv_hot --at ftop=1.8e9 -j 2 --out DIR``.

====================  ======  ==========  ==========  =========
Figure                tt      ss_lv_cold  ss_hv_cold  ff_lv_hot
====================  ======  ==========  ==========  =========
vddd_power_uw         120.6   96.2        144.3       100.6
====================  ======  ==========  ==========  =========
