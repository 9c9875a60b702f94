* ==============================================================================
* vtoi_mc.sp - V-to-I converter operating point for mismatch
* ==============================================================================
.param vctrl = 0.5

.include ../spice/vtoi.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
iref      vdd       iref     10u
vcontrol  vctrl     0        {vctrl}

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* P0a diode of the bank, copied
xload     load_in   load_in  vdd      vdd  sg13_lv_pmos w=1.3u l=0.18u ng=1
vsense    load_in   iin      0

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------
xdut      vctrl     iref     iin      vdd      0  vtoi

.control
save i(vsense) v(xdut.vref)
op
let iin_ua = i(vsense) * 1e6
let vref_v = v(xdut.vref)
echo "iin_ua = $&iin_ua"
echo "vref_v = $&vref_v"
.endc

.end
