* ==============================================================================
* model_vtoi.sp - converter transfer into the bank for the model
* ==============================================================================
.include ../spice/bank.sp
.include ../spice/stage_cs.sp
.include ../spice/stage_csi.sp

* ------------------------------------------------------------------------------
* Supply, reference and range
* ------------------------------------------------------------------------------
vsupply  vdd      0        {vdd}
iref     vdd      iref     10u
vctrl    vctrl    0        0
vrange   rng      0        {vdd}

* ------------------------------------------------------------------------------
* Converter into the bank
* ------------------------------------------------------------------------------
xdut     vctrl    iref     vdd      iin_in   vbp_in  vdd  0  vtoi
vsense   iin      iin_in   0
vfloor   vbp      vbp_in   0
xbank    iin      rng      vbp      vbn     vdd  0  bank

* ------------------------------------------------------------------------------
* Ring gates on VBP and VBN, as stage copies at mid-rail
* ------------------------------------------------------------------------------
vmid     mid      0        {vdd/2}
xcs1     0        mid      vbp           vdd  0  stage_cs
xcs3     0        mid      vbp           vdd  0  stage_cs
xcs5     0        mid      vbp           vdd  0  stage_cs
xcsi2    0        mid      vbp      vbn  vdd  0  stage_csi
xcsi4    vdd      mid      vbp      vbn  vdd  0  stage_csi

.control
* IIN counts the floor, which the converter sinks from VBP
dc vctrl 0.2 0.9 0.005
let iin_a = i(vsense) + i(vfloor)
let floor_a = i(vfloor)
write vtoi_1.raw iin_a floor_a
alter vrange dc = 0
dc vctrl 0.2 0.9 0.005
let iin_a = i(vsense) + i(vfloor)
let floor_a = i(vfloor)
write vtoi_0.raw iin_a floor_a
.endc

.end
