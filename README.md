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
continuous-integration run (`bash .ci/run` on a clean clone) of 2026-12-25
on this machine, at the four corners. The core (ring and bank) is simulated
from its extracted layout in every macro bench, the divider from the flow's
routed gate netlist, and the converter and buffer from their schematics. The typical value is
given with the worst corner. A row that is not met stands on
signoff/pending with its reason.

| Row | Limit | tt | Worst (corner) | Netlist | Status |
|-----|-------|----|----------------|---------|--------|
| macro_tt, high range at Vctrl 0.55 V | 0.95 to 1.8 GHz | 1.763 GHz | | extracted core | met |
| startup_all, CKDIV2 ratio at Vctrl 0.3 V and VDD, both ranges | 2 | 2 | 2 (every corner) | extracted core | met |
| loop_gain, at the DC point, Vctrl 0.3 V | at least 1 | 2.8e4 | 1.7e4 (ff_lv_hot, high) | schematic (the probe needs the ring's wire) | met |
| lo_covers_top, low range at 0.8 V | at least 1.05 GHz | 1.294 GHz | 1.158 GHz (ss_lv_cold) | extracted core | met |
| lo_covers_bottom, low range at 0.3 V | at most 0.5 GHz | 0.335 GHz | 0.407 GHz (ff_lv_hot) | extracted core | met |
| lo_at_0v3, low range at 0.3 V | at most 0.45 GHz | 0.335 GHz | 0.407 GHz (ff_lv_hot) | extracted core | met |
| hi_covers_top, high range at 0.8 V | at least 1.8 GHz | 2.263 GHz | 1.760 GHz (ss_lv_cold) | extracted core | missed, pending after four attempts |
| hi_covers_bottom, high range at 0.3 V | at most 0.95 GHz | 0.600 GHz | 0.820 GHz (ff_lv_hot) | extracted core | met |
| hi_at_0v3, high range at 0.3 V | at most 0.85 GHz | 0.600 GHz | 0.820 GHz (ff_lv_hot) | extracted core | met |
| lo_monotonic, least Kvco across the low band | at least 0.001 GHz/V | 2.63 | 1.60 (ss_lv_cold) | extracted core | met |
| hi_monotonic, least Kvco across the high band | at least 0.001 GHz/V | 4.66 | 0.299 (ss_lv_cold) | extracted core | met |
| lo_kvco_max, peak Kvco, low band | at most 8 GHz/V | 3.35 | 3.55 (ss_hv_cold) | extracted core | met |
| hi_kvco_max, peak Kvco, high band | at most 8 GHz/V | 5.84 | 5.99 (ss_hv_cold) | extracted core | met |
| hi_reaches_1g25, Vctrl for 1.25 GHz | 0.3 to 0.8 V | 0.4589 V | | extracted core | met |
| hi_reaches_1g25, the same on the schematic, before the turn-on filter | 0.3 to 0.8 V | 0.4560 V | | schematic | met |
| hi_swing, CKOUT swing at 1.25 GHz | at least 90% of VDD | 103.1% | | extracted core | met |
| duty_1g25, CKOUT duty at 1.25 GHz | 40 to 60% | 57.5% | 58.5% (ff_lv_hot) | extracted core | met |
| power_1g8, VDD power at 1.8 GHz | at most 500 uW | 494.7 uW | | extracted core | met |
| power_1g8_stretch | at most 300 uW | 494.7 uW | | extracted core | missed (stretch) |
| mc_sigma, frequency sigma over mean, 30 samples | at most 0.03 | 0.0279 | | extracted core | met |
| div2_bench, div2_reset, RTL failures and unknowns | 0 | 0, 0 | | RTL in Icarus | met |
| div2_setup, div2_hold, worst slack at slow and fast, 5% derate | at least 0 ns | | 0.032 ns setup (slow), 0.120 ns hold (fast) | routed gates | met |
| div2_route, violations after the flow | 0 | 0 | | routed gates | met |
| pn_1m, estimated L(f) at 1 MHz from 1.25 GHz (model) | at most -80 dBc/Hz | -73.0 dBc/Hz | | model, tables from the extracted core | missed, pending after three attempts |
| model_agrees, model against transistors, nine Vctrl points a range | at most 3% | 1.08% | 1.38% (ff_lv_hot) | model and extracted core | met |

The swing is each cycle's peak less its trough, so CKOUT's overshoot of
about 50 mV puts it above 100%. The divider draws 115 uW from VDDD at
1.8 GHz at tt (80 uW at 1.25 GHz), reported apart from the VDD figure. The
divider flow takes about 50 s of CPU time. The phase-noise estimate sums a
ring term of -78.7 dBc/Hz and a bias-path term of -74.4 dBc/Hz (model note).
The turn-on filter, the third attempt at that row, costs a doublet of up to
3% in the converter's gain, which raised model_agrees from 0.48% to 1.08%
at tt, and microseconds of settling after a supply ramp longer than about
0.3 us (converter note, sections 5 and 6.1).
The schematic figure of hi_reaches_1g25 comes from `signoff sim signoff/gusring.toml tune --schematic
--corner tt --at ftarget=1.25e9 --at rng=1`. The mismatch row was run at
0.4587 V, the Vctrl of 1.25 GHz. With every block from its schematic it
gave 0.0266 before the turn-on filter (`signoff sim signoff/gusring.toml mc
--corner tt --samples 30 --schematic`). The filter's devices come ahead of
the core in the netlist and so change every sample's mismatch draws, which
moved the 30-sample figure from 0.0270 to 0.0279 (converter note,
section 10).

The VDD current at 1.8 GHz and tt splits as given in the following table,
from `signoff sim bench/macro.toml split --corner tt` on the extracted core
and the routed divider at Vctrl 0.5577 V (1.797 GHz, 494.5 uW).

| Block | Current (uA) |
|-------|--------------|
| Converter, with IREF's 10 uA | 50.6 |
| Bank, IIN and the floor through P0a and P0b | 44.3 |
| Ring, with the bank's N branch | 217.3 |
| Buffer | 99.8 |
| Total | 412.1 |

The converter's share is 1.8 uA above the same run before the turn-on
filter (48.8 uA). The precharge timer draws about 2 uA from RSTB's rise
until TMR nears VDD, about 0.5 us later, so it falls inside the window,
while the converter's DC current at VCTRL 0.55 V is unchanged within
0.1 uA (converter note, section 6.1).

The core signs off alone in `signoff run signoff/core.toml` (SIGNOFF PASS):
DRC and LVS are clean, core_starts is met in both ranges at the four
corners on the extracted core, and the core's area is 1585 um2. At the
crossings of bench/crossings.toml (`make crossings`) every row holds except
hi_covers_top at ss_lv_cold_bcs (1.773 GHz), which is on signoff/pending.
The block notes in doc/ hold the crossing tables.

Continuous integration (`bash .ci/run` on a clean clone, with an empty
HOME) took 1189 s of wall time and 82 minutes of CPU time on 8 cores, the
planted faults' reruns included. It gave the figures above, and each of the
four planted faults (the ring's stage 5 input, the core's P0b gate in the
layout, the divider's reset polarity and the node 2 wire load) was caught.

Frequency and Kvco against Vctrl at the four corners are plotted in
doc/sweep_hi.png and doc/sweep_lo.png, copied from build/ after `make sweep
RANGE=hi` and `make sweep RANGE=lo` on the extracted core; the band is
shaded and the 8 GHz/V limit dashed. doc/ckout_tt_hi.png is CKOUT at
1.25 GHz at tt, copied after `make sim CORNER=tt RANGE=hi`. The layout is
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
current falls as VDD rises. They are given in the following table.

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
