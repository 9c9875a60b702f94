* ==============================================================================
* stage_cs.sp - common-source ring stage with mirror-biased load
* ==============================================================================
* Junction areas are left at zero so that the kit model computes them from w and ng.

.subckt stage_cs in out vbp vdd vss

* Input and load
xmn  out  in   vss  vss  sg13_lv_nmos  w=1.1u  l=0.13u  ng=1   $ least gate load that still pulls down fast at full input
xmp  out  vbp  vdd  vdd  sg13_lv_pmos  w=5.2u  l=0.18u  ng=2   $ 0.94 um2, 72 uA at the top, one shared drain keeps the node light

.ends stage_cs
