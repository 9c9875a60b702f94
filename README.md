# gusring

gusring is a two-range hybrid ring VCO hard macro for IHP SG13G2 at 1.2 V. It
clocks the clock-and-data-recovery PLL of a low-power optical-link receiver,
tuning 0.5 to 1.05 GHz in its low range and 0.95 to 1.8 GHz in its high range
with Vctrl between 0.3 and 0.8 V. A source-degenerated NMOS pair on rppd
turns Vctrl into a current, a floor current mirrored from the 10 uA reference
keeps the ring running below the pair's turn-on, and a bank of PMOS mirrors
biases a five-stage ring of common-source stages (1, 3, 5) and current-starved
inverters (2, 4). RNG switches the bank's ratio. A tapered inverter chain
drives CKOUT, and a kit flip-flop on its own supply VDDD divides it by two.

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

RESULTS_TABLE

## 2. Set-up

Two commands do all the set-up on a fresh machine, from the project's root:

```
make sim CORNER=tt RANGE=hi    # the whole macro at one corner, 1.25 GHz
make check                     # tests, sign-off of every configuration, pending list
```

`make sim` finds the Vctrl for 1.25 GHz by the tune bench, prints frequency,
swing, duty and power, and writes `build/sim_tt_hi.png`. `make sweep RANGE=lo`
gives frequency and Kvco against Vctrl at every corner as CSV and PNG in
`build/`. `make mc` runs the fixed-seed mismatch samples. Continuous
integration runs `bash .ci/run`, which installs what it uses and calls
`make check`.

## 3. Tools

The tools in the following table are needed. Python packages are in
requirements.txt and are installed by the Makefile.

| Tool | Used for |
|------|----------|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| IHP SG13G2 kit in PDK_ROOT | device models and the standard cells |
| Python 3 with numpy, scipy, matplotlib, pytest | measurement, search, plots, tests |
| GNU make | targets |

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
| spice/ | one hand-written subcircuit a file |
| bench/ | macro benches (ngspice decks) and block benches with their configurations |
| gusring/ | raw-file reader, measurements, Vctrl search, post scripts, plots |
| tests/ | pytest, with cases/ (inputs the tests write) and faults/ (planted bugs) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | block notes, design review, design-failure notes |
