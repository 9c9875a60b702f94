* ==============================================================================
* stage_cs.sp - common-source ring stage with mirror-biased load
* ==============================================================================
* Junction areas are left at zero so that the kit model computes them from w and ng.

.subckt stage_cs in out vbl vdd vss

* Input and load
xmn  out  in   vss  vss  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1   $ pulls well under the load at full input
xmp  out  vbl  vdd  vdd  sg13_lv_pmos  w=4u    l=0.5u   ng=2   $ 2 um2, high overdrive keeps the drain small

.ends stage_cs
