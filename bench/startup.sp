* ==============================================================================
* startup.sp - macro start-up from a supply ramp
* ==============================================================================
.param vctrl = 0.55
.param rng   = 1

.include stimulus.inc
.include ../spice/gusring.sp

vcontrol vctrl_src 0 pwl(0 0 {tramp} {vctrl})
xdut     vdd vddd 0 vctrl iref rng rstb ckout ckdiv2 gusring

.option method=gear reltol=1e-4
.control
save v(ckout) v(ckdiv2)
tran 10p 120n
write run.raw v(ckout) v(ckdiv2)
.endc
.end
