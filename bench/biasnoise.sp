* ==============================================================================
* biasnoise.sp - bias-path FM noise on copies of the stage currents
* ==============================================================================
* vctrl is the 1.25 GHz point of the tune bench at tt in the high range with
* the core's schematic (failure note on the fourth attempt at pn_1m).
.param vctrl   = 0.4723
.param f0      = 1.25e9

* Partial sensitivities d ln f / d ln I of the ring to the common-source loads'
* current and to the inverter stages' PMOS and NMOS source currents. Their sum,
* 0.83, is the ring testbench's slope between 18 and 30 uA at tt in the high
* range. The split is the first cut's (converter datasheet, section 6.2).
.param alpha_l = 0.733
.param alpha_p = 0.043
.param alpha_n = 0.054

.include ../spice/vtoi.sp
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
vrange     rng_src   0        {vdd}
rrange     rng_src   rng      10k

* ------------------------------------------------------------------------------
* Converter into the bank, high range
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
vcarrier   carrier   0        {f0}

.control
save all

* Device shares, named as in the netlists
set labels  = ( mn2 mn3 mnt mn4 mp1 mp2 rp1 rp2 rref rf mn1 r1 mnr p0a rs1 rs2 p1 n0 )
set devices = ( n.xvtoi.xmn2.nsg13_lv_nmos n.xvtoi.xmn3.nsg13_lv_nmos n.xvtoi.xmnt.nsg13_lv_nmos n.xvtoi.xmn4.nsg13_lv_nmos n.xvtoi.xmp1.nsg13_lv_pmos n.xvtoi.xmp2.nsg13_lv_pmos n.xvtoi.xrp1.nr1 n.xvtoi.xrp2.nr1 n.xvtoi.xrref.nr1 n.xvtoi.xrf.nr1 n.xvtoi.xmn1.nsg13_lv_nmos n.xvtoi.xr1.nr1 n.xvtoi.xmnr.nsg13_lv_nmos n.xbank.xp0a.nsg13_lv_pmos n.xbank.xrs1.nr1 n.xbank.xrs2.nr1 n.xbank.xp1.nsg13_lv_pmos n.xbank.xn0.nsg13_lv_nmos )

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let iin_ua     = 1e6*i(vmeter_iin)
let load_ua    = 1e6*i(vmeter_l)
let psource_ua = 1e6*i(vmeter_p)
let nsource_ua = 1e6*i(vmeter_n)
echo "iin_ua = $&iin_ua"
echo "load_ua = $&load_ua"
echo "psource_ua = $&psource_ua"
echo "nsource_ua = $&nsource_ua"

let gain_l = v(alpha_l)/i(vmeter_l)
let gain_p = v(alpha_p)/i(vmeter_p)
let gain_n = v(alpha_n)/i(vmeter_n)
alter efm_l gain = $&gain_l
alter efm_p gain = $&gain_p
alter efm_n gain = $&gain_n

* Scalars kept as variables, because each analysis opens a new plot
let alpha = v(alpha_l) + v(alpha_p) + v(alpha_n)
let fold  = 0.5*(v(carrier)/1e6)^2
let weight_l = v(alpha_l)^2
let weight_p = v(alpha_p)^2
let weight_n = v(alpha_n)^2
set alpha = "$&alpha"
set fold  = "$&fold"
set weight_l = "$&weight_l"
set weight_p = "$&weight_p"
set weight_n = "$&weight_n"
set iin_ua     = "$&iin_ua"
set load_ua    = "$&load_ua"
set psource_ua = "$&psource_ua"
set nsource_ua = "$&nsource_ua"

