.. ============================================================================
.. design_review.rst - review findings and the runs that cover them
.. ============================================================================

gusring design review
=====================

1. Findings of the plan review
------------------------------

The plan was reviewed before design work, by reading and arithmetic, against
the specification and the locked limits. The following table keeps each
finding with its failing case, its severity, the fix taken and the test or run
that covers it in this project. "Not covered yet" means that no test or run of
the project exercises the finding today.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow corner: with the tops taken as floor plus slope times (0.8 V less
       V_on), MN1's VGS still rises about 70 mV from turn-on to the top
       current, so the high range tops out near 1.72 GHz.
     - fatal
     - The turn-on is referenced to IREF times rppd and the top current is
       bounded by an IREF-referenced current, so both band ends are current
       ratios.
     - The V-to-I bench at four corners (V_on and the Vctrl of the top
       current, in the V-to-I note); sweep at four corners (coverage rows).
   * - R2
     - The slow corner at 1.08 V and the fast one at 1.32 V are the mild
       sides, because frequency at a fixed current falls about as 1/VDD.
     - serious
     - Corners cross process with supply: tt, ss_lv_cold, ss_hv_cold,
       ff_lv_hot.
     - Every row at the four corners in signoff/gusring.toml. The crossings
       run is not built yet and is listed as pending.
   * - R3
     - Fast corner, high range near 0.8 V: the steepest step, not the mean
       slope, is limited, and reaches 7.9 to 8.1 GHz/V.
     - serious
     - Peak Kvco is budgeted from the converter's transfer at ff_lv_hot.
     - sweep at ff_lv_hot (hi_kvco_max).
   * - R4
     - ss_lv_cold: the PMOS loads leave saturation and the inverter stages'
       pull-down trip point rises, so frequency per unit current falls below
       typical.
     - serious
     - k is measured per corner by the ring-only bench before the converter
       is sized; the trip point is held 0.1 V under VDD less the load
       overdrive.
     - Ring-only bench at four corners, with the trip-point margins, recorded
       in the core note. k at ss_lv_cold came out near 0.8 of tt, and the
       converter's top current was set from it.
   * - R5
     - Slow corner, 0.30 to 0.35 V: on the floor plateau the frequency moves
       by about 0.5 MHz/V, which fails a monotonic bar of 1 MHz/V taken over
       every step.
     - serious
     - Kvco is computed only over the 25 mV steps that overlap the required
       band.
     - test_kvco_leaves_out_plateau_below_band; sweep at four corners.
   * - R6
     - One td_CS and one td_CSI from the middle of an open chain miss CS1,
       CS5 and the loaded tap node by 2.5% of the period or more.
     - serious
     - Each position gets its own delay table from the macro's core run as
       a ring, with the buffer input and its dummy in place. An open chain
       was tried first and lost node 5's short pulse near the floor, where
       node 5 is high for only 10 to 40% of the period (model note).
     - model_fit on the extracted core: err_pct 0.49%, 0.53% and 0.65% at
       tt, ss_lv_cold and ff_lv_hot (model note, section 3).
   * - R7
     - A single row in ring order sends node 5 back four pitches, lengthening
       CS5's rise and the period by about 9%.
     - serious
     - Row order 1, 5, 2, 4, 3 in the drawn core, where no ring wire spans
       more than two pitches of 3.18 um.
     - The core is drawn in that order (layout/vco_core.py, make layout),
       signoff/core.toml passes DRC, LVS and the core_osc bench on the
       extracted core (signoff run signoff/core.toml, SIGNOFF PASS, area
       1585 um2), and every macro bench of signoff/gusring.toml simulates
       the extracted core.
   * - R8
     - Node 4's duty error a_CSI - a_CS/2 is not zero.
     - minor
     - The buffer taps node 2 and node 4 carries an equal dummy input.
     - tune at four corners (duty_1g25).
   * - R9
     - Kit slow Liberty: at a 0.45 ns period the divider's feedback path
       leaves setup slack near or below zero.
     - serious
     - SDC period 0.50 ns. The flow maps the flip-flop so that Q_N drives
       D directly, because an inverter in that loop missed setup by 27 ps
       at the slow corner.
     - div2_flow (signoff/gusring.toml): worst setup slack 0.032 ns at the
       slow corner and hold slack 0.120 ns at the fast corner, with the 5%
       derate, and no violation (divider note).
   * - R10
     - Slow corner, high range, Vctrl above 0.84 V: the VCO passes the
       divider's toggle rate and the loop cannot recover.
     - serious
     - The top current is bounded; the transistor divider is shown at
       Vctrl = VDD in both ranges at every corner.
     - startup at Vctrl = VDD, four corners (startup_all).
   * - R11
     - Power at 1.8 GHz with the divider on VDD is about 545 uW.
     - serious
     - The divider has its own supply VDDD and is reported apart.
     - tune at 1.8 GHz (power_1g8), VDDD power printed beside it.
   * - R12
     - tune at the slow corner: a secant search started on the floor plateau
       steps above VDD and voids the run.
     - minor
     - 0.3 and 0.8 V are evaluated first, then regula falsi inside the
       bracket; an unbracketed target gives the extrapolated Vctrl.
     - test_flat_then_rising_curve_converges_inside_bracket and the two
       extrapolation tests; tune at four corners.
   * - R13
     - CI time left out the fault reruns and the core's DRC, LVS and
       extraction.
     - minor
     - Faults aimed at short rows; one stepped transient per range.
     - CI's wall time, recorded in the README.
   * - R14
     - The mean stage delay for 2.9 GHz was given as 36 ps (it is 34.5 ps).
     - minor
     - Corrected in the frequency plan.
     - None needed.

