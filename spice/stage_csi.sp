* ==============================================================================
* stage_csi.sp - current-starved inverter ring stage
* ==============================================================================
* Junction areas are left at zero so that the kit model computes them from w and ng.

.subckt stage_csi in out vbp vbn vdd vss

* Sources
* Both sources are wide on purpose. Their drains sit on the internal nodes, which
* act as charge reservoirs, so the width costs no ring-node capacitance.
xmps  top  vbp  vdd  vdd  sg13_lv_pmos  w=72u   l=0.5u  ng=24   $ twice P0a, 36 um2
xmns  bot  vbn  vss  vss  sg13_lv_nmos  w=16u   l=0.5u  ng=8    $ twice N0, 8 um2

* Inverter pair
xmpi  out  in   top  vdd  sg13_lv_pmos  w=2.0u  l=0.13u  ng=2
xmni  out  in   bot  vss  sg13_lv_nmos  w=1.1u  l=0.18u  ng=1   $ 0.18 um carries more than 0.13 um when cold

* Wire loads
xcw_top  top  vss  cparasitic  c=1f   $ 5 um inside the cell
xcw_bot  bot  vss  cparasitic  c=1f   $ 5 um inside the cell

.ends stage_csi
