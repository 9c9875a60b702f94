* ==============================================================================
* core_mc.sp - core frequency mismatch at the typical 1.25 GHz IIN
* ==============================================================================

.include ../spice/vco_core.sp

.param rng=1
.param tramp=2n
.param iin_mc=33u
.param ifloor=12.5u

* ------------------------------------------------------------------------------
* Supplies and range
* ------------------------------------------------------------------------------
vdd   vdd      0    pwl(0 0 {tramp} {vdd})
vss   vss      0    0
vrng  rng_src  0    pwl(0 0 {tramp} {rng*vdd})
rrng  rng_src  rng  10k

* ------------------------------------------------------------------------------
* IIN sink
* ------------------------------------------------------------------------------
* The sinks' own output resistance and the 20 um wires from the converter are
* put beside them. IIN is the ring bench's figure for 1.25 GHz at tt, of which
* the floor is sunk from VBP as the converter does.
iiin  iin  0    pwl(0 0 {tramp} {iin_mc - ifloor})
riin  iin  0    2meg
ciin  iin  0    4f
ivbp  vbp  0    pwl(0 0 {tramp} {ifloor})
rvbp  vbp  0    20meg
cvbp  vbp  0    4f

* ------------------------------------------------------------------------------
* Core and buffer input loads
* ------------------------------------------------------------------------------
xdut  iin  vbp  rng  n2  n4  vdd  vss  vco_core

xbn2  b2  n2  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=2
xbp2  b2  n2  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
xbn4  b4  n4  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=2
xbp4  b4  n4  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cb2   b2  0  2f
cb4   b4  0  2f
cw2   n2  0  1f
cw4   n4  0  1f

.option method=gear reltol=1e-4
.control
save v(n2) v(vdd)
tran 2p 40n
meas tran vsup find v(vdd) at=30n
let vmid = 0.5*vsup
meas tran tm_first when v(n2)=$&vmid rise=1    from=28n to=40n
meas tran tm_next  when v(n2)=$&vmid rise=2    from=28n to=40n
meas tran tm_last  when v(n2)=$&vmid rise=last from=28n to=40n
let periods = nint((tm_last - tm_first)/(tm_next - tm_first))
let f_ghz = 1e-9*periods/(tm_last - tm_first)
echo "f_ghz = $&f_ghz"
.endc

.end