2. Cases from a second review
-----------------------------

A second reading of the plan raised the cases in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Case
     - Fix
     - Covered by
   * - S1
     - The divider in startup_all is the hand netlist, while the routed one
       from the flow may carry an inverter and buffers in its feedback and is
       only timed at 0.50 ns. A routed path of 490 ps passes timing while the
       VCO at Vctrl = VDD runs at 465 ps at ss_lv_cold.
     - spice/ckdiv2.sp is written from the flow's final gate netlist and
       its routed parasitics by gusring/netlist.py, and div2_flow fails when
       the committed file differs from what the flow has just routed. The
       routed divider follows the clock to 1.9 GHz at ss_lv_cold.
     - startup_all at the four corners with the routed divider (division by
       two at Vctrl = VDD, 1.811 GHz at ss_lv_cold), and startup at VDD at
       ss, 1.08 V, 85 C (1.910 GHz).
   * - S2
     - A standing current subtracted from MN1's drain leaves the turn-on at
       VGS(I0) + I0 R1, so the threshold's spread remains.
     - That circuit is not used. The converter is a degenerated NMOS pair
       whose reference gate sits at a current from IREF times rppd; a short
       DC run of the rejected circuit gave V_on of 0.393 V at tt and
       0.282 V at ff_lv_hot.
     - V-to-I bench at four corners (V-to-I note, sections 3 and 4).

3. Findings of the first cut
----------------------------

