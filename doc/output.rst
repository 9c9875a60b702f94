=======================================
gusring output path: buffer and divider
=======================================

1. Design
=========

The output path carries the ring's node 2 out of the macro as CKOUT and divides
it by two for CKDIV2. The buffer (``buf``) is a chain of three inverters. Its
first inverter has the fixed ring-load size, and a second copy of that inverter
sits on node 4, so that stage 2 and stage 4 of the ring see the same load (gusring
architecture, section 3). The divider (``ckdiv2``) is the kit flip-flop
``sg13g2_dfrbp_1`` with Q_N fed back to D, on its own supply VDDD. The top level
(``gusring``) connects vtoi, vco_core, buf and ckdiv2 with the wire loads between
the blocks.

Three inverters invert node 2, which does not matter for a free-running clock.
The buffer's duty error at 1.25 GHz is about 1 point, so CKOUT keeps the error
a_CS/2 that node 2 brings from the ring, and little else.

2. Ports
========

The subcircuits have the ports in the following table, in this order.

============  ====================================================
Subcircuit    Ports
============  ====================================================
buf           in dummy out vdd vss
ckdiv2        ck rstb q vddd vss
gusring       vdd vddd vss vctrl iref rng rstb ckout ckdiv2
============  ====================================================

Inside ``gusring`` the blocks are connected as listed below.

==========  ===================================  =========================
Instance    Connection                           Cell
==========  ===================================  =========================
xvtoi       vctrl iref iin vdd vss               vtoi
xcore       iin rng n2 n4 vdd vss                vco_core
xbuf        n2 n4 ckout vdd vss                  buf
xdiv        ckout rstb ckdiv2 vddd vss           ckdiv2
==========  ===================================  =========================

The top level does not include the leaf cells, because signoff supplies them
from its configuration.

3. Device sizes
===============

All devices are sg13_lv at the minimum length of 0.13 um, as given in the
following table. Inverter 1 is kept small because its gate and crowbar load
ring node 2, and inverter 3 is as small as the divider's margin at
ss_lv_cold allows (section 5).

=============  =========  =========  ===========================================
Inverter       NMOS w     PMOS w     Load
=============  =========  =========  ===========================================
1, node 2      0.3 um     0.6 um     fixed ring load
2              0.3 um     0.6 um     kept small to load inverter 1 lightly
3              0.8 um     1.6 um     20 fF, divider clock pin, 4 fF wire
1, node 4      0.3 um     0.6 um     equal to inverter 1
gate pair      0.3 um     0.6 um     stands in for inverter 2 on the dummy
=============  =========  =========  ===========================================

The dummy inverter drives a pair of MOS gates equal to inverter 2's input,
with source and drain tied to the rails, in place of a switching copy of
inverter 2. Its charge per edge is the same, and it saves about 5 uA at
1.8 GHz. The testbench measures the charge drawn from node 2 and from node 4,
which agree to 0.02% at every corner.

The schematic wire loads assume the lengths in the table below, at 0.2 fF per um.

===========================  =======  =======
Net                          Length   Load
===========================  =======  =======
buffer internal nodes        3 um     0.6 fF
buffer output to cell edge   5 um     1.0 fF
Q_N to D across the cell     12 um    2.4 fF
Q to the CKDIV2 pin          10 um    2.0 fF
RESET_B                      5 um     1.0 fF
node 2, node 4 to buffer     10 um    2.0 fF each
IIN, vtoi to bank            20 um    4.0 fF
CKOUT to divider and pin     15 um    3.0 fF
===========================  =======  =======

The Q_N to D length follows from the kit cell's own pins, which sit 11 um apart
at opposite ends of the 13.9 um cell.

4. Buffer performance
=====================

The buffer testbench drives node 2 from a pulse with 150 ps edges through
3 kOhm, and node 4 from the same pulse one fifth of a period later. CKOUT
drives 20 fF and a ckdiv2 instance on VDDD. Swing is the difference of the
levels at the middle of the high and low phases, and edges are 10 to 90%.
The following table gives the schematic figures at the four corners.

====================  ======  ==========  ==========  =========
Figure                tt      ss_lv_cold  ss_hv_cold  ff_lv_hot
====================  ======  ==========  ==========  =========
duty_pct, 1.25 GHz    50.7    51.1        50.8        51.2
swing_pct, 1.25 GHz   99.6    97.6        99.8        99.5
rise_ps               125     175         117         121
fall_ps               117     173         110         127
delay_ps              186     283         185         181
idd_1g25_ua           61.3    54.8        67.2        55.7
duty_1g8_pct          51.0    51.8        51.1        51.8
swing_1g8_pct         97.2    91.8        98.1        96.6
idd_1g8_ua            87.9    72.0        96.5        79.6
cin_n2_ff             1.789   1.698       1.741       1.847
cin_n4_ff             1.789   1.698       1.741       1.847
====================  ======  ==========  ==========  =========

