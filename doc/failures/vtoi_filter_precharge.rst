==============================================
vtoi: precharge of the turn-on filter
==============================================

What failed
-----------
Five forms of the turn-on filter and its timer failed before the one
that the converter holds. The runs were made with a copy of
vtoi_start.sp that saves the filter's nodes, outside the project's
testbenches, at VCTRL 0.55 V.

1. CF 0.5 pF with a timer at 10 uA into about 1 pF released PC at 52 ns
   at tt, while the RREF node with CF was still 4 mV low. VREFF was left
   6.6 mV below VREF.
2. CF 0.5 pF with the timer at half that speed released at 70 ns at
   ss_lv_cold, where the RREF node with CF settles with a time constant of
   about 16 ns. VREFF was left 17 mV low.
3. CF 0.3 pF with the release at 99 to 118 ns left VREFF within 1 mV before
   the release, but the release itself moved VREFF by -1.7 mV at tt.
4. With the dummy added, a timer of 5 uA into 1.5 pF and a plain inverter
   on TMR raised power_1g8 from 492.5 to 502.3 uW in the CI run of the
   macro at tt, against the limit of 500 uW.
5. A timer that started when the turn-on mirror ran kept CT charged over a
   power-down, so a second power-up 200 ns later had no precharge and left
   VREFF 19 mV low at ss_lv_cold. On a supply ramp of 300 ns it released
   before VDD was final and left VREFF 33 mV low. Both were found by a
   review of the design, with runs made outside the project's testbenches.

Cause
-----
The precharge charges CF from the RREF node, 20 uA into about 20 kOhm, so
CF sets that node's time constant, and the release must wait about seven
of them at the slowest corner. The timer's threshold is half of VDD, so
it releases earliest at 1.08 V. At release, SW's channel charge and its
gate coupling fall on CF alone. The tune testbench reads power from 60 to
100 ns, before the release, so the timer's charging current and the
current through the inverter while TMR crossed its threshold slowly were
counted. A timer started by the mirror cannot tell a final VDD from a
rising one, and nothing discharged CT when VDD fell.

Fix
---
CF is 0.3 pF, which costs 0.4 dB of the filter's gain against 0.5 pF in
the model at tt (bias term -74.4 against -74.9 dBc/Hz with 0.5 pF). CT
releases PC at 100 ns at ss_lv_cold and 111 ns at tt, once the RREF node
with CF has settled. The dummy SWD, half of SW with both ends on VREFF,
is driven by PCB and takes back SW's charge, so
the release moves VREFF by about 0.3 mV. The timer runs at about 1.2 uA
into a smaller CT, and TMR drives a long inverter that draws little while
TMR crosses its threshold, followed by two small ones for sharp PC and
PCB edges. The converter then draws about 2 uA more from 60 to 100 ns
than at DC, and power_1g8 is 494.7 uW at tt
(``signoff sim signoff/gusring.toml tune --corner tt --at ftarget=1.8e9
--at rng=1``).

The timer now starts when RSTB rises, and MR holds CT empty while RSTB
is low. With RSTB held low until VDD is final, as a power-on reset holds
it, power-cycle and slow-ramp runs of vtoi_start leave VREFF within
0.20 mV of VREF (V-to-I note, section 6.1). RSTB released before VDD is
final still gives an early release.
