# gusring

gusring is a two-range hybrid ring VCO hard macro for IHP SG13G2 at 1.2 V. It
clocks the clock-and-data-recovery PLL of a low-power optical-link receiver,
tuning 0.5 to 1.05 GHz in its low range and 0.95 to 1.8 GHz in its high range
with Vctrl between 0.3 and 0.8 V. A source-degenerated NMOS pair on rppd
turns Vctrl into a current above a turn-on reference that is filtered below
120 kHz and precharged at power-up, a floor current mirrored from the 10 uA reference
keeps the ring running below the pair's turn-on, and a bank of PMOS mirrors
biases a five-stage ring of common-source stages (1, 3, 5) and current-starved
inverters (2, 4). RNG switches the bank's ratio. A tapered inverter chain
drives CKOUT, and a kit flip-flop on its own supply VDDD divides it by two.
The core (ring and bank) is drawn by a script, and every macro bench
simulates its extracted netlist.

```
 VCTRL  IREF            RNG
   |     |               |
 +-v-----v-+   IIN   +---v----+  VBP, VBN  +---------------------------------+
 |  vtoi   |-------->|  bank  |----------->| ring: CS1 CSI2 CS3 CSI4 CS5     |
 +---------+         +--------+            +------+-------------+------------+
                     \____________ vco_core ______|_____________/
                                             node 2| node 4 (dummy)
                                            +------v-------------v--+  CKOUT
                                            | buf: three inverters  |---+---> 20 fF
                                            +-----------------------+   |
                                            RSTB, VDDD -->+-------------v--+  CKDIV2
                                                          |     ckdiv2     |------->
                                                          +----------------+
```

## 1. Results

The figures below are from `signoff run signoff/gusring.toml` in the
continuous-integration run (`bash .ci/run` on a clean clone) of 2026-12-26
on this machine, at the four corners, and from `make crossings` of the same
day at the eight crossings of bench/crossings.toml. The core (ring and
bank) is simulated from its extracted layout in every macro bench, the
divider from the flow's routed gate netlist, and the converter and buffer
from their schematics. The typical value is given with the worst figure
over the corners and crossings, and the margin is the worst figure's
distance from the limit. A row that is not met stands on signoff/pending
with its reason.

