* ==============================================================================
* ripple.sp - bias ripple on VBP and VBN at 1.25 GHz
* ==============================================================================
* vctrl is the Vctrl that the tune bench finds for 1.25 GHz in the high range at
* tt on the extracted core (0.4699 V), from
*   signoff sim signoff/gusring.toml tune --corner tt --at ftarget=1.25e9 --at rng=1
.param vctrl = 0.4699
.param rng   = 1

.include stimulus.inc
.include ../spice/gusring.sp

vcontrol vctrl_src 0 pwl(0 0 {tramp} {vctrl})
xdut     vdd vddd 0 vctrl iref rng rstb ckout ckdiv2 gusring

.option method=gear reltol=1e-4
.control
save v(ckout) v(xdut.vbp) v(xdut.xcore.vbn) v(xdut.iin)
tran 10p 100n

* ------------------------------------------------------------------------------
* Peak to peak over the last 40 ns
* ------------------------------------------------------------------------------
meas tran vbp_pp_v pp v(xdut.vbp) from=60n to=100n
meas tran vbn_pp_v pp v(xdut.xcore.vbn) from=60n to=100n
meas tran iin_pp_v pp v(xdut.iin) from=60n to=100n
meas tran vbp_v avg v(xdut.vbp) from=60n to=100n
meas tran vbn_v avg v(xdut.xcore.vbn) from=60n to=100n
let vbp_ripple_mv = 1e3*vbp_pp_v
let vbn_ripple_mv = 1e3*vbn_pp_v
let iin_ripple_mv = 1e3*iin_pp_v
echo "vbp_ripple_mv = $&vbp_ripple_mv"
echo "vbn_ripple_mv = $&vbn_ripple_mv"
echo "iin_ripple_mv = $&iin_ripple_mv"
.endc
.end
