* ==============================================================================
* loopgain.sp - ring loop gain at the DC point, Vctrl 0.3 V
* ==============================================================================
* A Tian probe sits in the feedback wire from node 5 to CS1's gate, so the
* ring stays closed at DC and rests at the point where every stage sits at its
* own trip point. The core is built here from its bank and ring, because the
* probe needs that wire. The converter and buffer load it as in the macro.
*
* VBP and VBN are held by bench capacitors for AC, so that the figure is the
* ring's own loop. Left free, both follow the ring nodes through the sources'
* gate-drain capacitance and close a second loop through every stage, and the
* probe's return ratio then never turns through 180 degrees.
.param rng   = 1
.param vctrl = 0.3

.include ../spice/bank.sp
.include ../spice/ring.sp

* ------------------------------------------------------------------------------
* Supplies and bias at their final values
* ------------------------------------------------------------------------------
vsupply    vdd_src   0      {vdd}
rsupply    vdd_src   vdd    0.5
ireference vdd       iref   10u
rreference vdd       iref   20meg
vcontrol   vctrl_src 0      {vctrl}
rcontrol   vctrl_src vctrl  1k
ccontrol   vctrl     0      1p
vrange_in  rng_in    0      {(1 - rng) * vdd}
xrange     rng       rng_in vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Converter, core with the probe, buffer
* ------------------------------------------------------------------------------
xvtoi      vctrl iref vdd iin vbp vdd 0          vtoi
xbank      iin rng vbp vbn vdd 0                 bank
xring      n1 n2 n3 n4 x y vbp vbn vdd 0         ring
xbuf       n2 n4 ckout vdd 0                     buf
cckout     ckout 0 20f
chold_vbp  vbp   vdd    1u
chold_vbn  vbn   0      1u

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
