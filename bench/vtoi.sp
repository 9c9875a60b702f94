* ==============================================================================
* vtoi.sp - DC transfer bench of the V-to-I converter
* ==============================================================================
.param rng = 1

.include ../spice/vtoi.sp
.include ../spice/bank.sp
.include ../spice/stage_cs.sp
.include ../spice/stage_csi.sp

* ------------------------------------------------------------------------------
* Supplies, reference and range
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
vconv     vdd       vdd_conv 0
vbank     vdd       vdd_bank 0
iref      vdd       iref     10u
vctrl     vctrl     0        dc 0 ac 1
vrange    rng       0        {rng*vdd}

* ------------------------------------------------------------------------------
* Converter into the bank
* ------------------------------------------------------------------------------
xdut      vctrl     iref     vdd      iin_in   vbp_in  vdd_conv  0  vtoi
vsense    iin       iin_in   0
vfloor    vbp       vbp_in   0
xbank     iin       rng      vbp      vbn     vdd_bank  0  bank

* ------------------------------------------------------------------------------
* Ring gates on VBP and VBN, as stage copies at mid-rail
* ------------------------------------------------------------------------------
* The first load copy's current is the stage current that the bandwidth is
* taken on. Each inverter copy has its input low or high, as in the ring.
vmid      mid       0        {vdd/2}
xcs1      0         load1    vbp           vdd  0  stage_cs
vmeter    load1     mid      0
xcs3      0         mid      vbp           vdd  0  stage_cs
xcs5      0         mid      vbp           vdd  0  stage_cs
xcsi2     0         mid      vbp      vbn  vdd  0  stage_csi
xcsi4     vdd       mid      vbp      vbn  vdd  0  stage_csi

.control
save v(vdd) i(vconv) i(vbank) i(vsense) i(vfloor) i(vmeter) v(iin) v(vbp) v(xdut.source1) v(xdut.tail) v(xdut.vref)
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
let load_ua = 1e6*i(vmeter)
let load_floor_ua = load_ua[0]
let load_top_ua = load_ua[points - 1]
meas dc load_0v30_ua find load_ua at=0.3
meas dc load_0v80_ua find load_ua at=0.8
echo "iin_floor_ua = $&iin_floor_ua"
echo "iin_top_ua = $&iin_top_ua"
echo "v_on_v = $&v_on_v"
echo "v_top_v = $&v_top_v"
echo "iin_0v30_ua = $&iin_0v30_ua"
echo "iin_0v80_ua = $&iin_0v80_ua"
echo "gm_max_ua_v = $&gm_max_ua_v"
echo "idd_0v80_ua = $&idd_0v80_ua"
echo "vref_v = $&vref_v"
echo "load_floor_ua = $&load_floor_ua"
echo "load_0v30_ua = $&load_0v30_ua"
echo "load_0v80_ua = $&load_0v80_ua"
echo "load_top_ua = $&load_top_ua"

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

* ------------------------------------------------------------------------------
* Bandwidth from VCTRL to IIN and to the load copy
* ------------------------------------------------------------------------------
* Each -3 dB point is taken against the response at 1 kHz, and the peak of
* the load copy's response over that value shows the P0a diode's damping. IIN
* is MN1's drain current, so its response has no -3 dB point in the sweep and
* only its gain is printed, with its fall from 1 kHz to 1 MHz. That fall is
* the doublet of the turn-on filter, whose node MNR's gate capacitance
* couples to the tail. The levels stop short of the top plateau, where the
* load copy has no -3 dB point. 0.30 V is kept because the converter turns on
* there at the fast hot corners, where the load's bandwidth is least.
foreach level 0.30 0.40 0.50 0.60
  alter vctrl dc = $level
  ac dec 40 1e3 1e11
  let h_iin = abs(i(vsense) + i(vfloor))
  let doublet_pct = 100*(1 - h_iin[120]/h_iin[0])
  let h_load = abs(i(vmeter))
  let edge_load = h_load[0]/sqrt(2)
  let peak_load = vecmax(h_load)/h_load[0]
  let gm_iin = 1e6*h_iin[0]
  let gm_load = 1e6*h_load[0]
  meas ac bw_load when h_load = edge_load fall=1
  let bw_load_mhz = bw_load/1e6
  echo "gm_iin_{$level}_ua_v = $&gm_iin"
  echo "doublet_{$level}_pct = $&doublet_pct"
  echo "gm_load_{$level}_ua_v = $&gm_load"
  echo "bw_load_{$level}_mhz = $&bw_load_mhz"
  echo "peak_load_{$level} = $&peak_load"
  destroy
end
.endc

.end
