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
     - Each position gets its own delay table from a chain that unrolls the
       ring with the buffer input and its dummy in place.
     - Not covered yet: the model is not built (pending model_agrees).
   * - R7
     - A single row in ring order sends node 5 back four pitches, lengthening
       CS5's rise and the period by about 9%.
     - serious
     - Row order 1, 5, 2, 4, 3; schematic wire loads from the placed lengths.
     - Schematic wire loads in the core. The extracted sweep and tune are not
       built yet (the core is not drawn).
   * - R8
     - Node 4's duty error a_CSI - a_CS/2 is not zero.
     - minor
     - The buffer taps node 2 and node 4 carries an equal dummy input.
     - tune at four corners (duty_1g25).
   * - R9
     - Kit slow Liberty: at a 0.45 ns period the divider's feedback path
       leaves setup slack near or below zero.
     - serious
     - SDC period 0.50 ns.
     - Not covered yet: the divider's RTL and flow are not built (pending
       div2 rows).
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
     - The macro benches are to use the flow's final gate netlist, with its
       routed wire loads, as ckdiv2 once the flow exists.
     - Not covered yet: the divider's RTL and flow are not built; listed as
       pending.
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
     - The converter's top current is an IREF ratio set so that the top at
       ss_lv_cold is 1.80 GHz; the ring is slower per microamp there than
       at ss_hv_cold.
     - startup at Vctrl = VDD (startup_all); sweep at ss_lv_cold
       (hi_covers_top).
   * - F2
     - The ring of the plan could not reach 1.8 GHz at ss_lv_cold with
       VSG(P0a) held to 0.72 V, nor the power budget at tt.
     - serious
     - A small P0a at up to 0.86 V of VSG with a large mirror gain, and a
       low-headroom converter output; power stays over its limit.
     - Ring-only bench at four corners; tune at 1.8 GHz (power_1g8,
       pending).
   * - F3
     - VREF and the converter's mirrors near weak inversion spread IIN by
       20% sigma at the operating point.
     - serious
     - Not fixed yet.
     - mc (mc_sigma, pending); the converter's own mismatch bench.
   * - F4
     - The converter's exponential turn-on and slow fold put the peak Kvco
       near turn-on above 8 GHz/V at tt and the slow corners.
     - serious
     - Not fixed yet.
     - sweep at four corners (kvco rows, pending).
   * - F5
     - The bias nodes VBP and VBN follow the ring and close a second loop
       through every stage.
     - minor
     - The loop-gain bench holds them with bench capacitors, so its figure
       is the ring's own loop; the coupling itself is left open.
     - loopgain at four corners (loop_gain).
