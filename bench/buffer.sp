* ==============================================================================
* buffer.sp - CKOUT driver duty, swing, edges, delay and current
* ==============================================================================

.param fclk=1.25e9
.param tedge=150p
.param tstart=2n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd     vdd     0  pwl(0 0 1n {vdd})
vvddd    vddd    0  pwl(0 0 1n {vddd})
vvbench  vbench  0  pwl(0 0 1n {vddd})

* ------------------------------------------------------------------------------
* Ring-like drive on node 2 and node 4
* ------------------------------------------------------------------------------
* Node 4 lags node 2 by two stages of ten, a fifth of the period.
vn2      src2  0  pulse(0 {vdd} {tstart} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
vn4      src4  0  pulse(0 {vdd} {tstart+0.2/fclk} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rn2      src2  n2  3k
rn4      src4  n4  3k

* ------------------------------------------------------------------------------
* Buffer and its loads
* ------------------------------------------------------------------------------
xbuf     n2 n4 ckout vdd 0  buf
cload    ckout 0  20f
xdiv     ckout rstb q vddd 0  ckdiv2

* ------------------------------------------------------------------------------
* Divider reset through a kit inverter
* ------------------------------------------------------------------------------
vrst     rst   0  pwl(0 0 0.2n {vddd} 1.5n {vddd} 1.6n 0)
xrst     rstb rst vbench 0  sg13g2_inv_1

.option method=gear reltol=1e-4

.control
save v(n2) v(ckout) v(q) i(vvdd) v(vdd) i(vn2) i(vn4)
foreach freq 1.25e9 1.8e9
  alterparam fclk=$freq
  reset
  tran 2p 12n

  let vsup = v(vdd)[length(v(vdd))-1]
  * tstart again, because .param values are not seen here
  let tfirst = 2e-9
  let vhalf = vsup/2
  let vlow = 0.1*vsup
  let vhigh = 0.9*vsup

  * one output period after the start-up
  meas tran tr1 when v(ckout)=$&vhalf rise=1 from=6n
  meas tran tf1 when v(ckout)=$&vhalf fall=1 from=$&tr1
  meas tran tr2 when v(ckout)=$&vhalf rise=2 from=6n
  meas tran tr5 when v(ckout)=$&vhalf rise=5 from=6n
  let period = tr2 - tr1
  let duty = (tf1 - tr1)/period*100

  * swing from the levels at mid-phase
  let tmid_high = (tr1 + tf1)/2
  let tmid_low = (tf1 + tr2)/2
  meas tran vhigh_level find v(ckout) at=$&tmid_high
  meas tran vlow_level find v(ckout) at=$&tmid_low
  let swing = (vhigh_level - vlow_level)/vsup*100

  * edges, 10 to 90 percent
  meas tran t10r when v(ckout)=$&vlow rise=1 from=6n
  meas tran t90r when v(ckout)=$&vhigh rise=1 from=$&t10r
  meas tran t90f when v(ckout)=$&vhigh fall=1 from=6n
  meas tran t10f when v(ckout)=$&vlow fall=1 from=$&t90f
  let trise = t90r - t10r
  let tfall = t10f - t90f

  * node 2 to CKOUT, inverting
  meas tran tn2r when v(n2)=$&vhalf rise=1 from=6n
  meas tran tckf when v(ckout)=$&vhalf fall=1 from=$&tn2r
  meas tran tn2f when v(n2)=$&vhalf fall=1 from=6n
  meas tran tckr when v(ckout)=$&vhalf rise=1 from=$&tn2f
  let delay = (tckf - tn2r + tckr - tn2f)/2

  * input charge, node 2 against node 4
  let t2a = tfirst + (floor((6e-9 - tfirst)*$freq) + 1)/$freq
  let t2b = t2a + 0.5/$freq
  let t4a = t2a + 0.2/$freq
  let t4b = t4a + 0.5/$freq
  meas tran q2 integ i(vn2) from=$&t2a to=$&t2b
  meas tran q4 integ i(vn4) from=$&t4a to=$&t4b
  let cin2 = -q2/vsup*1e15
  let cin4 = -q4/vsup*1e15

  * VDD current over whole periods
  meas tran ivdd avg i(vvdd) from=$&tr1 to=$&tr5
  let current = -ivdd*1e6

  if $freq = 1.25e9
    echo "duty_pct = $&duty"
    echo "swing_pct = $&swing"
    let v = trise*1e12
    echo "rise_ps = $&v"
    let v = tfall*1e12
    echo "fall_ps = $&v"
    let v = delay*1e12
    echo "delay_ps = $&v"
    echo "idd_1g25_ua = $&current"
    echo "cin_n2_ff = $&cin2"
    echo "cin_n4_ff = $&cin4"
  else
    echo "duty_1g8_pct = $&duty"
    echo "swing_1g8_pct = $&swing"
    echo "idd_1g8_ua = $&current"
  end
end
.endc

.end
