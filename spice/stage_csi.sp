* ==============================================================================
* stage_csi.sp - current-starved inverter ring stage
* ==============================================================================
* Junction areas are left at zero so that the kit model computes them from w and ng.

.subckt stage_csi in out vbp vbn vdd vss

* Sources
* Both sources are wide on purpose. Their drains sit on the internal nodes, which
* act as charge reservoirs, so the width costs no ring-node capacitance.
xmps  top  vbp  vdd  vdd  sg13_lv_pmos  w=20u   l=0.18u  ng=2   $ shorter than P0a (1.4 um), so W/L gives no mirror ratio
xmns  bot  vbn  vss  vss  sg13_lv_nmos  w=12u   l=0.25u  ng=4   $ W/L 60 times N0's

* Inverter pair
xmpi  out  in   top  vdd  sg13_lv_pmos  w=2.4u  l=0.13u  ng=2
xmni  out  in   bot  vss  sg13_lv_nmos  w=1.0u  l=0.18u  ng=1   $ 0.18 um carries more than 0.13 um when cold

.ends stage_csi