Building the blocks raised the cases in the following table. Each has a
note of its own in doc/failures/.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The kit flip-flop divides correctly only up to about 1.92 GHz at
       ss_lv_cold, so the high range's top there must lie between 1.8 and
       1.92 GHz.
     - serious
     - The converter's top current is an IREF ratio. The lighter buffer of
       the second cut lowered the divider's limit to about 1.85 GHz, and the
       top keeps rising by 3% from 0.8 V to VDD, so the tail is trimmed to
       1.811 GHz at VDD and the high range reaches 1.760 GHz at 0.8 V
       there, short of 1.8 GHz (pending, with three attempts).
     - startup at Vctrl = VDD (startup_all, met everywhere); sweep at
       ss_lv_cold (hi_covers_top, missed).
   * - F2
     - The ring of the plan could not reach 1.8 GHz at ss_lv_cold with
       VSG(P0a) held to 0.72 V, nor the power budget at tt.
     - serious
     - A small P0a at up to 0.86 V of VSG with a large mirror gain, and a
       low-headroom converter output. The second cut's bias path, a lighter
       buffer, a VREF mirror of ratio 2 and a drawn core with short ring
       wires bring the power to 492.5 uW with the routed divider, and
       494.7 uW with the turn-on filter.
     - Ring-only bench at four corners; tune at 1.8 GHz on the extracted
       core (power_1g8, met).
   * - F3
     - VREF and the converter's mirrors near weak inversion spread IIN by
       20% sigma at the operating point.
     - serious
     - The converter's second cut (V-to-I note), with VREF from 20 uA
       through a PMOS mirror on 0.2 V of rppd degeneration and no fold.
     - mc on the extracted core (mc_sigma 0.0279 over 30 samples at tt,
       Vctrl 0.4587 V, against 0.03; before the turn-on filter 0.0270, and
       0.0266 with every block from its schematic), and the converter's own mismatch bench (vtoi_mc, 2.93%
       of IIN at 0.5 V).
   * - F4
     - The converter's exponential turn-on and slow fold put the peak Kvco
       near turn-on above 8 GHz/V at tt and the slow corners.
     - serious
     - The converter's second cut (V-to-I note), a degenerated pair with no
       fold whose turn-on follows VREF and whose top is bounded by the tail.
     - sweep at four corners on the extracted core. The peak Kvco is
       6.04 GHz/V in the high range (ss_hv_cold, 5.92 at tt) and
       3.57 GHz/V in the low range (ss_hv_cold), against 8, and at most
       7.24 GHz/V at the crossings (ff_lv_cold, make crossings) before the
       turn-on filter and 7.15 GHz/V with it. The CI sweep with the filter
       gives 5.99 GHz/V (ss_hv_cold) and 3.55 GHz/V (ss_hv_cold).
   * - F5
     - The bias nodes VBP and VBN follow the ring and close a second loop
       through every stage.
     - minor
     - The loop-gain bench holds them with bench capacitors, so its figure
       is the ring's own loop; the coupling itself is left open.
     - loopgain at four corners (loop_gain).

4. Findings of the first cut's review
-------------------------------------

