* ==============================================================================
* bank.sp - switched PMOS bias bank for the ring
* ==============================================================================
* Junction areas are left at zero so that the kit model computes them from w and ng.
* Pins iin and vbp are one net, the P0a diode. A subcircuit cannot join two pins,
* so the parent ties them together. The input branch is complete on iin alone, so
* the bank still loads a converter correctly with vbp left open.

.subckt bank iin rng vbp vbn vdd vss

* ------------------------------------------------------------------------------
* Input diode and range switch
* ------------------------------------------------------------------------------
* P0a is small and runs at high overdrive, so the stages get a large mirror
* gain. Every PMOS mirror has L = 0.18 um, so the ratios hold at every corner.
xp0a  iin  iin   vdd  vdd  sg13_lv_pmos  w=1.3u  l=0.18u  ng=1   $ VSG 0.86 V at the 50 uA top, slow and cold
xp0b  iin  gate  vdd  vdd  sg13_lv_pmos  w=1.6u  l=0.18u  ng=1   $ 1.23 of P0a, the ring is sublinear in current

* RNG inverter
xmi_n  rngb  rng  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmi_p  rngb  rng  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* P0b gate to VBP in the low range
xmt_n  gate  rngb  iin  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1   $ small, the gate node carries no current
xmt_p  gate  rng   iin  vdd  sg13_lv_pmos  w=1u  l=0.13u  ng=1

* P0b gate to VDD in the high range
xmh_n  gate  rng   vdd  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1
xmh_p  gate  rngb  vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* N branch
* ------------------------------------------------------------------------------
xp1  vbn  vbp  vdd  vdd  sg13_lv_pmos  w=0.2u  l=0.18u  ng=1   $ 0.15 of IIN, 8 uA at the top
xn0  vbn  vbn  vss  vss  sg13_lv_nmos  w=0.3u  l=0.25u  ng=1   $ 1/40 of each inverter stage's source

.ends bank
