* ==============================================================================
* stage_csi.sp - current-starved inverter ring stage
* ==============================================================================
* Junction areas are left at zero so that the kit model computes them from w and ng.

.subckt stage_csi in out vbp vbn vdd vss

* Sources
xmps  top  vbp  vdd  vdd  sg13_lv_pmos  w=12u   l=0.17u  ng=2   $ 2 um2, stronger than the loads for a fast rise
xmns  bot  vbn  vss  vss  sg13_lv_nmos  w=8u    l=0.25u  ng=2   $ 2 um2, four times N0

* Inverter pair
xmpi  out  in   top  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ light gate load on the ring
xmni  out  in   bot  vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1   $ light gate load on the ring

* Wire loads
xcw_top  top  vss  cparasitic  c=0.3f   $ 1.5 um inside the cell
xcw_bot  bot  vss  cparasitic  c=0.3f   $ 1.5 um inside the cell

.ends stage_csi
