* ==============================================================================
* stage_cs.sp - common-source ring stage with mirror-biased load
* ==============================================================================
* Junction areas are left at zero so that the kit model computes them from w and ng.

.subckt stage_cs in out vbp vdd vss

* Input and load
xmn  out  in   vss  vss  sg13_lv_nmos  w=1.5u  l=0.13u  ng=1   $ trips below the load's saturation edge at 1.08 V
xmp  out  vbp  vdd  vdd  sg13_lv_pmos  w=8u    l=0.25u  ng=2   $ 2 um2 for matching, 0.57 of P0a in W/L

.ends stage_cs
