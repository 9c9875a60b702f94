* ==============================================================================
* model_stage.sp - ring stage noise at its switching bias
* ==============================================================================
* The model's command bench sets VBP and VBN to the bank's values at its
* point and swaps in the inverter stage for its second run. Ideal bias
* sources keep the bank's noise out, because the bias term counts it.
.param vbp = 0.6
.param vbn = 0.5

.include ../spice/stage_cs.sp
.include ../spice/stage_csi.sp

* KLU refuses .noise
.option sparse

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vsupply  vdd    0      {vdd}
vbias_p  bp     0      {vbp}
vbias_n  bn     0      {vbn}
vmid     mid    0      {vdd/2}

* ------------------------------------------------------------------------------
* Stage with its output held at mid-rail
* ------------------------------------------------------------------------------
* The input is set to the trip point, where the held output carries no
* current, and the meter then carries the stage's own noise current.
vinput   in     0      dc 0.6 ac 1
xstage   in     out    bp  vdd  0  stage_cs
vmeter   out    mid    0
hsense   sense  0      vmeter  1

.control
save all
dc vinput 0 1.32 1m
meas dc trip when i(vmeter)=0
alter vinput dc = $&trip
noise v(sense) vinput dec 10 1e4 1e10
setplot noise1
let psd = onoise_spectrum^2
write stage_noise.raw psd
.endc

.end