The first cut's review raised the cases in the following table, of which C1
to C6 were measured on the first cut and C7 to C10 are arithmetic on its
netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A noise run at 1 MHz (tt, high range, Vctrl 0.5035 V), with the
       converter sinking IIN from the bank's own P0a through a 0 V meter,
       gave 48.8 pA/rtHz on 19.3 uA. With alpha about 0.7 the FM relation
       gives about -56 dBc/Hz at 1 MHz for the bias path alone, against the
       specification's -80 dBc/Hz in all. MP1, MN4 and MP2 (the VREF chain)
       give about two thirds of it, followed by MPA, MPB and MN2.
     - fatal
     - The second cut has no fold, a VREF of 20 uA on 0.2 V of
       degeneration, and a filter at MNR's gate that takes the VREF chain
       20 dB below P0a. Its bias path still misses the -82 dBc/Hz of C10
       (V-to-I note, section 8).
     - biasnoise (bench/vtoi.toml, -74.0 dBc/Hz at tt) for the bias path,
       and model at tt for pn_1m (-73.0 dBc/Hz, missed, three recorded
       attempts).
   * - C2
     - The transfer is S-shaped. The turn-on spreads from 0.37 to 0.48 V
       and the pair saturates at 0.73 to 0.76 V, so less than half of the
       control window tunes. 1.25 GHz at tt sits on the Kvco peak
       (9.2 GHz/V at 0.50 V), and that slope multiplies the converter's
       mismatch and noise.
     - serious
     - A degenerated pair (R1 0.9 kOhm) whose turn-on follows VREF and whose
       top is bounded by the tail. V_on lies at 0.303 to 0.391 V over the
       four corners and the peak slope at 167 to 187 uA/V.
     - vtoi (bench/vtoi.toml) at four corners, and sweep at four corners on
       the extracted core (hi_kvco_max 6.04 GHz/V, lo_kvco_max
       3.57 GHz/V).
   * - C3
     - Small branches carry gain. The fold copies at most 4 uA into IIN at
       a gain of 11, and VREF is built from 2 to 5 uA in weak inversion.
       The relative noise and mismatch of a branch survive every mirror
       after it.
     - serious
     - No fold. MN1 sinks IIN straight from the drain of the P0a diode.
       VREF is built from 20 uA through mirror units of 2.5 uA at l=2 um
       and a PMOS mirror with 0.2 V of source degeneration.
     - vtoi and vtoi_mc (bench/vtoi.toml).
   * - C4
     - VBP and VBN ripple by 33 and 28 mV peak to peak in the macro at
       1.25 GHz, tt. The loop-gain bench holds both with 1 uF bench
       capacitors. They must be decoupled in the core or the ripple shown
       harmless, and the loop-gain bench should use the core's own bias
       network where it can.
     - serious
     - MOS decoupling in the bank, about 0.2 pF on VBP (CP) and 0.1 pF on
       VBN (CN), drawn at the core's right end. On the extracted core at
       1.25 GHz, tt, the ripple fell from 29 and 21 mV to 13 and 9 mV, and
       the load-copy bandwidth stays at 42 MHz or more at every corner and
       crossing. The loop-gain bench still holds VBP and VBN with bench
       capacitors, because its Tian probe needs the feedback wire, which
       the drawn core does not bring out, so that part stays open.
     - ripple (bench/macro.toml, tt); vtoi bandwidth at four corners and
       the crossings; loopgain at four corners (loop_gain at least 16645,
       with the bias nodes held).
   * - C5
     - bench/mc.sp held the tune result (0.5035 V) as a constant. It must
       be refreshed with every change that moves the 1.25 GHz point, and
       the bench must name the run that gave it.
     - minor
     - bench/mc.sp, bench/biasnoise.sp and bench/ripple.sp run at Vctrl
       0.4587 V, which tune found for 1.25 GHz at tt in the high range on
       the extracted core with the bias decoupling, and their headers name
       the tune command.
     - mc (signoff/gusring.toml), with mc_sigma 0.0279 at that point.
   * - C6
     - P0a (0.23 um2) sets every stage current, so its threshold mismatch
       alone is worth about 2% of frequency. It needs its own share of the
       mismatch budget.
     - serious
     - P0a is 3.6/0.3 um, ng=2 (1.08 um2), which halves its threshold
       sigma.
     - core_mc (bench/core.toml) counts P0a in the core's share (2.19%),
       and mc gives mc_sigma 0.0279. P0a's own share is not run apart.
   * - C7
     - The bank's N branch, P1 (0.036 um2) and N0 (0.075 um2) at about
       3 uA, is copied 40 times into the NMOS sources of both inverter
       stages. Threshold sigmas of 11.6 and 14.2 mV give about 20 to 25% of
       current sigma, common to two of the ring's ten edges, which is about
       3% of frequency sigma on its own. The N branch must run at a larger
       share of IIN on devices of 1 um2 or more.
     - serious
     - P1 is 2/1 um (2 um2) at about 0.2 of P0a's current, and N0 is
       1.6/2 um (3.2 um2).
     - core_mc (bench/core.toml, 2.19%), and mc on the extracted core
       (mc_sigma 0.0279).
   * - C8
     - The meter between the converter and the bank reads only the
       converter's noise, because P0a, P1 and N0 put their noise on VBP and
       VBN and not through the meter. The bias path's FM must be measured
       on a copy of a stage's load current, or as the noise of VBP and VBN
       through the stages' gm, so that the bank is counted.
     - serious
     - bench/biasnoise.sp sums the noise of three stage copies (a CS load
       copy and two inverter copies), each weighted by its alpha over its
       DC current.
     - biasnoise (bench/vtoi.toml). The split of alpha between the three
       copies is the first cut's and has not been run again (V-to-I note,
       section 8).
   * - C9
     - A turn-on reference of about 0.45 V from a current through rppd
       needs hundreds of microamps to be quiet enough unfiltered. Filtered
       at 5 to 10 uA it needs 16 to 24 pF and takes 6 to 9 us to settle,
       and a macro bench of 100 ns then starts with VREF near 40 mV (the
       high range would read about 2.3 GHz at Vctrl 0.3 V). A filtered
       reference needs a fast precharge at power-up, and its mirrors about
       ten times the area (or 0.45 V of overdrive) to keep V_on within
       about 3 mV sigma.
     - serious
     - VREF is 20 uA through rppd, filtered at MNR's gate by 4.4 MOhm and
       0.3 pF with a timed precharge (V-to-I note, sections 1 and 6). The
       mirror area was not raised, because VREF's mismatch is not filtered.
     - biasnoise (bench/vtoi.toml, VREF chain at -99.7 dBc/Hz or less a
       device), vtoi_start at four corners (settled within 45 ns), and
       startup at every corner in the macro.
   * - C10
     - A bias path at -84 dBc/Hz would need about 2.5 to 3 times the first
       cut's IIN and leave no power for the ring. The budget is therefore
       -82 dBc/Hz for the bias path and -88 dBc/Hz for the ring (gusring
       architecture, section 13), and ring and buffer give back about
       70 uA at 1.8 GHz.
     - serious
     - Budget split as stated. The bias path misses -82 dBc/Hz and the
       ring -88 dBc/Hz, and the phase-noise row, judged by the model, is
       missed with three recorded attempts (failure note on the model's
       phase noise).
     - biasnoise (bench/vtoi.toml, -74.0 dBc/Hz from the bias path at tt),
       model at tt (pn_1m, bias term -74.4 and ring term -78.7 dBc/Hz),
       and tune at 1.8 GHz on the extracted core (power_1g8 at tt).

