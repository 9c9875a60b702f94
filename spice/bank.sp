* ==============================================================================
* bank.sp - switched PMOS bias bank for the ring
* ==============================================================================
* Junction areas are left at zero so that the kit model computes them from w and ng.

.subckt bank iin rng vbp vbn vdd vss

* ------------------------------------------------------------------------------
* Input diode and level shift
* ------------------------------------------------------------------------------
* P0a's gate (VBP) is taken from its drain (IIN) through RS, which carries the
* converter's floor current, sunk from VBP. IIN then sits 0.22 to 0.27 V
* above VBP, which is the converter's input headroom. CS bypasses RS, so the diode
* keeps a single pole and does not ring.
xp0a  iin   vbp   vdd  vdd  sg13_lv_pmos  w=10u   l=1.4u  ng=8   $ 14 um2 for flicker, W/L for 1.3 times the IIN
xrs1  iin   rmid  vss  rppd  w=0.5u  l=20.2u b=0                 $ 21 kOhm in all
xrs2  rmid  vbp   vss  rppd  w=0.5u  l=20.2u b=0
xcs   iin   vbp   cap_cmim  w=12u  l=12u                        $ about 0.2 pF, several times the IIN node's own

* ------------------------------------------------------------------------------
* Range switch
* ------------------------------------------------------------------------------
xp0b  iin  gate  vdd  vdd  sg13_lv_pmos  w=2.6u  l=0.13u ng=2   $ short, so its higher threshold leaves it less of the floor

* RNG inverter
xmi_n  rngb  rng  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xmi_p  rngb  rng  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* P0b gate to VBP in the low range
xmt_n  gate  rngb  vbp  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1   $ small, the gate node carries no current
xmt_p  gate  rng   vbp  vdd  sg13_lv_pmos  w=1u  l=0.13u  ng=1

* P0b gate to VDD in the high range
xmh_n  gate  rng   vdd  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1
xmh_p  gate  rngb  vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* N branch
* ------------------------------------------------------------------------------
xp1  vbn  vbp  vdd  vdd  sg13_lv_pmos  w=1u    l=1u  ng=1   $ about 0.13 of P0a's current, 1 um2 for matching
xn0  vbn  vbn  vss  vss  sg13_lv_nmos  w=0.8u  l=2u  ng=1   $ 1.6 um2, half of P1 and N0 keeps VBN

* ------------------------------------------------------------------------------
* Bias decoupling
* ------------------------------------------------------------------------------
* The ring's edges kick VBP and VBN through the sources' gate-drain capacitance
* by about 30 mV. l=1 um keeps the channel's own resistance small at the ring's
* frequency.
xcp  vdd  vbp  vdd  vdd  sg13_lv_pmos  w=13u   l=1u  ng=2   $ about 0.13 pF, less since P0a (14 um2) loads VBP
xcn  vss  vbn  vss  vss  sg13_lv_nmos  w=5u    l=1u  ng=1   $ about 0.05 pF, halved with N0 to keep VBN's pole

.ends bank
