* ==============================================================================
* loopgain.sp - ring loop gain at the DC point, Vctrl 0.3 V
* ==============================================================================
* The ring stays closed. Its DC point is the one where every stage sits at its
* own trip point. A small current is injected on node 2 and then on node 4, and
* each stage's gain is its output over its input node from the run whose
* injection is on neither; gusring.post multiplies the five.
.param rng   = 1
.param vctrl = 0.3

* ------------------------------------------------------------------------------
* Supplies and bias at their final values
* ------------------------------------------------------------------------------
vsupply   vdd_src 0       {vdd}
rsupply   vdd_src vdd     0.5
ireference vdd    iref    10u
rreference vdd    iref    20meg
vcontrol  vctrl_src 0     {vctrl}
rcontrol  vctrl_src vctrl 1k
ccontrol  vctrl   0       1p
vrange_in rng_in  0       {(1 - rng) * vdd}
xrange    rng     rng_in  vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Converter, core and buffer as in the macro
* ------------------------------------------------------------------------------
xvtoi     vctrl iref iin vdd 0      vtoi
xcore     iin rng n2 n4 vdd 0       vco_core
xbuf      n2 n4 ckout vdd 0         buf
cckout    ckout 0 20f

* ------------------------------------------------------------------------------
* Injections
* ------------------------------------------------------------------------------
iinject2  0 n2 dc 0 ac 1
iinject4  0 n4 dc 0 ac 0

.control
op
ac dec 200 1e7 1e11
let n1 = v(xcore.n1)
let n2 = v(n2)
let n3 = v(xcore.n3)
let n4 = v(n4)
let n5 = v(xcore.n5)
write inject2.raw n1 n2 n3 n4 n5
alter @iinject2[acmag] = 0
alter @iinject4[acmag] = 1
ac dec 200 1e7 1e11
let n1 = v(xcore.n1)
let n2 = v(n2)
let n3 = v(xcore.n3)
let n4 = v(n4)
let n5 = v(xcore.n5)
write inject4.raw n1 n2 n3 n4 n5
.endc
.end
