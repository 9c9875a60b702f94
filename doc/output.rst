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
``sg13g2_dfrbp_1`` with Q_N fed back to D, on its own supply pin VDDD. VDDD
must be tied to VDD's rail at the same voltage, as the macro is specified. With
VDDD below VDD the divider fails to divide at the top of the high range. The top
level (``gusring``) connects vtoi, vco_core, buf and ckdiv2 with the wire loads
between the blocks.

Three inverters invert node 2, which does not matter for a free-running clock.
On the buffer testbench, with symmetric input edges, the buffer's own duty
error at 1.25 GHz is 0.6 to 2.3 points. In the macro CKOUT carries the error
that node 2 brings from the ring as well, which puts the duty at 1.25 GHz at
52.0 to 59.2% over the corners and crossings (section 8).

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

All devices are sg13_lv at the minimum length of 0.13 um, each on two
fingers with a shared drain, as given in the following table. Inverter 1 is
kept small because its gate and crowbar load ring node 2, and inverter 3 is
as small as the divider's margin at ss allows (section 5).

=============  =========  =========  ===========================================
Inverter       NMOS w     PMOS w     Load
=============  =========  =========  ===========================================
1, node 2      0.6 um     0.3 um     fixed ring load, low threshold
2              0.3 um     0.6 um     kept small to load inverter 1 lightly
3              0.8 um     1.5 um     20 fF, divider clock pin, 4 fF wire
1, node 4      0.6 um     0.3 um     equal to inverter 1
gate pair      0.3 um     0.6 um     stands in for inverter 2 on the dummy
=============  =========  =========  ===========================================

Two fingers halve the drain junction on each switched node. The NMOS of
inverter 2 and the PMOS of inverter 1 then have 0.15 um fingers, whose
threshold sits on the kit's narrow-width edge, so the finger count moves
CKOUT's duty as well as the current. The PMOS of inverter 3 (1.5 um) is set
by the divider, which needs CKOUT's duty near 50% at the top clock at ss.
The cuts that were tried are listed in the design failure note on the
buffer's third current cut.

Inverter 1 is skewed to the NMOS (0.6 um against 0.3 um, the same gate
area as the former 0.3 and 0.6 um), so its threshold sits low and falls, as
a share of VDD, when the supply rises. Node 2 is high for only about 40% of
the period at ff and 1.32 V, and the low threshold brings CKOUT's duty at
1.25 GHz there down by 1.5 points, where a trim of inverter 2 or 3 acts as a
fixed delay and stops the divider at ss first (section 8).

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

The figures of this section up to the resized bias path, and those of
section 7, were made with inverter 1 at 0.3 and 0.6 um and were not rerun
for the skewed inverter 1, except where section 8 says so.

The buffer testbench drives node 2 from a pulse with 150 ps edges through
3 kOhm, and node 4 from the same pulse one fifth of a period later. CKOUT
drives 20 fF and a ckdiv2 instance on VDDD. Swing is the difference of the
levels at the middle of the high and low phases, and edges are 10 to 90%.
The following table gives the schematic figures at the four corners.

====================  ======  ==========  ==========  =========
Figure                tt      ss_lv_cold  ss_hv_cold  ff_lv_hot
====================  ======  ==========  ==========  =========
duty_pct, 1.25 GHz    50.6    52.3        50.9        51.0
swing_pct, 1.25 GHz   99.3    96.3        99.6        99.2
rise_ps               135     193         128         127
fall_ps               129     199         124         138
delay_ps              164     253         167         156
idd_1g25_ua           62.4    55.8        68.8        56.7
duty_1g8_pct          50.7    53.4        51.1        51.4
swing_1g8_pct         95.9    88.1        97.1        95.4
idd_1g8_ua            89.2    72.5        98.6        81.0
cin_n2_ff             1.6057  1.5089      1.5546      1.6682
cin_n4_ff             1.6055  1.5091      1.5542      1.6680
====================  ======  ==========  ==========  =========

The table was made by the following command.

.. code-block:: sh

   signoff sim bench/out.toml buffer --corner tt,ss_lv_cold,ss_hv_cold,ff_lv_hot --out DIR

The charge drawn from node 2 and from node 4 agrees to 0.03% at every
corner, so the dummy loads node 4 as the real path loads node 2.

Inside the macro, behind the extracted core of commit d7bbaf4, the figures
at the tune bench's found VCTRL are given in the following table. Duty and
swing are the tune bench's own, and the macro power is its VDD power at
1.8 GHz.

=========================  ======  ==========  ==========  =========
Figure                     tt      ss_lv_cold  ss_hv_cold  ff_lv_hot
=========================  ======  ==========  ==========  =========
duty_pct, 1.25 GHz         57.3    54.7        57.1        58.3
swing_pct, 1.25 GHz        102.9   101.6       103.1       102.6
macro power_uw, 1.8 GHz    488.2
=========================  ======  ==========  ==========  =========

They were made by the following commands, with F at 1.25e9 and 1.8e9, and
C at each other corner.

