* ==============================================================================
* bank.sp - switched PMOS bias bank for the ring
* ==============================================================================
* Junction areas are left at zero so that the kit model computes them from w and ng.
* Pins iin and vbp are one net, the P0a diode. A subcircuit cannot join two pins,
* so the parent ties them together. The input branch is complete on iin alone, so
* the bank still loads a converter correctly with vbp left open.

.subckt bank iin rng vbp vbn vbl vdd vss

* ------------------------------------------------------------------------------
* Input diode and range switch
* ------------------------------------------------------------------------------
* P0a runs at low overdrive to leave MN1 of the converter its headroom. P0a, P0b,
* P1 and the inverter stages' PMOS sources share L = 0.5 um, where |VT| is
* within 15 mV of its long-channel value, so their ratios hold at every corner.
xp0a  iin  iin   vdd  vdd  sg13_lv_pmos  w=36u   l=0.5u  ng=12   $ 18 um2, VSG under 0.68 V at the 200 uA top, ss_lv_cold
xp0b  iin  gate  vdd  vdd  sg13_lv_pmos  w=72u   l=0.5u  ng=24   $ twice P0a, the ring is sublinear in current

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
* N branch and load bias
* ------------------------------------------------------------------------------
* VBP sits at low overdrive, so the common-source loads would need wide, heavy
* drains on the ring nodes. They take VBL instead, from a diode at high
* overdrive fed by a copy of VBN.
xp1  vbn  vbp  vdd  vdd  sg13_lv_pmos  w=12u   l=0.5u  ng=4    $ 1/3 of P0a, 6 um2
xn0  vbn  vbn  vss  vss  sg13_lv_nmos  w=8u    l=0.5u  ng=4    $ 4 um2, low VDSAT leaves N1 its headroom
xn1  vbl  vbn  vss  vss  sg13_lv_nmos  w=8u    l=0.5u  ng=4    $ as N0
xp2  vbl  vbl  vdd  vdd  sg13_lv_pmos  w=1.6u  l=0.4u  ng=1    $ 1/3.4 of a load, same L

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_iin   iin   vss  cparasitic  c=6f     $ 30 um across P0a, P0b and P1
xcw_gate  gate  vss  cparasitic  c=3f     $ 15 um along P0b
xcw_rngb  rngb  vss  cparasitic  c=1f     $ 5 um to the switches
xcw_vbn   vbn   vss  cparasitic  c=2f     $ 10 um from P1 to N0 and N1
xcw_vbl   vbl   vss  cparasitic  c=2f     $ 10 um from N1 to P2

.ends bank
