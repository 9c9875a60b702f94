* ==============================================================================
* loopgain.sp - ring loop gain at the DC point, Vctrl 0.3 V
* ==============================================================================
* A Tian probe sits in the feedback wire from node 5 to CS1's gate, so the
* ring stays closed at DC and rests at the point where every stage sits at its
* own trip point. The core is built here from its bank and ring, because the
* probe needs that wire. The buffer loads it as in the macro.
*
* The converter is replaced by a bench sink at the core's floor current, which
* is what the converter gives at Vctrl 0.3 V. The converter of the first cut
* tops out near 55 uA and cannot drive this core's IIN range.
*
* VBP keeps the core's own decoupling. VBN and VBL are held by bench capacitors
* for AC, because the core leaves them undecoupled to keep their bandwidth at
* the floor current. Left free, both follow the ring nodes through the sources'
* gate-drain capacitance and close a second loop through every stage, and the
* probe's return ratio then never turns through 180 degrees.
.param rng   = 1

.include ../spice/bank.sp
.include ../spice/ring.sp

* ------------------------------------------------------------------------------
* Supplies and bias at their final values
* ------------------------------------------------------------------------------
vsupply    vdd_src   0      {vdd}
rsupply    vdd_src   vdd    0.5
ifloor     iin       0      20u
rfloor     iin       0      2meg
vrange_in  rng_in    0      {(1 - rng) * vdd}
xrange     rng       rng_in vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Core with the probe, buffer
* ------------------------------------------------------------------------------
xbank      iin rng iin vbn vbl vdd 0             bank
xring      n1 n2 n3 n4 x y iin vbn vbl vdd 0     ring
xbuf       n2 n4 ckout vdd 0                     buf
cckout     ckout 0 20f
cwire_iin  iin   0      4f
chold_vbn  vbn   0      1u
chold_vbl  vbl   vdd    1u

* ------------------------------------------------------------------------------
* Tian probe from node 5 (x) to CS1's gate (y)
* ------------------------------------------------------------------------------
vprobe     x y       dc 0 ac 1
iprobe     0 x       dc 0 ac 0

.control
op
ac dec 50 1e3 1e11
write probe_voltage.raw v(x) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1e3 1e11
write probe_current.raw v(x) i(vprobe)
.endc
.end
