* ==============================================================================
* model_bias.sp - bias-path FM spectrum for the model
* ==============================================================================
* The model's command bench sets vctrl to its point and the alphas to the
* ring's partial sensitivities d ln f / d ln I at that point.
.param vctrl   = 0.4723
.param rng     = 1
.param alpha_l = 0.733
.param alpha_p = 0.043
.param alpha_n = 0.054

.include ../spice/bank.sp
.include ../spice/stage_cs.sp
.include ../spice/stage_csi.sp

* KLU refuses .noise
.option sparse

* ------------------------------------------------------------------------------
* Supply, reference, control and range
* ------------------------------------------------------------------------------
vsupply    vdd       0        {vdd}
ireference vdd       iref     10u
rreference vdd       iref     20meg
creference iref      0        0.2p
vcontrol   vctrl_src 0        dc {vctrl} ac 1
rcontrol   vctrl_src vctrl    1k
ccontrol   vctrl     0        1p
vrange     rng_src   0        {rng*vdd}
rrange     rng_src   rng      10k

* ------------------------------------------------------------------------------
* Converter into the bank
* ------------------------------------------------------------------------------
xvtoi      vctrl     iref     vdd      iin      vbp  vdd  0  vtoi
vmeter_iin drain     iin      0
xbank      drain     rng      vbp      vbn  vdd  0  bank

* ------------------------------------------------------------------------------
* Stage copies at mid-rail
* ------------------------------------------------------------------------------
* A common-source stage with its input low carries only its load current. An
* inverter stage carries only its PMOS source current with its input low, and
* only its NMOS source current with its input high.
vmid       mid       0        {vdd/2}
xload      0         load     vbp           vdd  0  stage_cs
vmeter_l   load      mid      0
xpsource   0         psource  vbp      vbn  vdd  0  stage_csi
vmeter_p   psource   mid      0
xnsource   vdd       nsource  vbp      vbn  vdd  0  stage_csi
vmeter_n   mid       nsource  0

* Current senses, 1 V per A
hsense_iin sense_iin 0        vmeter_iin 1
hsense_l   sense_l   0        vmeter_l   1
hsense_p   sense_p   0        vmeter_p   1
hsense_n   sense_n   0        vmeter_n   1

* Relative frequency deviation, the sum of alpha i / I over the three copies.
* The gains are set after the operating point.
efm_l      fm_l      0        sense_l 0  1
efm_p      fm_p      fm_l     sense_p 0  1
efm_n      fm        fm_p     sense_n 0  1

* Parameters carried into the control section
valpha_l   alpha_l   0        {alpha_l}
valpha_p   alpha_p   0        {alpha_p}
valpha_n   alpha_n   0        {alpha_n}

.control
save all

* ------------------------------------------------------------------------------
* Operating point and the FM gains
* ------------------------------------------------------------------------------
op
let gain_l = v(alpha_l)/i(vmeter_l)
let gain_p = v(alpha_p)/i(vmeter_p)
let gain_n = v(alpha_n)/i(vmeter_n)
alter efm_l gain = $&gain_l
alter efm_p gain = $&gain_p
alter efm_n gain = $&gain_n
let iin_a = i(vmeter_iin)
write bias_op.raw iin_a

* The copies' own devices belong to the ring's term, and the control and
* reference resistors to the bench, so both are taken out.
set own   = "onoise_n.xload.xmp.nsg13_lv_pmos^2 + onoise_n.xload.xmn.nsg13_lv_nmos^2 + onoise_n.xpsource.xmps.nsg13_lv_pmos^2 + onoise_n.xpsource.xmpi.nsg13_lv_pmos^2 + onoise_n.xpsource.xmns.nsg13_lv_nmos^2 + onoise_n.xpsource.xmni.nsg13_lv_nmos^2 + onoise_n.xnsource.xmps.nsg13_lv_pmos^2 + onoise_n.xnsource.xmpi.nsg13_lv_pmos^2 + onoise_n.xnsource.xmns.nsg13_lv_nmos^2 + onoise_n.xnsource.xmni.nsg13_lv_nmos^2"
set bench = "onoise_rcontrol^2 + onoise_rreference^2 + onoise_rrange^2"

* ------------------------------------------------------------------------------
* Relative frequency noise, 10 kHz to 100 MHz
* ------------------------------------------------------------------------------
noise v(fm) vcontrol dec 10 1e4 1e8 1
setplot noise1
let fm_psd = onoise_spectrum^2 - ($own) - ($bench)
write bias_noise.raw fm_psd
.endc

.end