5. Findings of the converter plan's review
------------------------------------------

The plan of the converter's second cut, which then filtered VREF below
1 MHz and precharged it at power-up, was worked through at its worst
corners by reading and arithmetic, which raised the cases in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The planned precharge boosts were fed from the very nodes that they
       were to speed up, so they could not precharge them.
     - fatal
     - The filter that the converter later gained is precharged from the
       RREF node itself through a switch across the filter resistor, with
       no boost. The RREF node with CF settles in about 10 ns.
     - vtoi_start at four corners (bench/vtoi.toml), and the release
       figures in the V-to-I note, section 6.1.
   * - V2
     - The precharge pulse vanished for supply ramps slower than about
       0.5 us, which left the filtered VREF to settle over microseconds.
     - serious
     - The filter's timer starts when RSTB rises and is held at its start
       while RSTB is low, so a slow ramp under a power-on reset precharges
       fully. RSTB released before VDD is final still gives an early
       release, which the datasheet's operating conditions rule out.
     - vtoi_start with 1 us ramps (ss_lv_cold, ff_lv_hot) and a 10 us ramp
       (tt), RSTB released 6 ns after the ramp (V-to-I note, section 6.1).
   * - V3
     - The plan's device table gave branch currents that did not add up
       between rows.
     - minor
     - Corrected in the device table of the V-to-I note, section 2.
     - None needed.
   * - V4
     - The plan took alpha (d ln f / d ln IIN) as 0.70, where the ring
       table gives 0.653.
     - minor
     - Used in the trim.
     - sweep at four corners on the extracted core (coverage rows).
       hi_covers_top is missed at ss_lv_cold (1.760 GHz against 1.8).
   * - V5
     - The range ratio should be about 1.7, not the plan's figure.
     - minor
     - Used in the trim. The range ratio is set by P0b (2.6/0.13 um,
       ng=2).
     - sweep at four corners on the extracted core, in both ranges.
   * - V6
     - The plan's bandwidth was taken with a stand-in P0a. With the real
       P0a diode and its level shift it must be shown again.
     - serious
     - Shown again with the real P0a, RS and CS. The load copy's -3 dB
       point is at least 118 MHz from Vctrl 0.3 to 0.7 V at the four
       corners (MN1 is off at 0.3 V at ss_hv_cold).
     - vtoi (bench/vtoi.toml), V-to-I note, section 5.
   * - V7
     - P0a's headroom at ff_lv_hot at the floor current was not shown.
     - serious
     - Shown. At ff_lv_hot on the floor P0a sits on its VDSAT in the high
       range (-1 mV) and 35 mV inside it in the low range, where it carries
       5 uA in weak inversion and raises the mirror gain slightly.
     - vtoi (bench/vtoi.toml), V-to-I note, section 4. The sweep's figure
       at 0.3 V includes the effect.
   * - V8
     - The rppd mismatch coefficient (about 1.5 %um) makes short rppd
       references spread, and rhigh was considered.
     - serious
     - rppd is kept, with long references (RREF 0.5/35 um, RP1 and RP2
       0.5/20 and 0.5/40 um). R1 (1/3.5 um) is the shortest.
     - vtoi_mc (bench/vtoi.toml, 2.93% of IIN at 0.5 V), and mc on the
       extracted core (mc_sigma 0.0279). rhigh is used only for RF, the
       turn-on filter's resistor, which carries no current.

