* ==============================================================================
* ring.sp - ring-only bench, frequency per unit current
* ==============================================================================

.include ../spice/vco_core.sp

.param rng=1
.param tramp=2n
.param itrip=75u
.param ifloor=10u

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd  vdd  0  pwl(0 0 {tramp} {vdd})
vss  vss  0  0

* RNG held static through a resistor
brng  rng_src  0    v = {rng}*v(vdd)
rrng  rng_src  rng  10k

* ------------------------------------------------------------------------------
* IIN program in uA, the floor sunk from pin vbp and the rest from pin iin
* ------------------------------------------------------------------------------
* The sinks give way below 0.1 V, so the ramp never drives a pin negative.
* The first window opens late, because VBN settles slowly at the lowest step.
vprog  prog  0  pwl(0      0    {tramp} 12
+                   34n    12   34.05n  18
+                   43.5n  18   43.55n  30
+                   50n    30   50.05n  45
+                   56.5n  45   56.55n  60
+                   63n    60   63.05n  75
+                   69.5n  75   69.55n  90)
bsink  iin  0  i = (1e-6*v(prog) - {ifloor})*tanh(max(v(iin), 0)/0.05)
bfloor vbp  0  i = {ifloor}*min(v(prog)/12, 1)*tanh(max(v(vbp), 0)/0.05)

* ------------------------------------------------------------------------------
* Core and buffer input loads
* ------------------------------------------------------------------------------
xdut  iin  vbp  rng  n2  n4  vdd  vss  vco_core

* First inverter of the buffer, real on node 2 and dummy on node 4
xbn2  b2  n2  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u
xbp2  b2  n2  vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u
xbn4  b4  n4  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u
xbp4  b4  n4  vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u

* Second-stage input and tap wires
cb2  b2  0  3f
cb4  b4  0  3f
cw2  n2  0  1f
cw4  n4  0  1f

* ------------------------------------------------------------------------------
* Trip-point check at the top current (DC only)
* ------------------------------------------------------------------------------
* These copies have their own supplies, so they add nothing to the ring's VDD
* current, and the transient sources sit at zero during the DC sweeps.
vddb   vddb   0  {vdd}
vddc   vddc   0  {vdd}
vrngc  rngc   0  {rng*vdd}
isnk   iinc   0  {itrip - ifloor}
ifl    vbpc   0  {ifloor}
xbk    iinc   rngc  vbpc  vbnc  vddb  vss  bank

* CS load held at a forced output, input off
xload  vss    outf  vbpc        vddc  vss  stage_cs
vforc  outf   0     0

* Pull-down trip of each stage type
vtrip  intr   0     0
xtcsi  intr   outi  vbpc  vbnc  vddc  vss  stage_csi
xtcs   intr   outc  vbpc        vddc  vss  stage_cs

.control
save v(n2) i(vdd) v(vdd) v(iin) v(vbp) i(vddb) i(vforc) v(outi) v(outc)
tran 2p 76n
meas tran vsup find v(vdd) at=20n
let vmid = 0.5*vsup

* ------------------------------------------------------------------------------
* Frequency, k and VDD current at each IIN step
* ------------------------------------------------------------------------------
* The first two steps are long because the low range runs near 0.3 GHz there.
compose tstart values 22n 35.5n 45n 51.5n 58n 64.5n 71n
compose tstop  values 34n 43.5n 50n 56.5n 63n 69.5n 76n
compose level  values 12  18    30  45    60  75    90
let j = 0
foreach step 12 18 30 45 60 75 90
  let ta = tstart[j]
  let tb = tstop[j]
  let iin_ua = level[j]
  meas tran tm_first when v(n2)=$&vmid rise=1    from=$&ta to=$&tb
  meas tran tm_next  when v(n2)=$&vmid rise=2    from=$&ta to=$&tb
  meas tran tm_last  when v(n2)=$&vmid rise=last from=$&ta to=$&tb
  meas tran im_vdd   avg  i(vdd)                 from=$&ta to=$&tb
  meas tran vm_iin   avg  v(iin)                 from=$&ta to=$&tb
  meas tran vm_vbp   avg  v(vbp)            from=$&ta to=$&tb
  let periods = nint((tm_last - tm_first)/(tm_next - tm_first))
  let f_ghz = 1e-9*periods/(tm_last - tm_first)
  let k = f_ghz/iin_ua
  let idd_ua = -1e6*im_vdd
  let ibranch_ua = idd_ua - iin_ua
  let vsg_v = vsup - vm_vbp
  let shift_v = vm_iin - vm_vbp
  echo "f_{$step}_ghz = $&f_ghz"
  echo "k_{$step}_ghz_ua = $&k"
  echo "idd_{$step}_ua = $&idd_ua"
  echo "ibranch_{$step}_ua = $&ibranch_ua"
  echo "vsg_p0_{$step}_v = $&vsg_v"
  echo "shift_{$step}_v = $&shift_v"
  let j = j + 1
end

* ------------------------------------------------------------------------------
* Load saturation edge and inverter trip points (R4)
* ------------------------------------------------------------------------------
* The load is taken to leave saturation where its current has fallen 5% below
* its value at mid-supply. Scalars are carried as variables across the plots.
set vmid_s = "$&vmid"
set vsup_s = "$&vsup"

dc isnk 5u 110u 5u
meas dc im_bank find i(vddb) at=65u
let inbranch_ua = -1e6*im_bank - 75
echo "n_branch_75_ua = $&inbranch_ua"

dc vforc 0 1.35 2m
meas dc im_load find i(vforc) at=$vmid_s
let ilimit = 0.95*im_load
meas dc vm_sat when i(vforc)=$&ilimit
let vov_load = $vsup_s - vm_sat
let iload_ua = 1e6*im_load
echo "load_ua = $&iload_ua"
echo "load_vov_v = $&vov_load"
echo "load_sat_edge_v = $&vm_sat"
set vsat_s = "$&vm_sat"

dc vtrip 0 1.35 2m
meas dc vm_csi when v(outi)=$vmid_s
meas dc vm_cs  when v(outc)=$vmid_s
let margin = $vsat_s - 0.1 - vm_csi
echo "trip_csi_v = $&vm_csi"
echo "trip_cs_v = $&vm_cs"
echo "r4_margin_v = $&margin"
.endc

.end