| Row | Limit | tt | Worst (corner or crossing) | Margin | Netlist | Status |
|-----|-------|----|----------------------------|--------|---------|--------|
| macro_tt, high range at Vctrl 0.55 V | 0.95 to 1.8 GHz | 1.696 GHz | 1.696 GHz (tt) | 0.104 GHz | extracted core | met |
| startup_all, CKDIV2 ratio at Vctrl 0.3 V and VDD, both ranges | 2 | 2 | 2 (every corner and crossing) | exact | extracted core | met |
| loop_gain, at the DC point, Vctrl 0.3 V | at least 1 | 4.6e4 | 2.4e4 (ff_lv_hot, low) | 2.4e4 | schematic (the probe needs the ring's wire) | met |
| lo_covers_top, low range at 0.8 V | at least 1.05 GHz | 1.197 GHz | 1.098 GHz (ss_lv_hot) | 4.6% | extracted core | met |
| lo_covers_bottom, low range at 0.3 V | at most 0.5 GHz | 0.305 GHz | 0.342 GHz (ff_lv_hot) | 0.158 GHz | extracted core | met |
| lo_at_0v3, low range at 0.3 V | at most 0.45 GHz | 0.305 GHz | 0.342 GHz (ff_lv_hot) | 0.108 GHz | extracted core | met |
| hi_covers_top, high range at 0.8 V | at least 1.8 GHz | 2.312 GHz | 1.812 GHz (ss_lv_hot); 1.838 GHz (ss_lv_cold) | 0.7% | extracted core | met |
| hi_covers_bottom, high range at 0.3 V | at most 0.95 GHz | 0.571 GHz | 0.749 GHz (ff_lv_hot) | 0.201 GHz | extracted core | met |
| hi_at_0v3, high range at 0.3 V | at most 0.85 GHz | 0.571 GHz | 0.749 GHz (ff_lv_hot) | 0.101 GHz | extracted core | met |
| lo_monotonic, least Kvco across the low band | at least 0.001 GHz/V | 1.70 | 0.954 (ss_lv_hot) | 0.953 GHz/V | extracted core | met |
| hi_monotonic, least Kvco across the high band | at least 0.001 GHz/V | 4.74 | 0.588 (ss_lv_hot) | 0.587 GHz/V | extracted core | met |
| lo_kvco_max, peak Kvco, low band | at most 8 GHz/V | 2.80 | 3.54 (ff_lv_cold) | 4.46 GHz/V | extracted core | met |
| hi_kvco_max, peak Kvco, high band | at most 8 GHz/V | 5.62 | 6.92 (ff_lv_cold) | 1.08 GHz/V | extracted core | met |
| hi_reaches_1g25, Vctrl for 1.25 GHz | 0.3 to 0.8 V | 0.4698 V | 0.532 V (ss_lv_cold) | 0.268 V | extracted core | met |
| hi_swing, CKOUT swing at 1.25 GHz | at least 90% of VDD | 103.1% | 100.4% (ss_lv_hot) | 10.4 points | extracted core | met |
| duty_1g25, CKOUT duty at 1.25 GHz, high range | 40 to 60% | 56.8% | 59.6% (ff_hv_hot); 57.6% (ff_lv_hot) | 0.4 points | extracted core | met |
| power_1g8, VDD power at 1.8 GHz | at most 500 uW | 492.6 uW | 492.6 uW (tt) | 7.4 uW | extracted core | met |
| power_1g8_stretch | at most 300 uW | 492.6 uW | | | extracted core | missed (stretch) |
| mc_sigma, frequency sigma over mean, 30 samples | at most 0.03 | 0.0240 | 0.0240 (tt) | 0.0060 | extracted core | met |
| div2_bench, div2_reset, RTL failures and unknowns | 0 | 0, 0 | | exact | RTL in Icarus | met |
| div2_setup, div2_hold, worst slack at slow and fast, 5% derate | at least 0 ns | | 0.032 ns setup (slow), 0.122 ns hold (fast) | 0.032 ns | routed gates | met |
| div2_route, violations after the flow | 0 | 0 | | exact | routed gates | met |
| pn_1m, estimated L(f) at 1 MHz from 1.25 GHz (model) | at most -80 dBc/Hz | -76.6 dBc/Hz | -76.6 dBc/Hz (tt) | 3.4 dB short | model, tables from the extracted core | missed, pending after four attempts |
| model_agrees, model against transistors, nine Vctrl points a range | at most 3% | 0.84% | 1.08% (ff_lv_hot) | 1.92 points | model and extracted core | met |

The low range does not reach 1.25 GHz inside the Vctrl window at any
corner, so the duty and swing rows are taken in the high range. The swing
is each cycle's peak less its trough, so CKOUT's overshoot of about 50 mV
puts it above 100%. The divider draws 139 uW from VDDD at 1.8 GHz at tt
(97 uW at 1.25 GHz), reported apart from the VDD figure, and its clock
buffer added about 19% to it. The phase-noise estimate sums a ring term of
-80.5 dBc/Hz and a bias-path term of -78.9 dBc/Hz (model note). The
mismatch row was run at 0.4699 V, the Vctrl of 1.25 GHz. A longer record
of 300 samples with the same seeds' scheme, `make mc SAMPLES=300` on the
same circuit outside CI, gave a sigma over mean of 0.0252 (0.0316 GHz),
beside 0.0240 from the 30 samples of the sign-off.

The project's own targets for this design are given in the following
table, with the same runs. Those that are missed stand on
signoff/pending.

| Target | Worst figure | Status |
|--------|--------------|--------|
| power_1g8 at most 475 uW | 492.6 uW (tt) | missed |
| mc_sigma at most 0.025, 30 samples | 0.0240 (0.0252 over 300 samples) | met on the 30 samples, missed on the 300 |
| duty_1g25 within 41 to 59% at every corner and crossing | 59.6% (ff_hv_hot) | missed at ff_hv_hot, met elsewhere |
| hi_covers_top at least 1.818 GHz at every corner and crossing | 1.812 GHz (ss_lv_hot); 1.838 GHz at ss_lv_cold | missed at ss_lv_hot, met at the four corners |
| peak Kvco at most 7.2 GHz/V at every corner and crossing | 6.92 GHz/V (ff_lv_cold) | met |

The VDD current at 1.8 GHz and tt splits as given in the following table,
from `signoff sim bench/macro.toml split --corner tt` on the extracted core
and the routed divider at Vctrl 0.5725 V (1.813 GHz).

| Block | Current (uA) |
|-------|--------------|
| Converter, with IREF's 10 uA | 46.4 |
| Bank, IIN and the floor through P0a and P0b | 57.4 |
| Ring, with the bank's N branch | 212.4 |
| Buffer | 94.2 |
| Total | 410.5 |

The core signs off alone in `signoff run signoff/core.toml` (SIGNOFF PASS):
DRC and LVS are clean, core_starts is met in both ranges at the four
corners on the extracted core, and the core's area is 1427.7 um2. At the
crossings of bench/crossings.toml (`make crossings`) every row of the
specification holds, in both ranges, for the sweep, the tune at 1.25 GHz
and the startup at 0.3 V and VDD. The crossing tables are in
doc/crossings.rst.

Continuous integration (`bash .ci/run` on a clean clone, with an empty
HOME) took 1397 s of wall time and 87 minutes of CPU time on 8 cores, the
README's first set-up command and the planted faults' reruns included, on
the final commit of 2026-12-26 with nothing else running. An earlier run
on the same circuit took 1894 s while the crossings and a 300-sample
mismatch run shared the machine. Both gave the figures above, and each of
the four planted faults (the ring's stage 5 input, the core's P0b gate in
the layout, the divider's reset polarity and the node 2 wire load) was
caught.

Frequency and Kvco against Vctrl at the four corners are plotted in
doc/sweep_hi.png and doc/sweep_lo.png by `python3 -m gusring.plots sweep`,
the plotter of `make sweep`, from the sweep runs of the same CI sign-off
on the extracted core; the band is shaded and the 8 GHz/V limit dashed.
doc/ckout_tt_hi.png is CKOUT at 1.25 GHz at tt, written by `make sim
CORNER=tt RANGE=hi` in the same CI run. The layout is
shown in doc/vco_core_layout.png, written by layout/picture.py.

## 2. Set-up

Two commands do all the set-up on a fresh machine, from the project's root:

```
make sim CORNER=tt RANGE=hi    # the whole macro at one corner, 1.25 GHz
make check                     # tests, sign-off of every configuration, pending list
```

`make sim` finds the Vctrl for 1.25 GHz by the tune bench, prints frequency,
swing, duty and power, and writes `build/sim_tt_hi.png`. Every figure it
prints is taken at 1.25 GHz, including the power that signoff then holds to
the 1.8 GHz rows. `make sweep RANGE=lo`
gives frequency and Kvco against Vctrl at every corner as CSV and PNG in
`build/`. `make mc` runs the 30 fixed-seed mismatch samples of the
sign-off, and `make mc SAMPLES=300` a longer record in build/mc_300.
`make model RANGE=hi VCTRL=0.55 OFFSET=1e6` runs the behavioural model at tt and prints frequency,
Kvco and the estimated L(f) with its ring and bias terms, and writes the L(f)
plot to `build/model_hi_pn.png` (model note). `make layout` draws the
core into build/gds/vco_core.gds (never committed), `make pex` extracts it
and signs it off alone, `make flow` takes the divider through the stock
OpenROAD flow and writes its routed netlist to spice/ckdiv2.sp, and
`make crossings` runs the block benches and every macro bench (tune at
1.25 GHz and startup at 0.3 V and VDD in both ranges, and the sweep) at
the crossings of bench/crossings.toml, and writes their tables with each
row's limit and verdict to build/crossings/crossings.rst. It takes about
an hour of CPU time. `make datasheet` writes doc/datasheet.rst
and the mismatch histogram doc/mc_hist.png from the last sign-off run in
build/. It runs no simulation, so `make check` or `make signoff` must run
first, and it stops when a figure that it needs is missing. Continuous
integration runs `bash .ci/run`, which installs what it uses, runs
`make sim CORNER=tt RANGE=hi` on its clean clone and calls `make check`.

## 3. Tools

The tools in the following table are needed. Python packages are in
requirements.txt and are installed by the Makefile.

| Tool | Used for |
|------|----------|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| KLayout with its Python module | draws the core (make layout) and its picture |
| Magic and Netgen | extraction and LVS inside signoff |
| IHP SG13G2 kit in PDK_ROOT | device models and the standard cells |
| Python 3 with numpy, scipy, matplotlib, pytest | measurement, search, plots, tests |
| GNU make | targets |
| Icarus Verilog 13 and Verilator | the divider's RTL benches and lint |
| Yosys and OpenROAD in OpenROAD-flow-scripts (FLOW_HOME) | the divider's flow, timing and routed netlist |

`signoff run signoff/core.toml` judges the drawn core: DRC in the kit's
KLayout deck, LVS and extraction with Magic and Netgen, the core_osc bench
on the extracted netlist and the planted layout fault. The latch-up rule
LU.b and the wide-metal spacing rules are judged by the kit's KLayout deck
inside signoff's drc and are not measured again by a script of the
project's own, because the project writes no check that signoff makes.

`signoff run signoff/gusring.toml` runs every bench at every corner and holds
each figure to the specification. Its last line decides: SIGNOFF OPEN means
that everything that fails is on signoff/pending, which CI prints.

## 4. Corners

The corners cross process with supply, because the ring's frequency at a fixed
current falls as VDD rises. They are given in the following table. VDDD is
tied to VDD's rail at the same voltage, and the macro is specified only so.
With VDDD below VDD the divider fails to divide at the top of the high range.

| Corner | Process | VDD, VDDD | Temperature | Resistors, capacitors |
|--------|---------|-----------|-------------|-----------------------|
| tt | typical | 1.20 V | 27 C | typical |
| ss_lv_cold | slow | 1.08 V | -40 C | worst |
| ss_hv_cold | slow | 1.32 V | -40 C | worst |
| ff_lv_hot | fast | 1.08 V | 85 C | best |

## 5. Repository

| Folder | Contents |
|--------|----------|
| spice/ | one subcircuit a file, hand-written except ckdiv2.sp, which make flow writes |
| rtl/, tb/ | the divider's SystemVerilog and its Icarus benches |
| flow/ | the divider's ORFS configuration, SDC, hooks and run script |
| layout/ | the core's drawing script and its picture script |
| bench/ | macro benches (ngspice decks) and block benches with their configurations |
| gusring/ | raw-file reader, measurements, Vctrl search, post scripts, plots, datasheet, routed netlist writer |
| tests/ | pytest, with cases/ (inputs the tests write) and faults/ (planted bugs) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet (generated), block notes, design review, design-failure notes |