Each column was made by one command of the following form, with CORNER in
tt, ss_lv_cold, ss_hv_cold and ff_lv_hot.

.. code-block:: sh

   signoff sim bench/out.toml buffer --corner CORNER --out DIR

The VDD current at 1.8 GHz is 87.9 uA at the typical corner, against a
budget of 75 uA (gusring architecture, section 13). The load alone takes
about 52 uA. The rest is inverter 3's own drains and the crowbar current of
all three inverters, whose inputs move with edges of 100 ps or more. The
first cut (inverters of 0.5/1.0, 0.5/1.0 and 1.0/2.0 um) drew 101.3 uA. A
cut with inverter 1 and 2 at 0.4/0.8 um drew 92.4 uA. Inverter 3 cannot be
made smaller without losing the divider at ss_lv_cold.

5. Divider performance
======================

The divider testbench drives the buffer at the highest clock that the macro is
expected to make with Vctrl at VDD, with 0.2-period edges through 3 kOhm. The
clock is chosen in the deck from the corner's temperature, at 2.2 GHz for both
cold corners, 2.7 GHz at ff_lv_hot and 1.8 GHz at tt. RSTB is released through
a kit inverter 2 ns after the supply ramp, and CKDIV2 drives 5 fF. ``div_ratio`` counts CKOUT rising
edges across ten CKDIV2 periods, and the VDDD power is averaged over the same
window. The following table gives the figures.

====================  ======  ==========  ==========  =========
Figure                tt      ss_lv_cold  ss_hv_cold  ff_lv_hot
====================  ======  ==========  ==========  =========
fclk_ghz              1.8     2.2         2.2         2.7
div_ratio             2       3.75        2           2
vddd_power_uw         99.3    65.7        144.7       123.1
====================  ======  ==========  ==========  =========

These figures were made behind the first cut's buffer (inverters of 0.5/1.0,
0.5/1.0 and 1.0/2.0 um) and have not been repeated behind the present one,
except for the two runs at ss_lv_cold given below. The commands were these.

.. code-block:: sh

   signoff sim bench/out.toml divider --corner tt
   signoff sim bench/out.toml divider --corner ss_lv_cold
   signoff sim bench/out.toml divider --corner ss_hv_cold
   signoff sim bench/out.toml divider --corner ff_lv_hot

The deck's parameter ``fscale`` multiplies the chosen clock. Runs with
``--at fscale=X`` gave the margins in the following table.

==========  ==============================  ==========
Corner      Divides by two at               Fails at
==========  ==============================  ==========
tt          2.52 and 2.7 GHz                3.6 GHz
ss_lv_cold  1.848, 1.892 and 1.914 GHz      1.936 GHz
ss_hv_cold  2.42 and 2.64 GHz               not run
ff_lv_hot   2.97 and 3.24 GHz               not run
==========  ==============================  ==========

At ss_lv_cold the kit flip-flop cannot toggle above about 1.92 GHz behind the
first cut's buffer, so the divider drops edges at 2.2 GHz. Behind the
present buffer it divides by two at 1.848 GHz (``--at fscale=0.84``) and
not at 1.914 GHz (``--at fscale=0.87``, ratio 2.4). This is recorded in the design
failure note on the divider's toggle rate. The row startup_all at Vctrl = VDD
in the high range will fail at ss_lv_cold unless the macro's top frequency
there stays under about 1.85 GHz behind the present buffer. The core alone
reaches 1.788 GHz there at its 200 uA top (vco_core, section 5).

6. Top-level check
==================

A start-up of the whole macro at the typical corner was run from a scratch
configuration outside the project, with the project's stimulus and the
vtoi and vco_core netlists as they stood while still being written. The ring
ran at 0.12 GHz with Vctrl at 0.55 V and at 0.13 GHz with Vctrl at VDD, on
about 45 uA from VDD, so the bias path was not yet delivering its current.
CKOUT swung from -0.02 V to 1.22 V and CKDIV2 toggled. Node 2 had edges of
about 2 ns at that current, so the CKOUT duty of 70% says nothing about the
operating band. No figure in this datasheet comes from that run, and the
macro benches have not been run on the finished blocks.