6. Findings of the turn-on filter's review
------------------------------------------

The turn-on filter and its precharge, added to the converter after its
second cut, were worked through by a reviewer with no part in them, from
the requirements and the change alone, with runs of the reviewer's own at
the four corners. The cases are given in the following table, with the
fixes made after it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Nothing discharged the timer's capacitor when VDD fell. After 200 ns
       at 0 V at ss_lv_cold the second power-up had no precharge, and VREFF
       stayed 19 mV low (IIN 1.7% high at VCTRL 0.55 V).
     - serious
     - MR holds TMR at VSS while RSTB is low, and RSTB must fall before
       VDD does.
     - vtoi_start with cycle = 1 (bench/vtoi.toml) at four corners,
       VREFF within 0.20 mV of VREF.
   * - T2
     - The timer started when the mirror ran, so ramps from about 150 ns
       released early: 33 mV low after a 300 ns ramp at ss_lv_cold, and
       IIN 19% high at the end of a 1 us ramp at ff_lv_hot.
     - serious
     - As V2. The timer starts at RSTB's rise.
     - As V2.
   * - T3
     - RF's own noise (-82.5 dBc/Hz at tt) was counted in the bias path's
       total but missing from its table, and the note overstated the
       filter's gain.
     - minor
     - Listed. CF is not raised, because the precharge would slow.
     - biasnoise (bench/vtoi.toml, fm_rf_dbc).
   * - T4
     - Each sweep step couples into VREFF, which climbs 11 to 14 mV by
       0.8 V, so the sweep's step slopes are 0.98 to 1.11 times an
       unfiltered converter's at ff_lv_hot, not only lower.
     - minor
     - The converter note says so. No row fails.
     - vtoi (doublet_pct), sweep and model_fit in the macro's sign-off.
   * - T5
     - The timer drew about 2 uA in the benches' power window, not the
       0.7 uA that the note gave.
     - minor
     - Corrected. power_1g8 includes it.
     - tune at 1.8 GHz in the macro's sign-off.
   * - T6
     - The release falls inside the sweep's first plateau, not before it.
     - minor
     - Corrected. The release moves VREFF by under 1 mV for a few ns.
     - sweep in the macro's sign-off.

7. Findings of the phase-noise plan's review
--------------------------------------------

