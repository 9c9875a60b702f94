* ==============================================================================
* vtoi.sp - DC transfer bench of the V-to-I converter
* ==============================================================================
.include ../spice/vtoi.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
vconv     vdd       vdd_conv 0
iref      vdd       iref     10u
iref_held vdd       iref_held 10u
vctrl     vctrl     0        0

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Stand-in for the P0a diode: 0.88 V at 50 uA at ss, 1.08 V, -40 C
xload     load_in   load_in  vdd      vdd  sg13_lv_pmos w=1.5u l=0.25u ng=1
vsense    load_in   iin      0

* Second converter with iin held at 0.20 V at every corner, for the margins
vhold     hold      0        0.2
vsense_held hold    iin_held 0

* ------------------------------------------------------------------------------
* Converters
* ------------------------------------------------------------------------------
xdut      vctrl     iref      iin      vdd_conv 0  vtoi
xheld     vctrl     iref_held iin_held vdd      0  vtoi

.control
save v(vdd) i(vsense) i(vsense_held) i(vconv) v(iin) v(iin_held) v(xdut.source1) v(xdut.load1) v(xheld.tail_low)
+ v(xheld.xo) v(xheld.x3) v(xheld.xt)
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
let iin_node = v(iin)
let v_iin_top_v = iin_node[points - 1]

* Converter supply at 0.8 V, IREF's 10 uA included
let idd_ua = i(vconv) * 1e6 + 10
meas dc idd_0v80_ua find idd_ua at=0.8

* Currents with iin held at 0.20 V
let held_ua = i(vsense_held) * 1e6
let held_floor_ua = held_ua[0]
let held_top_ua = held_ua[points - 1]

echo "iin_floor_ua = $&iin_floor_ua"
echo "iin_top_ua = $&iin_top_ua"
echo "v_on_v = $&v_on_v"
echo "v_top_v = $&v_top_v"
echo "iin_0v30_ua = $&iin_0v30_ua"
echo "iin_0v80_ua = $&iin_0v80_ua"
echo "gm_max_ua_v = $&gm_max_ua_v"
echo "idd_0v80_ua = $&idd_0v80_ua"
echo "v_iin_top_v = $&v_iin_top_v"
echo "held_floor_ua = $&held_floor_ua"
echo "held_top_ua = $&held_top_ua"

* Output margins on the held converter at the top current, VCTRL at VDD.
* Each is the top device's VDS less its VDSAT, since the unit below it is
* meant to sit at a low drain voltage.
alter vctrl dc = $vmax
op
let sat_margin_v = v(iin_held) - v(xheld.xo) - @n.xheld.xmnoc.nsg13_lv_nmos[vdss]
let floor_margin_v = v(iin_held) - v(xheld.x3) - @n.xheld.xmn3c.nsg13_lv_nmos[vdss]
let tail_margin_v = v(xheld.tail_low) - v(xheld.xt) - @n.xheld.xmntc.nsg13_lv_nmos[vdss]
echo "sat_margin_v = $&sat_margin_v"
echo "floor_margin_v = $&floor_margin_v"
echo "tail_margin_v = $&tail_margin_v"

* Input margin at 0.8 V
alter vctrl dc = 0.8
op
let input_margin_v = v(xdut.load1) - v(xdut.source1) - @n.xdut.xmn1.nsg13_lv_nmos[vdss]
echo "input_margin_v = $&input_margin_v"
.endc

.end
