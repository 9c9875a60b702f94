* ==============================================================================
* split.sp - VDD current of each block at 1.8 GHz
* ==============================================================================
* The blocks of the macro are placed one by one, each on its own VDD meter, as
* spice/gusring.sp joins them and with its wire loads. The extracted core does
* not separate its ring from the bank's N branch, so the core is split only
* into the current that IIN and the floor carry through the P0 diodes and the
* rest. vctrl is the
* 1.8 GHz point of the tune bench at tt in the high range.
.param vctrl = 0.5725
.param rng   = 1

.include stimulus.inc
.include ../spice/vtoi.sp
.include ../spice/vco_core.sp
.include ../spice/buf.sp
.include ../spice/ckdiv2.sp
.include ../spice/gusring.sp

vcontrol vctrl_src 0 pwl(0 0 {tramp} {vctrl})

* ------------------------------------------------------------------------------
* Blocks on their own meters
* ------------------------------------------------------------------------------
vm_conv  vdd  vdd_conv  0
vm_core  vdd  vdd_core  0
vm_buf   vdd  vdd_buf   0
vm_iin   iin_core   iin    0
vm_vbp   vbp_core   vbp    0
xvtoi    vctrl  iref   rstb   iin       vbp       vdd_conv  0        vtoi
xcore    iin_core   vbp_core   rng  n2  n4  vdd_core  0       vco_core
xbuf     n2     n4     ckout     vdd_buf   0                  buf
xdiv     ckout  rstb   ckdiv2    vddd      0                  ckdiv2

xwires   vctrl  iref   iin    rng    n2     n4     ckout  rstb  ckdiv2  0  gusring_wires

.option method=gear reltol=1e-4
.control
save v(ckout) i(vsupply) i(vm_conv) i(vm_core) i(vm_buf) i(vm_iin) i(vm_vbp) i(ireference)
tran 10p 100n

* ------------------------------------------------------------------------------
* Means over the last 40 ns
* ------------------------------------------------------------------------------
meas tran f_period trig v(ckout) val=0.6 rise=60 targ v(ckout) val=0.6 rise=80
let f_ghz = 20/f_period/1e9
meas tran i_total avg i(vsupply) from=60n to=100n
meas tran i_conv avg i(vm_conv) from=60n to=100n
meas tran i_core avg i(vm_core) from=60n to=100n
meas tran i_buf avg i(vm_buf) from=60n to=100n
meas tran i_diodes avg i(vm_iin) from=60n to=100n
meas tran i_floor avg i(vm_vbp) from=60n to=100n
let total_ua = -1e6*i_total
let converter_ua = 1e6*(i_conv) + 10
let core_ua = 1e6*i_core
let diodes_ua = 1e6*(i_diodes + i_floor)
let core_rest_ua = core_ua - diodes_ua
let buffer_ua = 1e6*i_buf
echo "f_ghz = $&f_ghz"
echo "total_ua = $&total_ua"
echo "converter_ua = $&converter_ua"
echo "core_ua = $&core_ua"
echo "diodes_ua = $&diodes_ua"
echo "core_rest_ua = $&core_rest_ua"
echo "buffer_ua = $&buffer_ua"
.endc
.end
