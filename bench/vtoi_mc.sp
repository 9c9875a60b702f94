* ==============================================================================
* vtoi_mc.sp - V-to-I converter operating point for mismatch
* ==============================================================================
.param vctrl = 0.5

.include ../spice/vtoi.sp
.include ../spice/bank.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
iref      vdd       iref     10u
vcontrol  vctrl     0        {vctrl}

vrange    rng       0        {vdd}

* ------------------------------------------------------------------------------
* Converter into the bank, high range
* ------------------------------------------------------------------------------
xdut      vctrl     iref     vdd      iin_in   vbp_in   vdd  0  vtoi
vsense    iin       iin_in   0
vfloor    vbp       vbp_in   0
xbank     iin       rng      vbp      vbn      vdd  0  bank

.control
save i(vsense) i(vfloor) v(xdut.vref)
op
let iin_ua = (i(vsense) + i(vfloor)) * 1e6
let vref_v = v(xdut.vref)
echo "iin_ua = $&iin_ua"
echo "vref_v = $&vref_v"
.endc

.end
