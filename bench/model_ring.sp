* ==============================================================================
* model_ring.sp - ring delays and edges against IIN
* ==============================================================================
* Run by the model's command bench, which sets the floor, repeats the step
* below for each IIN sink, and reads the raw files. The core is the macro's
* own view, extracted where the configuration gives its layout.
.param rng    = 1
.param ifloor = 10u

.include ../spice/bank.sp
.include ../spice/stage_cs.sp
.include ../spice/stage_csi.sp

* ------------------------------------------------------------------------------
* Supply, range and bias
* ------------------------------------------------------------------------------
* The floor is sunk from VBP, as the converter does, and the rest of IIN from
* the P0a drain.
vsupply  vdd      0    {vdd}
vrange   rng_src  0    {rng*vdd}
rrange   rng_src  rng  10k
isink    iin      0    0
ifloor   vbp      0    {ifloor}

* ------------------------------------------------------------------------------
* Core with the macro's loads
* ------------------------------------------------------------------------------
* Node 2 carries the buffer's input and node 4 its dummy, each with the top
* level's 2 fF of wire. A 50 ps current pulse into node 2 starts the ring
* from its operating point.
xdut     iin  vbp  rng  n2  n4  vdd  0  vco_core
xbuf     n2   n4   out  vdd  0  buf
cout     out  0    20f
xcw_n2   n2   0    cparasitic c=2.0f
xcw_n4   n4   0    cparasitic c=2.0f
ikick    n2   0    pulse(0 50u 0.1n 10p 10p 50p 1)

* ------------------------------------------------------------------------------
* Bank copy with the same sinks
* ------------------------------------------------------------------------------
* VBN is inside the core, so the stage copies take their bias from a copy of
* the bank that carries the same currents.
isinkc   iinc     0    0
ifloorc  vbpc     0    {ifloor}
xbankc   iinc     rng  vbpc  vbnc  vdd  0  bank

* ------------------------------------------------------------------------------
* Stage current copies at mid-rail
* ------------------------------------------------------------------------------
* A CS stage with its input low carries its load current alone, and an
* inverter stage its PMOS source current with the input low or its NMOS
* source current with the input high.
vmid      mid      0  {vdd/2}
xload     0        load     vbpc        vdd  0  stage_cs
vmeter_l  load     mid      0
xpsource  0        psource  vbpc  vbnc  vdd  0  stage_csi
vmeter_p  psource  mid      0
xnsource  vdd      nsource  vbpc  vbnc  vdd  0  stage_csi
vmeter_n  mid      nsource  0

.option method=gear
.control
* One IIN step. The command bench repeats these lines for each step of its
* grid, with its own sink, stop time and file names.
alter isink dc = 0
alter isinkc dc = 0
op
let iin_a  = @isink[dc] + @ifloor[dc]
let load_a = i(vmeter_l)
let psrc_a = i(vmeter_p)
let nsrc_a = i(vmeter_n)
let vbp_v  = v(vbpc)
let vbn_v  = v(vbnc)
write ring_op_0.raw iin_a load_a psrc_a nsrc_a vbp_v vbn_v
tran 5p 20n
write ring_0.raw v(xdut.n1) v(n2) v(xdut.n3) v(n4) v(xdut.n5)
destroy all
.endc

.end