* The copies' own devices belong to the ring's budget, and the control and
* reference resistors to the bench, so both are taken out of every figure.
set own   = "onoise_n.xload.xmp.nsg13_lv_pmos^2 + onoise_n.xload.xmn.nsg13_lv_nmos^2 + onoise_n.xpsource.xmps.nsg13_lv_pmos^2 + onoise_n.xpsource.xmpi.nsg13_lv_pmos^2 + onoise_n.xpsource.xmns.nsg13_lv_nmos^2 + onoise_n.xpsource.xmni.nsg13_lv_nmos^2 + onoise_n.xnsource.xmps.nsg13_lv_pmos^2 + onoise_n.xnsource.xmpi.nsg13_lv_pmos^2 + onoise_n.xnsource.xmns.nsg13_lv_nmos^2 + onoise_n.xnsource.xmni.nsg13_lv_nmos^2"
set bench = "onoise_rcontrol^2 + onoise_rreference^2 + onoise_rrange^2"

* ------------------------------------------------------------------------------
* Decade sweep
* ------------------------------------------------------------------------------
* The first noise analysis writes its spectrum to plot noise1.
noise v(fm) vcontrol dec 1 1e4 1e8 1
setplot noise1
let level = 10*log10($fold*(1e6/frequency)^2*(onoise_spectrum^2 - ($own) - ($bench)))
let k = 0
foreach decade 10k 100k 1m 10m 100m
  let point = level[k]
  echo "l_sweep_{$decade}_dbc = $&point"
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Relative noise of each copy at 1 MHz
* ------------------------------------------------------------------------------
noise v(sense_l) vcontrol dec 1 1e6 1e6 1
let s_load_1m_hz = (onoise_spectrum^2 - ($own) - ($bench))/($load_ua*1e-6)^2
echo "s_load_1m_hz = $&s_load_1m_hz"
set s_load = "$&s_load_1m_hz"

noise v(sense_p) vcontrol dec 1 1e6 1e6 1
let s_psource_1m_hz = (onoise_spectrum^2 - ($own) - ($bench))/($psource_ua*1e-6)^2
echo "s_psource_1m_hz = $&s_psource_1m_hz"
set s_psource = "$&s_psource_1m_hz"

noise v(sense_n) vcontrol dec 1 1e6 1e6 1
let s_nsource_1m_hz = (onoise_spectrum^2 - ($own) - ($bench))/($nsource_ua*1e-6)^2
echo "s_nsource_1m_hz = $&s_nsource_1m_hz"
set s_nsource = "$&s_nsource_1m_hz"

* IIN meter, as in the first cut's review. It misses P0a and the bank.
noise v(sense_iin) vcontrol dec 1 1e6 1e6 1
let iin_noise_pa = 1e12*sqrt(onoise_spectrum^2 - ($bench))
let l_iin_1m_dbc = 10*log10($fold*$alpha^2*(iin_noise_pa*1e-12/($iin_ua*1e-6))^2)
echo "iin_noise_pa = $&iin_noise_pa"
echo "l_iin_1m_dbc = $&l_iin_1m_dbc"

* ------------------------------------------------------------------------------
* Bias-path FM at 1 MHz and each device's share
* ------------------------------------------------------------------------------
* The weighted sum keeps the correlation between the copies, because IIN and
* P0a reach all three. The sum of squares leaves it out.
noise v(fm) vcontrol dec 1 1e6 1e6 1
print all
let l_bias_1m_dbc = 10*log10($fold*(onoise_spectrum^2 - ($own) - ($bench)))
let l_sumsq_1m_dbc = 10*log10($fold*($weight_l*$s_load + $weight_p*$s_psource + $weight_n*$s_nsource))
let l_control_1m_dbc = 10*log10($fold*onoise_rcontrol^2)
echo "l_bias_1m_dbc = $&l_bias_1m_dbc"
echo "l_sumsq_1m_dbc = $&l_sumsq_1m_dbc"
echo "l_control_1m_dbc = $&l_control_1m_dbc"

let k = 1
foreach device $devices
  let share = 10*log10($fold*onoise_$device^2)
  echo "fm_$labels[$&k]_dbc = $&share"
  let k = k + 1
end
.endc

.end
