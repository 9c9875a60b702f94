* ==============================================================================
* ring.sp - ring-only bench, frequency per unit current
* ==============================================================================

.include ../spice/vco_core.sp

.param rng=1
.param tramp=2n
.param itrip=200u

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd  vdd  0  pwl(0 0 {tramp} {vdd})
vss  vss  0  0

* RNG held static through a resistor
brng  rng_src  0    v = {rng}*v(vdd)
rrng  rng_src  rng  10k

* ------------------------------------------------------------------------------
* IIN program in uA, sunk from pin iin
* ------------------------------------------------------------------------------
* The sink gives way below 0.1 V on iin, so the ramp never drives the pin negative.
* The first window opens late, because VBN settles slowly at 8 uA.
vprog  prog  0  pwl(0      0    {tramp} 16
+                   34n    16   34.05n  20
+                   43n    20   43.05n  28
+                   52n    28   52.05n  40
+                   61n    40   61.05n  55
+                   70n    55   70.05n  70
+                   79n    70   79.05n  85
+                   88n    85   88.05n  110
+                   97n    110  97.05n  150
+                   106n   150  106.05n 200)
bsink  iin  0  i = 1e-6*v(prog)*tanh(max(v(iin), 0)/0.05)

* ------------------------------------------------------------------------------
* Core and buffer input loads
* ------------------------------------------------------------------------------
xdut  iin  rng  n2  n4  vdd  vss  vco_core

* First inverter of the buffer, real on node 2 and dummy on node 4
xbn2  b2  n2  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
xbp2  b2  n2  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u
xbn4  b4  n4  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
xbp4  b4  n4  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u

* Second-stage input and tap wires
cb2  b2  0  2f
cb4  b4  0  2f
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
isnk   iinc   0  {itrip}
xbk    iinc   rngc  iinc  vbnc  vblc  vddb  vss  bank

* CS load held at a forced output, input off
xload  vss    outf  vblc        vddc  vss  stage_cs
vforc  outf   0     0

* Pull-down trip of each stage type
vtrip  intr   0     0
xtcsi  intr   outi  iinc  vbnc  vddc  vss  stage_csi
xtcs   intr   outc  vblc        vddc  vss  stage_cs

* ------------------------------------------------------------------------------
* IIN to stage-current bandwidth at the floor (AC only)
* ------------------------------------------------------------------------------
* A second core sits at its DC point with IIN at the floor. Copies of a load and
* of both inverter-stage sources, with their drains held at mid-supply, read
* the stage currents. The sink is zero in the transient, so this core is idle,
* and 10 MOhm to ground keeps its operating point defined.
vddw   vddw   0  {vdd}
vrngw  rngw   0  {rng*vdd}
iinw   iinw   0  dc 0 ac 1
rinw   iinw   0  10meg
xbw    iinw   rngw  n2w  n4w  vddw  vss  vco_core
xwl    dwl    xbw.vbl  vddw  vddw  sg13_lv_pmos  w=5.5u  l=0.4u  ng=2
xwp    dwp    iinw     vddw  vddw  sg13_lv_pmos  w=72u   l=0.5u  ng=24
xwn    dwn    xbw.vbn  vss   vss   sg13_lv_nmos  w=16u   l=0.5u  ng=8
vwl    dwl    0  {vdd/2}
vwp    dwp    0  {vdd/2}
vwn    dwn    0  {vdd/2}

.control
save v(n2) i(vdd) v(vdd) v(iin) i(vddb) i(vforc) v(outi) v(outc) i(vwl) i(vwp) i(vwn)
tran 2p 115n
meas tran vsup find v(vdd) at=20n
let vmid = 0.5*vsup

* ------------------------------------------------------------------------------
* Frequency, k and VDD current at each IIN step
* ------------------------------------------------------------------------------
* The first window is long, because the bias settles from the supply ramp.
compose tstart values 22n 37n 46n 55n 64n 73n 82n 91n 100n 109n
compose tstop  values 34n 43n 52n 61n 70n 79n 88n 97n 106n 115n
compose level  values 16  20  28  40  55  70  85  110  150  200
let j = 0
foreach step 016 020 028 040 055 070 085 110 150 200
  let ta = tstart[j]
  let tb = tstop[j]
  let iin_ua = level[j]
  meas tran tm_first when v(n2)=$&vmid rise=1    from=$&ta to=$&tb
  meas tran tm_next  when v(n2)=$&vmid rise=2    from=$&ta to=$&tb
  meas tran tm_last  when v(n2)=$&vmid rise=last from=$&ta to=$&tb
  meas tran im_vdd   avg  i(vdd)                 from=$&ta to=$&tb
  meas tran vm_iin   avg  v(iin)                 from=$&ta to=$&tb
  let periods = nint((tm_last - tm_first)/(tm_next - tm_first))
  let f_ghz = 1e-9*periods/(tm_last - tm_first)
  let k = f_ghz/iin_ua
  let idd_ua = -1e6*im_vdd
  let ibranch_ua = idd_ua - iin_ua
  let vsg_v = vsup - vm_iin
  echo "f_{$step}_ghz = $&f_ghz"
  echo "k_{$step}_ghz_ua = $&k"
  echo "idd_{$step}_ua = $&idd_ua"
  echo "ibranch_{$step}_ua = $&ibranch_ua"
  echo "vsg_p0_{$step}_v = $&vsg_v"
  let j = j + 1
end

* ------------------------------------------------------------------------------
* Load saturation edge and inverter trip points (R4)
* ------------------------------------------------------------------------------
* The load is taken to leave saturation where its current has fallen 5% below
* its value at mid-supply. Scalars are carried as variables across the plots.
set vmid_s = "$&vmid"
set vsup_s = "$&vsup"

dc isnk 10u 220u 5u
meas dc im_bank find i(vddb) at=67u
let inbranch_ua = -1e6*im_bank - 67
echo "bias_branches_67_ua = $&inbranch_ua"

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

* ------------------------------------------------------------------------------
* Bandwidth at the floor
* ------------------------------------------------------------------------------
alter iinw dc = 20u
ac dec 40 1e5 1e10
let gl = abs(i(vwl))
let gp = abs(i(vwp))
let gn = abs(i(vwn))
let hl = gl[0]/sqrt(2)
let hp = gp[0]/sqrt(2)
let hn = gn[0]/sqrt(2)
meas ac fm_load when gl=$&hl fall=1
meas ac fm_psrc when gp=$&hp fall=1
meas ac fm_nsrc when gn=$&hn fall=1
let v = fm_load/1e6
echo "bw_load_mhz = $&v"
let v = fm_psrc/1e6
echo "bw_psrc_mhz = $&v"
let v = fm_nsrc/1e6
echo "bw_nsrc_mhz = $&v"
.endc

.end
