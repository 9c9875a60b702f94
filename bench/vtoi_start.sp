* ==============================================================================
* vtoi_start.sp - V-to-I converter settling after a supply ramp
* ==============================================================================
.param vctrl = 0.55
.param tramp = 2n
.param trelease = 6n
.param rng   = 1

* With cycle = 1 the supply and IREF fall after ton, stay off for toff and
* ramp again at tagain, and RSTB is low from the fall until trelease after
* tagain.
.param cycle = 0
.param ton   = 400n
.param toff  = 200n
.param tagain = {2*tramp + ton + toff}
.param on    = {1 - cycle}
.csparam ramp_end = {cycle*tagain + tramp}
.csparam t_60n = {cycle*tagain + tramp + 58n}
.csparam t_final = {cycle*tagain + tramp + 278n}
.csparam t_end = {cycle*tagain + tramp + 298n}

.include ../spice/vtoi.sp
.include ../spice/bank.sp

* ------------------------------------------------------------------------------
* Supply and reference, ramped together
* ------------------------------------------------------------------------------
* RSTB falls before the supply and rises after it, as a power-on reset drives
* it.
vsupply   vdd_src   0        pwl(0 0 {tramp} {vdd} {tramp + ton} {vdd} {2*tramp + ton} {on*vdd}
+                                {tagain} {on*vdd} {tagain + tramp} {vdd})
rsupply   vdd_src   vdd      0.5
csupply   vdd       0        10p
vconv     vdd       vdd_conv 0
vrange    rng       0        pwl(0 0 {tramp} {rng*vdd})

* Reference output resistance of 20 MOhm
ireference vdd      iref     pwl(0 0 {tramp} 10u {tramp + ton} 10u {2*tramp + ton} {on*10u}
+                                {tagain} {on*10u} {tagain + tramp} 10u)
rreference vdd      iref     20meg
creference iref     0        0.2p

* Reset released after the ramp, as in the macro's testbenches
vreset    rstb_src  0        pwl(0 0 {trelease} 0 {trelease + 50p} {vdd} {tramp + ton} {vdd} {tramp + ton + 50p} {on*vdd}
+                                {tagain + trelease} {on*vdd} {tagain + trelease + 50p} {vdd})
rreset    rstb_src  rstb     1k

* ------------------------------------------------------------------------------
* Control voltage through the loop-filter RC
* ------------------------------------------------------------------------------
vcontrol  vctrl_src 0        pwl(0 0 {tramp} {vctrl})
rcontrol  vctrl_src vctrl    1k
ccontrol  vctrl     0        1p

* ------------------------------------------------------------------------------
* Converter into the bank
* ------------------------------------------------------------------------------
* The ring's gates on VBP and VBN are left out. They add about 0.2 pF to VBP.
xdut      vctrl     iref     rstb     iin_in   vbp_in   vdd_conv 0  vtoi
vsense    iin       iin_in   0
vfloor    vbp       vbp_in   0
xbank     iin       rng      vbp      vbn      vdd      0  bank
cgates    vbp       vdd      0.2p

.option method=gear reltol=1e-4
.control
save i(vsense) i(vfloor) v(xdut.vref) v(xdut.vreff) v(xdut.pc) v(vdd)
tran 10p $&t_end 0 20p

* Final value: mean over the last 20 ns, after the turn-on filter's release.
* The windows move with the ramp, so a slow ramp is read the same time after
* its end.
let iin_ua = (i(vsense) + i(vfloor)) * 1e6
meas tran iin_final_ua avg iin_ua from=$&t_final to=$&t_end
meas tran iin_60n_ua find iin_ua at=$&t_60n

* Turn-on filter against its input at the end, in mV
let filter_mv = 1e3 * (v(xdut.vreff) - v(xdut.vref))
meas tran filter_error_mv avg filter_mv from=$&t_final to=$&t_end
let drift_pct = 100 * (iin_final_ua - iin_60n_ua) / iin_final_ua

* Release of the precharge, and the filter's error just before it, against
* the chain's own VREF, in mV
let pc_level = v(xdut.pc) - 0.5*v(vdd)
let pc_high = pc_level gt 0
let release_at = vecmax(pc_high * time)
let release_ns = (release_at - ramp_end) * 1e9
let before = release_at - 0.5n
meas tran release_error_mv find filter_mv at=$&before

* Last excursion outside the 2% band
let band_error = abs(iin_ua - iin_final_ua) / iin_final_ua
let outside = band_error gt 0.02
let last_out = vecmax(outside * time)
let settle_ns = (last_out - ramp_end) * 1e9

echo "settle_ns = $&settle_ns"
echo "iin_final_ua = $&iin_final_ua"
echo "drift_pct = $&drift_pct"
echo "filter_error_mv = $&filter_error_mv"
echo "release_ns = $&release_ns"
echo "release_error_mv = $&release_error_mv"
.endc

.end
