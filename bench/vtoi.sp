* ==============================================================================
* vtoi.sp - DC transfer bench of the V-to-I converter
* ==============================================================================
.include ../spice/vtoi.sp
.include ../spice/bank.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vsupply   vdd       0      {vdd}
vconv     vdd       vdd_conv 0
iref      vdd       iref   10u
vctrl     vctrl     0      0

* ------------------------------------------------------------------------------
* Load: the bank in the high range, VBP tied to its input
* ------------------------------------------------------------------------------
xbank     bank_in   vdd    bank_in  vbn    vdd    0  bank
vsense    bank_in   iin    0

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------
xdut      vctrl     iref   iin    vdd_conv 0  vtoi

.control
save v(vdd) i(vsense) i(vconv) v(iin) v(xdut.source1) v(xdut.load1)
op
let supply = v(vdd)
set vmax = "$&supply"

* Sweep 0 to VDD in 5 mV steps
dc vctrl 0 $vmax 0.005
let iin_ua = i(vsense) * 1e6
let points = length(iin_ua)
let iin_floor_ua = iin_ua[0]
let iin_top_ua = iin_ua[points - 1]
let level_on = iin_floor_ua + 0.05 * (iin_top_ua - iin_floor_ua)
let level_top = iin_floor_ua + 0.95 * (iin_top_ua - iin_floor_ua)
meas dc v_on_v when iin_ua = level_on cross=1
meas dc v_top_v when iin_ua = level_top cross=1
meas dc iin_0v30_ua find iin_ua at=0.3
meas dc iin_0v80_ua find iin_ua at=0.8
let slope = deriv(iin_ua)
meas dc gm_max_ua_v max slope

* Converter supply at 0.8 V, IREF's 10 uA included
let idd_ua = i(vconv) * 1e6 + 10
meas dc idd_0v80_ua find idd_ua at=0.8

echo "iin_floor_ua = $&iin_floor_ua"
echo "iin_top_ua = $&iin_top_ua"
echo "v_on_v = $&v_on_v"
echo "v_top_v = $&v_top_v"
echo "iin_0v30_ua = $&iin_0v30_ua"
echo "iin_0v80_ua = $&iin_0v80_ua"
echo "gm_max_ua_v = $&gm_max_ua_v"
echo "idd_0v80_ua = $&idd_0v80_ua"

* Saturation margins at 0.8 V: output sink and input device
alter vctrl dc = 0.8
op
let sat_margin_v = v(iin) - @n.xdut.xmno.nsg13_lv_nmos[vdss]
let input_margin_v = v(xdut.load1) - v(xdut.source1) - @n.xdut.xmn1.nsg13_lv_nmos[vdss]

echo "sat_margin_v = $&sat_margin_v"
echo "input_margin_v = $&input_margin_v"
.endc

.end
