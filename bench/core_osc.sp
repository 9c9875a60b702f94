* ==============================================================================
* core_osc.sp - extracted core alone, start-up at the floor current
* ==============================================================================
.param rng    = 1
.param iinmin = 10u
.param ifloor = 10u
.param tramp  = 2n

.include ../spice/vco_core.sp
.include ../spice/buf.sp

* ------------------------------------------------------------------------------
* Supply, ramped from zero
* ------------------------------------------------------------------------------
vsupply   vdd_src  0        pwl(0 0 {tramp} {vdd})
rsupply   vdd_src  vdd      0.5
csupply   vdd      0        10p

* ------------------------------------------------------------------------------
* Floor current, ramped with the supply
* ------------------------------------------------------------------------------
* As in the converter, the fixed floor is sunk from vbp and the rest of IIN
* from iin. Each sink gives way below 50 mV, so the ramp never pulls a pin
* negative, and has 20 MOhm beside it.
bsink     iin      0        i = {iinmin - ifloor} * min(max(v(vdd), 0) / {vdd}, 1) * tanh(max(v(iin), 0) / 0.05)
rsink     iin      0        20meg
csink     iin      0        0.2p
bfloor    vbp      0        i = {ifloor} * min(max(v(vdd), 0) / {vdd}, 1) * tanh(max(v(vbp), 0) / 0.05)
rfloor    vbp      0        20meg
cfloor    vbp      0        0.2p

* ------------------------------------------------------------------------------
* Range select through a kit inverter
* ------------------------------------------------------------------------------
vrange_in rng_in   0        pwl(0 0 {tramp} {(1 - rng) * vdd})
xrange    rng      rng_in   vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Core, with the buffer on node 2 and its dummy on node 4
* ------------------------------------------------------------------------------
xdut      iin      vbp      rng      n2  n4  vdd  0  vco_core
xload     n2       n4       ckout    vdd  0  buf
cwire2    n2       0        1f
cwire4    n4       0        1f
cckout    ckout    0        20f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(n2) v(vdd) i(vsupply)
tran 10p 60n
write run.raw v(n2) v(vdd)
.endc
.end
