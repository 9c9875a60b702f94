* ==============================================================================
* tune.sp - one point of the Vctrl search, run by gusring.tune
* ==============================================================================
.param vctrl = 0.55
.param rng   = 1

.include stimulus.inc
.include ../spice/gusring.sp

vcontrol vctrl_src 0 pwl(0 0 {tramp} {vctrl})
xdut     vdd vddd 0 vctrl iref rng rstb ckout ckdiv2 gusring

.option method=gear reltol=1e-4
.control
save v(ckout) i(vsupply) i(vdigital)
tran 10p 100n
write run.raw v(ckout) i(vsupply) i(vdigital)
.endc
.end
