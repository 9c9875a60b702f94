* ==============================================================================
* gusring.sp - two-range ring VCO macro, top level
* ==============================================================================
* The leaf cells vtoi, vco_core, buf and ckdiv2 are not included here, because
* signoff supplies them from the configuration.

.subckt gusring vdd vddd vss vctrl iref rng rstb ckout ckdiv2

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xvtoi    vctrl  iref   rstb   iin    vbp    vdd    vss vtoi
xcore    iin    vbp    rng    n2     n4     vdd    vss vco_core
xbuf     n2     n4     ckout  vdd    vss               buf
xdiv     ckout  rstb   ckdiv2 vddd   vss               ckdiv2

xwires   vctrl  iref   iin    rng    n2     n4     ckout  rstb  ckdiv2  vss  gusring_wires

.ends gusring

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------
* Kept apart so that a bench which places the blocks one by one carries the
* same loads.
.subckt gusring_wires vctrl iref iin rng n2 n4 ckout rstb ckdiv2 vss
* Node 2 and node 4 must carry equal wire to keep the ring's duty recursion
* balanced, so both are routed the same length to the buffer.
xcw_vctrl   vctrl   vss  cparasitic  c=2.0f    $ pin to vtoi, 10 um
xcw_iref    iref    vss  cparasitic  c=2.0f    $ pin to vtoi, 10 um
xcw_iin     iin     vss  cparasitic  c=4.0f    $ vtoi to the bank, 20 um
xcw_rng     rng     vss  cparasitic  c=3.0f    $ pin to the bank, 15 um
xcw_n2      n2      vss  cparasitic  c=2.0f    $ core edge to buffer, 10 um
xcw_n4      n4      vss  cparasitic  c=2.0f    $ as n2
xcw_ckout   ckout   vss  cparasitic  c=3.0f    $ buffer to divider and pin, 15 um
xcw_rstb    rstb    vss  cparasitic  c=2.0f    $ pin to divider, 10 um
xcw_ckdiv2  ckdiv2  vss  cparasitic  c=1.0f    $ divider to pin, 5 um
xcw_rstbv   rstb    vss  cparasitic  c=2.0f    $ pin to vtoi, 10 um

.ends gusring_wires