.. code-block:: sh

   signoff sim signoff/gusring.toml tune --corner tt --at ftarget=F --at rng=1 --out DIR
   signoff sim signoff/gusring.toml tune --corner C --at ftarget=1.25e9 --at rng=1 --out DIR

With the former buffer (all devices on one finger, inverter 3 at 0.8 and
1.6 um) the same runs gave a duty of 57.5% at tt and 58.5% at ff_lv_hot,
and 494.7 uW. The buffer itself draws
95.4 uA at 1.8 GHz, tt, in the macro, against 99.8 uA before, measured by a
zero-volt source in the buffer's supply on the deck of the tune bench's last
point. That is 15 uA over the 80 uA of the plan (gusring architecture,
section 14.4). The load alone (20 fF, the divider's clock pin and 4 fF of
wire) takes about 60 uA, and the cuts that would close the rest stop the
divider at ss (design failure note on the buffer's third current cut).

With the resized bias path (P0a 10/1.4 um, CS loads at 0.36 um, converter
tail at 28 units and a 12.5 uA floor), on a copy of the project holding
that converter, the tune bench gives a duty at 1.25 GHz of 58.0% at tt,
55.9% at ss_lv_cold and 58.8% at ff_lv_hot. At the eight crossings it
gives 56.0 to 59.1%, except 60.6% at ff_hv_hot, which is recorded in the
design failure note on the duty at high supply. There the macro draws
498.9 uW at 1.8 GHz, tt, split as given in the following table.

=================================  ========
Branch                             Current
=================================  ========
converter with IREF's 10 uA        43.4 uA
bank, IIN and floor through P0a    57.3 uA
ring with the N branch             219.6 uA
buffer                             95.4 uA
total                              415.8 uA
=================================  ========

The split was made with ``signoff sim bench/macro.toml split --corner tt
--at vctrl=0.58388``, at the VCTRL that the tune bench found for 1.8 GHz
(1.811 GHz in the split run). In the same copy the divider divides by two
at VCTRL = VDD at ss_lv_cold (1.804 GHz) and at the crossing ss_lv_hot
(1.815 GHz).

With VCTRL at VDD the divider divides by two at every corner, behind the
extracted core of commit d7bbaf4, as given in the following table.

==========  ======  =========  =========
Corner      VCTRL   CKOUT      div_ratio
==========  ======  =========  =========
tt          1.2 V   2.344 GHz  2
ss_lv_cold  1.08 V  1.814 GHz  2
ss_hv_cold  1.32 V  2.120 GHz  2
ff_lv_hot   1.08 V  2.558 GHz  2
==========  ======  =========  =========

The table was made by the following command, with V at each corner's VDD.

.. code-block:: sh

   signoff sim signoff/gusring.toml startup --corner C --at vctrl=V --at rng=1 --out DIR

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

Behind the present buffer the routed divider divides by two at 1.85 GHz at
ss_lv_cold on this testbench and not at 1.9 GHz (ratio 2.73), where behind
the former buffer it divided at 1.9 GHz and not at 1.95 GHz (ratio 2.73).
Inside the macro it still divides by two at VCTRL = VDD at every corner
(section 4), because there CKOUT's duty at the top clock at ss is set by
node 2 as well and sits nearer 50% than before. The runs were made by the
following command.

.. code-block:: sh

   signoff sim bench/out.toml divider --corner ss_lv_cold --at ftop=1.85e9,1.9e9,1.95e9 -j 2 --out DIR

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

``make crossings`` was run on the present circuit on 2026-12-26, and its
tables, every block bench and macro row included, are in the crossing
tables (gusring crossing tables). Every row of the specification holds
there. The tables below are kept for the runs that they name.

The buffer and divider testbenches were run at the crossings of the
specification's ranges (configuration bench/crossings.toml), on the
schematic, with the divider's routed gate netlist. The crossings are ss at
1.08 V and 85 C (ss_lv_hot), ff at 1.32 V and 85 C (ff_hv_hot), ff at
1.08 V and -40 C (ff_lv_cold), tt at 1.08 and 1.32 V (tt_lv, tt_hv), and
the passives swapped against the transistor corner (ss_lv_cold_bcs,
ss_hv_cold_bcs, ff_lv_hot_wcs). VDDD equals VDD at each. The buffer's
figures at 1.25 GHz are given in the following table, with duty and swing
in percent, edges and delay in ps and the VDD current in uA.

==============  =====  =====  =====  =====  =====  =====
Crossing        Duty   Swing  Rise   Fall   Delay  IDD
==============  =====  =====  =====  =====  =====  =====
ss_lv_hot       52.0   94.9   207    209    251    55.3
ff_hv_hot       50.2   99.9   97     103    116    71.6
ff_lv_cold      50.9   99.6   119    126    157    56.1
tt_lv           51.3   98.3   161    159    199    55.9
tt_hv           50.2   99.8   117    110    140    69.2
ss_lv_cold_bcs  52.3   96.7   188    194    247    54.3
ss_hv_cold_bcs  50.8   99.7   125    120    163    66.9
ff_lv_hot_wcs   51.0   99.1   130    141    159    58.2
==============  =====  =====  =====  =====  =====  =====

The figures at 1.8 GHz are given in the following table, in the same
units, with the divider clocked at 1.8 GHz (``ftop``) and its VDDD power
in uW.

==============  ======  ======  ======  =========  ==========
Crossing        Duty    Swing   IDD     div_ratio  VDDD power
==============  ======  ======  ======  =========  ==========
ss_lv_hot       52.9    85.5    71.0    2          95.4
ff_hv_hot       50.3    98.6    103.0   2          155.7
ff_lv_cold      51.3    96.9    80.4    2          98.7
tt_lv           51.6    92.2    78.0    2          96.6
tt_hv           50.2    97.8    99.4    2          147.6
ss_lv_cold_bcs  53.3    89.1    71.3    2          94.9
ss_hv_cold_bcs  51.1    97.4    95.9    2          142.6
ff_lv_hot_wcs   51.5    94.9    83.1    2          101.8
==============  ======  ======  ======  =========  ==========

The two tables were made by the following commands, with X the list of the
eight crossings.

.. code-block:: sh

   signoff sim bench/crossings.toml buffer --corner X -j 2 --out DIR
   signoff sim bench/crossings.toml divider --corner X --at ftop=1.8e9 -j 2 --out DIR

On the testbench the buffer's duty at 1.25 GHz is 50.2 to 52.3% at every
crossing, and the divider divides by two at 1.8 GHz at each. The swing at
1.25 GHz is at least 94.9%, above the specification's 90% (a row set at
the typical corner). At 1.8 GHz the swing falls to 85.5% at ss_lv_hot,
which no row of the specification judges. The macro's duty at the
crossings, which carries node 2's own error, is recorded by ``make
crossings`` with the macro's results and was not rerun for this buffer.

