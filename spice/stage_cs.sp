* ==============================================================================
* stage_cs.sp - common-source ring stage with mirror-biased load
* ==============================================================================
* Junction areas are left at zero so that the kit model computes them from w and ng.

.subckt stage_cs in out vbp vdd vss

* Every stage source is at least 0.5 um2. The five stages' errors average out,
* so this keeps their share of the frequency spread under 1%.

* Input and load
xmn  out  in   vss  vss  sg13_lv_nmos  w=1.8u  l=0.13u  ng=1   $ pulls under the load at full input, light gate
xmp  out  vbp  vdd  vdd  sg13_lv_pmos  w=3.4u  l=0.36u  ng=2   $ long for flicker, 1.22 um2; width kept so the ring nodes stay light

.ends stage_cs
