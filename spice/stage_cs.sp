* ==============================================================================
* stage_cs.sp - common-source ring stage with mirror-biased load
* ==============================================================================
* Junction areas are left at zero so that the kit model computes them from w and ng.

.subckt stage_cs in out vbl vdd vss

* Input and load
xmn  out  in   vss  vss  sg13_lv_nmos  w=1.9u  l=0.13u  ng=1   $ strong enough to pull under the load when cold
xmp  out  vbl  vdd  vdd  sg13_lv_pmos  w=5.5u  l=0.4u   ng=2   $ 2.2 um2, high overdrive keeps the drain small

.ends stage_cs
