* ==============================================================================
* model_fit.sp - macro frequency at nine Vctrl points, one transient
* ==============================================================================
.param rng   = 1
.param vctrl = 0.3
.param tstart = 140n
.param tstep  = 40n

.include stimulus.inc
.include ../spice/gusring.sp

* ------------------------------------------------------------------------------
* Stepped control, 0.3 to 0.8 V in 62.5 mV steps
* ------------------------------------------------------------------------------
* The bench source jumps between plateaus and the loop-filter RC of the
* stimulus smooths each step.
bcontrol vctrl_src 0 v = time < tramp ? vctrl * time / tramp :
+                       min(0.8, vctrl + 0.0625 * floor(max(0, time - tstart) / tstep))
xdut     vdd vddd 0 vctrl iref rng rstb ckout ckdiv2 gusring

.option method=gear reltol=1e-4
.control
save v(ckout) v(vctrl_src)
tran 10p 500n
write run.raw v(ckout) v(vctrl_src)
.endc
.end
