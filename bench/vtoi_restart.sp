* ==============================================================================
* vtoi_restart.sp - V-to-I converter after a short power-down
* ==============================================================================
.param vctrl = 0.55
.param tramp = 2n
.param trelease = 6n
.param ton   = 400n
.param toff  = 200n
.param rng   = 1
.csparam ramp_end = {2*tramp + ton + toff}
.csparam t_final = {2*tramp + ton + toff + 278n}
.csparam t_end = {2*tramp + ton + toff + 298n}

.include ../spice/vtoi.sp
.include ../spice/bank.sp

* ------------------------------------------------------------------------------
* Supply and reference, on, off and on again
* ------------------------------------------------------------------------------
* RSTB falls before the supply and rises after it, as a power-on reset drives
* it.
vsupply   vdd_src   0        pwl(0 0 {tramp} {vdd} {tramp + ton} {vdd} {2*tramp + ton} 0
+                                {2*tramp + ton + toff} 0 {3*tramp + ton + toff} {vdd})
rsupply   vdd_src   vdd      0.5
csupply   vdd       0        10p
vconv     vdd       vdd_conv 0
vrange    rng       0        pwl(0 0 {tramp} {rng*vdd})
vreset    rstb_src  0        pwl(0 0 {trelease} 0 {trelease + 50p} {vdd} {ton} {vdd} {ton + 50p} 0
+                                {2*tramp + ton + toff + trelease} 0 {2*tramp + ton + toff + trelease + 50p} {vdd})
rreset    rstb_src  rstb     1k

* Reference output resistance of 20 MOhm
ireference vdd      iref     pwl(0 0 {tramp} 10u {tramp + ton} 10u {2*tramp + ton} 0
+                                {2*tramp + ton + toff} 0 {3*tramp + ton + toff} 10u)
rreference vdd      iref     20meg
creference iref     0        0.2p

* ------------------------------------------------------------------------------
* Control voltage through the loop-filter RC
* ------------------------------------------------------------------------------
vcontrol  vctrl_src 0        pwl(0 0 {tramp} {vctrl})
rcontrol  vctrl_src vctrl    1k
ccontrol  vctrl     0        1p

* ------------------------------------------------------------------------------
* Converter into the bank
* ------------------------------------------------------------------------------
xdut      vctrl     iref     rstb     iin_in   vbp_in   vdd_conv 0  vtoi
vsense    iin       iin_in   0
vfloor    vbp       vbp_in   0
xbank     iin       rng      vbp      vbn      vdd      0  bank
cgates    vbp       vdd      0.2p

.option method=gear reltol=1e-4
.control
save i(vsense) i(vfloor) v(xdut.vref) v(xdut.vreff)
tran 10p $&t_end 0 20p

* Filter against its input at the end, and IIN's last 2% excursion
let filter_mv = 1e3 * (v(xdut.vreff) - v(xdut.vref))
meas tran filter_error_mv avg filter_mv from=$&t_final to=$&t_end
let iin_ua = (i(vsense) + i(vfloor)) * 1e6
meas tran iin_final_ua avg iin_ua from=$&t_final to=$&t_end
let band_error = abs(iin_ua - iin_final_ua) / iin_final_ua
let outside = band_error gt 0.02
let last_out = vecmax(outside * time)
let settle_ns = (last_out - ramp_end) * 1e9

echo "filter_error_mv = $&filter_error_mv"
echo "settle_ns = $&settle_ns"
.endc

.end
