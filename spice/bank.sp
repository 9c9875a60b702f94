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
* P0a and P0b share a 2 um finger, so the range ratio is a count of fingers.
* P0a has the inverter sources' length, so their ratio holds at every corner.
xp0a  iin  iin   vdd  vdd  sg13_lv_pmos  w=8u   l=0.25u  ng=4   $ VSG 0.72 V at the 100 uA top, slow and cold
xp0b  iin  gate  vdd  vdd  sg13_lv_pmos  w=10u  l=0.25u  ng=5   $ 1.25 of P0a, the ring is sublinear in current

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
xp1  vbn  vbp  vdd  vdd  sg13_lv_pmos  w=2u  l=0.25u  ng=1   $ one P0a finger, a quarter of IIN
xn0  vbn  vbn  vss  vss  sg13_lv_nmos  w=2u  l=0.5u   ng=1   $ 1/20 of each inverter stage's source

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_iin   iin   vss  cparasitic  c=3f     $ 15 um across the P0 fingers
xcw_gate  gate  vss  cparasitic  c=2f     $ 10 um along P0b
xcw_rngb  rngb  vss  cparasitic  c=1f     $ 5 um to the switches
xcw_vbn   vbn   vss  cparasitic  c=1f     $ 5 um from P1 to N0

.ends bank
