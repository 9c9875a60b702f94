* ==============================================================================
* stage_csi.sp - current-starved inverter ring stage
* ==============================================================================
* Junction areas are left at zero so that the kit model computes them from w and ng.

.subckt stage_csi in out vbp vbn vdd vss

* Sources
* Both sources are wide on purpose. Their drains sit on the internal nodes, which
* act as charge reservoirs, so the width costs no ring-node capacitance.
xmps  top  vbp  vdd  vdd  sg13_lv_pmos  w=32u   l=0.25u  ng=4   $ four times the load per um, same L as P0a
xmns  bot  vbn  vss  vss  sg13_lv_nmos  w=40u   l=0.5u   ng=4   $ 20 times N0, long for a low threshold when cold

* Inverter pair
xmpi  out  in   top  vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=2   $ light gate load on the ring
xmni  out  in   bot  vss  sg13_lv_nmos  w=0.7u  l=0.13u  ng=1   $ light gate load on the ring

* Wire loads
xcw_top  top  vss  cparasitic  c=0.3f   $ 1.5 um inside the cell
xcw_bot  bot  vss  cparasitic  c=0.3f   $ 1.5 um inside the cell

.ends stage_csi