8. Duty at high supply
======================

Behind the buffer of section 3, with inverter 1 skewed to 0.6 and 0.3 um,
CKOUT's duty at 1.25 GHz in the high range, on the extracted core with the
resized bias path, is given in the following table. Before the skew the
same run gave 60.63% at ff_hv_hot.

==============  ======  ======
Corner          Duty    Swing
==============  ======  ======
tt              56.45   103.1
ss_lv_cold      53.16   102.1
ss_hv_cold      56.15   103.3
ff_lv_hot       57.32   102.7
ff_hv_hot       59.15   102.3
ss_lv_hot       52.00   100.5
ff_lv_cold      57.28   103.4
tt_lv           55.14   103.2
tt_hv           57.64   102.8
ss_lv_cold_bcs  53.48   102.8
ss_hv_cold_bcs  56.36   103.5
ff_lv_hot_wcs   57.14   102.6
==============  ======  ======

The rows were made by the following commands, the first for the four
corners and the second for the crossings.

.. code-block:: sh

   signoff sim signoff/gusring.toml tune --corner C --at ftarget=1.25e9 --at rng=1 --out DIR
   signoff sim bench/crossings.toml tune --corner C --at ftarget=1.25e9 --at rng=1 --out DIR

The duty is inside the specification's 40 to 60% everywhere, and inside 41
to 59% everywhere but ff_hv_hot, which stays 0.15 points over (design
failure note on the output-side duty trims). In the low range the tune
bench finds 1.25 GHz at ff_hv_hot only at VCTRL = 0.89 V, past its 0.8 V
window, so it gives no duty there, from the second command with rng=0.

The divider still divides by two inside the macro at VCTRL = VDD at
ss_lv_cold (1.799 GHz), ss_lv_cold_bcs (1.813 GHz) and ss_lv_hot
(1.810 GHz), from the following command at each. On the divider testbench at
ss_lv_cold with ``ftop`` at 1.9 GHz it divides by two (ratio 2.000), and its
search finds the top toggle rate at 2.003 GHz against 1.899 GHz with the
former inverter 1.

.. code-block:: sh

   signoff sim bench/crossings.toml startup --corner C --at vctrl=vdd --at rng=1 --out DIR
   signoff sim bench/out.toml divider --corner ss_lv_cold --at ftop=1.9e9 --out DIR

Note that ss_lv_cold is a corner of signoff/gusring.toml, and its start-up
run was made with that configuration.

The macro's VDD power at 1.8 GHz, tt, is 498.3 uW behind the skewed
inverter 1, 1.7 uW under the specification's 500 uW, from ``signoff sim
signoff/gusring.toml tune --corner tt --at ftarget=1.8e9 --at rng=1 --out
DIR``. The buffer's current was not cut further.

On the buffer testbench the skewed inverter 1 and its node 4 copy draw the
same charge, as given in the following table, from ``signoff sim
bench/out.toml buffer --corner tt,ff_lv_hot --out DIR``.

=====================  ======  =========
Figure                 tt      ff_lv_hot
=====================  ======  =========
duty_pct, 1.25 GHz     49.3    49.8
duty_1g8_pct           48.8    49.7
idd_1g8_ua             87.7    79.6
cin_n2_ff              1.6701  1.7304
cin_n4_ff              1.6699  1.7302
=====================  ======  =========
