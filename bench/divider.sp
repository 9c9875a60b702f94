* ==============================================================================
* divider.sp - ckdiv2 behind the buffer at the top clock
* ==============================================================================

.param fclk=1.8e9
.param ftop=0
.param search=1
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
vsearch  seek    0  {search}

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
save v(ckout) v(ckdiv2) v(vdd) v(vddd) i(vvddd) v(tsense) v(scale) v(force) v(seek)

* ------------------------------------------------------------------------------
* Clock of the ratio and power run
* ------------------------------------------------------------------------------
* The top clock of the corner is told apart by temperature unless ftop is given.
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

* ------------------------------------------------------------------------------
* Runs: the chosen clock, then the search for the top toggle rate
* ------------------------------------------------------------------------------
* Vectors live in the plot that made them and every run starts a new plot, so
* the search keeps its state in variables. It steps the clock up by 8% from
* 1.5 GHz until the divider misses, then halves the bracket down to 0.2%. A
* clock passes when the mean CKDIV2 period is twice the CKOUT one within 1%.
set fsel_value = $&fsel
let seek = v(seek)
set seek = $&seek
set ftry_value = $&fsel
set fpass_value = 0
set ffail_value = 0
set searching = 0
set done = 0
set runs = 0
repeat 60
  if $done eq 0
    let ftry = $ftry_value
    let tstop = 4e-9 + 30/ftry
    set tstop_value = $&tstop
    alterparam fclk=$ftry_value
    reset
    tran 2p $tstop_value
    let ftry = $ftry_value
    let fpass = $fpass_value
    let ffail = $ffail_value
    let runs = $runs + 1
    set runs = $&runs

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

    * Ratio of the mean periods, ten of CKDIV2 against twenty of CKOUT. Counting
    * clock edges between divided edges instead miscounts by one wherever the
    * divider's delay nears a whole clock period.
    let ratio = 0
    if nq gt 11
      if nck gt 21
        meas tran tq1 when v(ckdiv2)=$&qhalf rise=1 from=4n
        meas tran tq11 when v(ckdiv2)=$&qhalf rise=11 from=4n
        meas tran tck1 when v(ckout)=$&vhalf rise=1 from=4n
        meas tran tck21 when v(ckout)=$&vhalf rise=21 from=4n
        let ratio = ((tq11 - tq1)/10)/((tck21 - tck1)/20)
      end
    end

    if $searching eq 0
      * the chosen clock's own figures
      write run.raw v(ckout) v(ckdiv2)
      if ratio gt 0
        meas tran iddd avg i(vvddd) from=$&tq1 to=$&tq11
      else
        meas tran iddd avg i(vvddd) from=4n to=$&tstop
      end
      let power = -iddd*vsup*1e6
      set ratio_value = $&ratio
      set power_value = $&power
      set searching = 1
      let ftry = 1.5e9
      if $seek eq 0
        set done = 1
      end
    else
      echo "trial at $ftry_value Hz, ratio $&ratio"
      if abs(ratio - 2) lt 0.01
        let fpass = ftry
      else
        if ffail eq 0
          let ffail = ftry
        end
        if ftry lt ffail
          let ffail = ftry
        end
      end
      if ffail eq 0
        let ftry = ftry*1.08
      else
        let ftry = (fpass + ffail)/2
        if ffail - fpass lt 0.002*ffail
          set done = 1
        end
      end
      if fpass eq 0
        set done = 1
      end
      if ftry gt 5e9
        set done = 1
      end
    end
    set ftry_value = $&ftry
    set fpass_value = $&fpass
    set ffail_value = $&ffail
    destroy all
  end
end

let fghz = $fsel_value/1e9
let ftoggle = $fpass_value/1e9
echo "fclk_ghz = $&fghz"
echo "div_ratio = $ratio_value"
echo "vddd_power_uw = $power_value"
echo "toggle_runs = $runs"
if $seek ne 0
  if ftoggle gt 0
    echo "ftoggle_ghz = $&ftoggle"
  else
    echo "divider: no clock from 1.5 GHz up was divided by two"
  end
end
.endc

.end
