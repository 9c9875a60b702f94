* ==============================================================================
* mc.sp - frequency mismatch sample at the typical 1.25 GHz Vctrl
* ==============================================================================
* vctrl is the Vctrl that the tune bench finds for 1.25 GHz in the high range at
* the typical corner, held fixed for every sample. It comes from
*   signoff sim signoff/gusring.toml tune --corner tt --at ftarget=1.25e9 --at rng=1
* on the extracted core (0.4699 V, 1.2503 GHz).
.param vctrl = 0.4699
.param rng   = 1

.include stimulus.inc
.include ../spice/gusring.sp

vcontrol vctrl_src 0 pwl(0 0 {tramp} {vctrl})
xdut     vdd vddd 0 vctrl iref rng rstb ckout ckdiv2 gusring

.option method=gear reltol=1e-4
.control
save v(ckout) v(ckdiv2)
tran 10p 100n
write run.raw v(ckout) v(ckdiv2)
.endc
.end