The plan that takes phase noise down by every lever of the topology
(architecture, section 14) was read against the landed design and worked
through with copies of the converter's own testbenches. The cases are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - N1
     - On a fresh clone, ``make sim CORNER=tt RANGE=hi`` stopped at once,
       because no target drew the core before the macro benches asked for
       build/gds/vco_core.gds.
     - serious
     - sim, sweep, mc and model draw the core first. Continuous
       integration runs ``make sim CORNER=tt RANGE=hi`` on its clean clone
       before ``make check``.
     - .ci/run
   * - N2
     - The pending reason of pn_1m priced only scaling the design up. Area,
       length, degeneration and current reallocation were not tabled.
     - serious
     - One record an attempt, and the lever table with each lever's share,
       headroom, bandwidth, current and area (fourth attempt), with the
       fold priced on the block testbenches.
     - failure notes on the model's phase noise, its four attempts and the
       folded input
   * - N3
     - MN1's headroom at 0.8 V, ss_lv_cold, caps the in-topology levers at
       about -78.4 dBc/Hz, and -80 needs MN1's drain off VBP.
     - fatal
     - Column A built to -76.7 dBc/Hz on the schematic. The fold was
       priced and not built, because it meets neither pn_1m nor power_1g8.
     - vtoi at four corners (headroom), biasnoise and model at tt
   * - N4
     - Degenerating P0a drops the Vctrl-to-load bandwidth at ff_lv_hot_wcs
       below 30 MHz.
     - serious
     - P0a is not degenerated. Its larger gate added load on VBP instead
       (finding B4).
     - vtoi at ff_lv_hot_wcs (crossings)
   * - N5
     - An RC on the IREF mirror gate line adds its own noise and slows IIN
       at start-up.
     - serious
     - Not used. MN2's share is lowered by mirror units at l=3 um.
     - vtoi_start at four corners
   * - N6
     - A quarter-current turn-on chain leaves VREFF low at the precharge's
       release at ss_lv_cold.
     - serious
     - Tried with a replica leg and dropped, because VREFF still ended
       14 mV low. The turn-on chain keeps its current, and MP1 runs at a
       quarter of MP2 instead.
     - vtoi_start at four corners, VREFF at release
   * - N7
     - The plan's power split summed wrongly and mixed sources.
     - minor
     - The split is taken from one testbench run.
     - split at 1.8 GHz, tt
   * - N8
     - ``make crossings`` ran neither the tune nor the startup bench, so
       duty, swing and the divider at VDD were held at no crossing.
     - serious
     - Tune at 1.25 GHz and startup at 0.3 V and VDD run at every
       crossing in both ranges, each as its own call, and the tables give
       signoff's verdict on each row whose conditions are the run's.
     - make crossings

8. Findings of the new bias path's review
-----------------------------------------

The new converter, bank and CS loads of the phase-noise levers were read
by a reviewer with no part in them, against the specification and the
plan, before they were merged. The reviewer worked the cases by arithmetic
and single testbench runs on the schematic. The cases are given in the
following table, with the fixes made after it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Power at 1.8 GHz, tt: the bank's current rose from 43.4 to
       56.3 uA and the ring's by 3 uA, so the drawn core would read about
       505 uW against 500 uW.
     - fatal
     - The bank's N branch (P1 and N0) runs at half its current, with
       VBN's decoupling halved to keep its pole. A turn-on chain at half
       its current was tried and dropped (failure note on the half-current
       turn-on chain).
     - tune at 1.8 GHz, tt (power_1g8); split at tt
   * - B2
     - At 28 tail units the top at 0.8 V and the divider's limit at VDD,
       ss_lv_cold, each lie within about 1% of the top current's own
       mismatch.
     - serious
     - The divider's clock pin is buffered by a kit buffer, which raises
       its top toggle rate at ss_lv_cold from 1.913 to 1.939 GHz on its
       testbench, and the tail is at 31 units, which puts the top at
       0.8 V 2% above 1.8 GHz and the clock at VDD 3.5% under the
       divider's limit at ss_lv_cold.
     - sweep and startup at VDD at ss_lv_cold (sign-off), ss_lv_cold_bcs
       and ss_lv_hot (crossings)
   * - B3
     - P0a moved to l=1.4 um while P0b, P1 and the inverter stages'
       sources did not, so the high-to-low current ratio is 2.16 at
       ss_lv_cold and 3.06 at ff_lv_hot against a frequency ratio near
       1.8.
     - serious
     - Not fixed. Every coverage row of the low range holds at every
       corner, but the ratio tracks worse over corners. P0b at P0a's
       length with the ratio set by width is the fix, and it needs the
       power margin that the N branch bought. It is listed on
       signoff/pending.
     - sweep in both ranges at every corner and crossing
   * - B4
     - The Vctrl-to-load bandwidth at ff_lv_hot_wcs fell to 29.4 MHz at
       0.31 V, because P0a's gate adds about 0.15 pF to VBP.
     - minor
     - VBP's MOS decoupling cut from 20 to 13 um2. The bandwidth is
       36.1 MHz at 0.30 V, and VBP ripple rose from 15.1 to 17.4 mV.
     - vtoi at ff_lv_hot_wcs (AC levels from 0.30 V); ripple at tt
   * - B5
     - Four comments no longer matched the circuit (RPT, the inverter
       stages' source length, P1's share, the level shift).
     - minor
     - Corrected.
     - none
