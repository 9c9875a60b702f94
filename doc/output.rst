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
xvtoi       vctrl iref iin vbp vdd vss           vtoi
xcore       iin vbp rng n2 n4 vdd vss            vco_core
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

The table was made by the following command.

.. code-block:: sh

   signoff sim bench/out.toml buffer --corner tt,ss_lv_cold,ss_hv_cold,ff_lv_hot -j 2 --out DIR

The VDD current at 1.8 GHz is 87.9 uA at the typical corner, against a
budget of 75 uA (gusring architecture, section 13). The load alone takes
about 52 uA. The rest is inverter 3's own drains and the crowbar current of
all three inverters, whose inputs move with edges of 100 ps or more. The
first cut (inverters of 0.5/1.0, 0.5/1.0 and 1.0/2.0 um) drew 101.3 uA. A
cut with inverter 1 and 2 at 0.4/0.8 um drew 92.4 uA. Inverter 3 cannot be
made smaller without losing the divider at ss_lv_cold (section 5).

In the macro, behind the extracted core, the buffer draws 94.4 uA from VDD
at 1.8 GHz at tt, from the following command.

.. code-block:: sh

   signoff sim bench/macro.toml split --corner tt --out DIR

5. Divider performance
======================

The divider testbench drives the buffer with 0.2-period edges through
3 kOhm. RSTB is released through a kit inverter 2 ns after the supply ramp,
and CKDIV2 drives 5 fF. ``div_ratio`` counts CKOUT rising edges across ten
CKDIV2 periods, and the VDDD power is averaged over the same window. The
clock is given by the deck's parameter ``ftop``. Without it the deck picks
2.2 GHz at the cold corners, 2.7 GHz at ff_lv_hot and 1.8 GHz at tt, the
clocks that the first frequency plan put at VCTRL = VDD. The figures behind
the present buffer are given in the following table.

=========================  ======  ==========  ==========  =========
Figure                     tt      ss_lv_cold  ss_hv_cold  ff_lv_hot
=========================  ======  ==========  ==========  =========
div_ratio at 1.8 GHz       2       2           2           2
vddd_power_uw at 1.8 GHz   99.1    79.1        118.6       82.7
fclk_ghz without ftop      1.8     2.2         2.2         2.7
div_ratio                  2       5           2           2
vddd_power_uw              99.1    61.0        144.3       123.2
=========================  ======  ==========  ==========  =========

The rows at 1.8 GHz and those without ``ftop`` were made by the following
two commands.

.. code-block:: sh

   signoff sim bench/out.toml divider --corner tt,ss_lv_cold,ss_hv_cold,ff_lv_hot --at ftop=1.8e9 -j 2 --out DIR
   signoff sim bench/out.toml divider --corner tt,ss_lv_cold,ss_hv_cold,ff_lv_hot -j 2 --out DIR

At ss_lv_cold the kit flip-flop cannot toggle much above 1.85 GHz behind
the present buffer. It divides by two at 1.85 GHz and not at 1.9 GHz
(ratio 2.2), from the following command.

.. code-block:: sh

   signoff sim bench/out.toml divider --corner ss_lv_cold --at ftop=1.85e9,1.9e9 -j 2 --out DIR

This is recorded in the design failure note on the divider's toggle rate.
The macro's clock at VCTRL = VDD at ss_lv_cold is therefore held below
1.85 GHz by the converter's top current (converter and bias bank note,
section 2.1), and the 2.2 GHz clock of the first plan no longer applies
there.

The figures of this section were made with the former hand netlist of the
divider. The macro benches now simulate the flow's routed gate netlist,
whose figures are given in the divider note.

6. Top-level check
==================

The buffer and the divider are simulated inside the macro, behind the
converter and the extracted core, in every macro bench of the sign-off
(``signoff run signoff/gusring.toml``). Its row startup_all requires CKDIV2
to divide by two at VCTRL 0.3 V and VDD in both ranges at every corner, and
hi_swing and duty_1g25 judge CKOUT at 1.25 GHz. Their results are recorded
with the macro's sign-off results and are not repeated here.

7. Crossings
============

The buffer and divider testbenches were run at the crossings of the
specification's ranges by ``make crossings`` (configuration
bench/crossings.toml), on the schematic, with the divider's routed gate
netlist. The crossings are ss at 1.08 V and
85 C (ss_lv_hot), ff at 1.32 V and 85 C (ff_hv_hot), ff at 1.08 V and
-40 C (ff_lv_cold), tt at 1.08 and 1.32 V (tt_lv, tt_hv), and the passives
swapped against the transistor corner (ss_lv_cold_bcs, ss_hv_cold_bcs,
ff_lv_hot_wcs). VDDD equals VDD at each. The buffer's figures at 1.25 GHz
are given in the following table, with duty and swing in percent, edges
and delay in ps and the VDD current in uA.

==============  =====  =====  =====  =====  =====  =====
Crossing        Duty   Swing  Rise   Fall   Delay  IDD
==============  =====  =====  =====  =====  =====  =====
ss_lv_hot       50.8   95.4   211    204    289    58.3
ff_hv_hot       51.0   99.9   100    104    138    74.0
ff_lv_cold      51.3   99.6   122    127    188    59.0
tt_lv           51.0   98.3   164    158    233    59.0
tt_hv           50.7   99.8   119    110    164    72.7
ss_lv_cold_bcs  51.2   96.9   190    188    286    57.4
ss_hv_cold_bcs  50.9   99.7   127    119    188    70.8
ff_lv_hot_wcs   51.3   99.1   135    142    190    60.9
==============  =====  =====  =====  =====  =====  =====

The figures at 1.8 GHz are given in the following table, in the same
units, with the divider clocked at 1.8 GHz (``ftop``) and its VDDD power
in uW.

==============  ======  ======  ======  =========  ==========
Crossing        Duty    Swing   IDD     div_ratio  VDDD power
==============  ======  ======  ======  =========  ==========
ss_lv_hot       51.2    84.5    73.1    2          95.5
ff_hv_hot       51.5    98.6    106.4   2          155.7
ff_lv_cold      51.9    96.9    84.6    2          98.7
tt_lv           51.2    93.6    81.5    2          96.7
tt_hv           51.0    97.8    104.4   2          147.5
ss_lv_cold_bcs  51.9    88.7    73.6    2          95.0
ss_hv_cold_bcs  51.2    97.4    101.4   2          142.5
ff_lv_hot_wcs   52.0    95.0    86.5    2          101.8
==============  ======  ======  ======  =========  ==========

Every crossing meets the specification's duty limits of 40 to 60% at
1.25 GHz, and the divider divides by two at 1.8 GHz at each. The swing at
1.25 GHz is at least 95.4%, above the specification's 90% (a row set at
the typical corner). At 1.8 GHz the swing falls to 84.5% at ss_lv_hot,
which no row of the specification judges. At 1.8 GHz the buffer draws
73.1 to 106.4 uA, the most at ff_hv_hot, against the budget of 75 uA
(section 4).
