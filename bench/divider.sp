* ==============================================================================
* divider.sp - ckdiv2 behind the buffer at the top clock
* ==============================================================================

.param fclk=1.8e9
.param ftop=0
.param fscale=1
.param tedge={0.2/fclk}
.param tstart=1.5n
.param trelease=3n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd     vdd     0  pwl(0 0 1n {vdd})
vvddd    vddd    0  pwl(0 0 1n {vddd})
vvbench  vbench  0  pwl(0 0 1n {vddd})

* ------------------------------------------------------------------------------
* Probes for the clock choice
* ------------------------------------------------------------------------------
btemp    tsense  0  v=temper
rtemp    tsense  0  1k
vscale   scale   0  {fscale}
vforce   force   0  {ftop}

* ------------------------------------------------------------------------------
* Ring-like drive on node 2 and node 4
* ------------------------------------------------------------------------------
* Edges take a fifth of the period, as the ring's own do near its top.
vn2      src2  0  pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
vn4      src4  0  pulse(0 {vdd} {tstart+0.2/fclk} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rn2      src2  n2  3k
rn4      src4  n4  3k

* ------------------------------------------------------------------------------
* Buffer, divider and loads
* ------------------------------------------------------------------------------
xbuf     n2 n4 ckout vdd 0  buf
cload    ckout   0  20f
xdiv     ckout rstb ckdiv2 vddd 0  ckdiv2
cdiv     ckdiv2  0  5f

* ------------------------------------------------------------------------------
* Reset released after the supply ramp
* ------------------------------------------------------------------------------
vrst     rst   0  pwl(0 0 1n {vddd} {trelease} {vddd} {trelease+100p} 0)
xrst     rstb rst vbench 0  sg13g2_inv_1

.option method=gear reltol=1e-4

.control
save v(ckout) v(ckdiv2) v(vdd) v(vddd) i(vvddd) v(tsense) v(scale) v(force)

* top clock of the corner, told apart by temperature unless ftop is given
op
let celsius = v(tsense)
let fsel = 1.8e9
if celsius gt 50
  let fsel = 2.7e9
end
if celsius lt 0
  let fsel = 2.2e9
end
let fsel = fsel*v(scale)
if v(force) gt 0
  let fsel = v(force)
end
let tstop = 4e-9 + 30/fsel
set fclk_value = $&fsel
set tstop_value = $&tstop
alterparam fclk=$fclk_value
reset
tran 2p $tstop_value
let fsel = $fclk_value
let tstop = $tstop_value

let vsup = v(vddd)[length(v(vddd))-1]
let vhalf = v(vdd)[length(v(vdd))-1]/2
let qhalf = vsup/2

* CKOUT and CKDIV2 rising edges after the reset
let count = length(time)
let tnext = time[1,count-1]
let ckhigh = v(ckout) gt vhalf
let qhigh = v(ckdiv2) gt qhalf
let ckrise = (ckhigh[1,count-1] - ckhigh[0,count-2]) gt 0.5
let qrise = (qhigh[1,count-1] - qhigh[0,count-2]) gt 0.5
let after = tnext gt 4e-9
let nq = mean(qrise*after)*length(after)
let nck = mean(ckrise*after)*length(after)

* ratio over ten CKDIV2 periods, else over the whole record
if nq gt 11
  meas tran tq1 when v(ckdiv2)=$&qhalf rise=1 from=4n
  meas tran tq11 when v(ckdiv2)=$&qhalf rise=11 from=4n
  let window = (tnext gt tq1)*(tnext lt tq11)
  let nwin = mean(ckrise*window)*length(window)
  let ratio = nwin/10
  meas tran iddd avg i(vvddd) from=$&tq1 to=$&tq11
else
  let ratio = 0
  if nq gt 0
    let ratio = nck/nq
  end
  meas tran iddd avg i(vvddd) from=4n to=$&tstop
end
let power = -iddd*vsup*1e6
let fghz = fsel/1e9

echo "fclk_ghz = $&fghz"
echo "div_ratio = $&ratio"
echo "vddd_power_uw = $&power"
.endc

.end
