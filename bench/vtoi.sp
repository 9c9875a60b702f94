* ==============================================================================
* vtoi.sp - DC transfer bench of the V-to-I converter
* ==============================================================================
.param rng = 1

.include ../spice/vtoi.sp
.include ../spice/bank.sp

* ------------------------------------------------------------------------------
* Supplies, reference and range
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
vconv     vdd       vdd_conv 0
vbank     vdd       vdd_bank 0
iref      vdd       iref     10u
vctrl     vctrl     0        0
vrange    rng       0        {rng*vdd}

* ------------------------------------------------------------------------------
* Converter into the bank
* ------------------------------------------------------------------------------
xdut      vctrl     iref     iin_in   vbp_in  vdd_conv  0  vtoi
vsense    iin       iin_in   0
vfloor    vbp       vbp_in   0
xbank     iin       rng      vbp      vbn     vdd_bank  0  bank

.control
save v(vdd) i(vconv) i(vbank) i(vsense) i(vfloor) v(iin) v(vbp) v(xdut.source1) v(xdut.tail) v(xdut.vref)
op
let supply = v(vdd)
set vmax = "$&supply"

* ------------------------------------------------------------------------------
* Transfer, 0 to VDD in 5 mV steps
* ------------------------------------------------------------------------------
* IIN counts the floor, which the converter sinks from VBP.
dc vctrl 0 $vmax 0.005
let iin_ua = 1e6*(i(vsense) + i(vfloor))
let points = length(iin_ua)
let iin_floor_ua = iin_ua[0]
let iin_top_ua = iin_ua[points - 1]
let level_on = iin_floor_ua + 0.05*(iin_top_ua - iin_floor_ua)
let level_top = iin_floor_ua + 0.95*(iin_top_ua - iin_floor_ua)
meas dc v_on_v when iin_ua = level_on cross=1
meas dc v_top_v when iin_ua = level_top cross=1
meas dc iin_0v30_ua find iin_ua at=0.3
meas dc iin_0v80_ua find iin_ua at=0.8
let slope = deriv(iin_ua)
meas dc gm_max_ua_v max slope
let idd_ua = 1e6*i(vconv) + 10
meas dc idd_0v80_ua find idd_ua at=0.8
meas dc vref_v find v(xdut.vref) at=0
echo "iin_floor_ua = $&iin_floor_ua"
echo "iin_top_ua = $&iin_top_ua"
echo "v_on_v = $&v_on_v"
echo "v_top_v = $&v_top_v"
echo "iin_0v30_ua = $&iin_0v30_ua"
echo "iin_0v80_ua = $&iin_0v80_ua"
echo "gm_max_ua_v = $&gm_max_ua_v"
echo "idd_0v80_ua = $&idd_0v80_ua"
echo "vref_v = $&vref_v"

* ------------------------------------------------------------------------------
* Margins
* ------------------------------------------------------------------------------
* MN1 at 0.8 V, P0a at the floor and at the top. Each is VDS less VDSAT.
alter vctrl dc = 0.8
op
let input_margin_v = v(iin) - v(xdut.source1) - @n.xdut.xmn1.nsg13_lv_nmos[vdss]
let p0a_top_margin_v = v(vdd) - v(iin) - @n.xbank.xp0a.nsg13_lv_pmos[vdss]
let shift_v = v(iin) - v(vbp)
let tail_0v80_v = v(xdut.tail)
echo "input_margin_v = $&input_margin_v"
echo "p0a_top_margin_v = $&p0a_top_margin_v"
echo "shift_v = $&shift_v"
echo "tail_0v80_v = $&tail_0v80_v"
alter vctrl dc = 0
op
let p0a_floor_margin_v = v(vdd) - v(iin) - @n.xbank.xp0a.nsg13_lv_pmos[vdss]
echo "p0a_floor_margin_v = $&p0a_floor_margin_v"
.endc

.end
