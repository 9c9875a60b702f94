* ==============================================================================
* buf.sp - tapered CKOUT driver with a node 4 dummy
* ==============================================================================
* Junction areas are left at zero, so that the sg13_lv model computes them from
* w and ng.

.subckt buf in dummy out vdd vss

* ------------------------------------------------------------------------------
* Clock path from node 2
* ------------------------------------------------------------------------------
xn1      a     in     vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1    $ fixed ring load
xp1      a     in     vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1    $ fixed ring load
xn2      b     a      vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1    $ no gain, to keep node a light
xp2      b     a      vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
xn3      out   b      vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1    $ 120 ps edges into 25 fF
xp3      out   b      vdd  vdd  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1    $ P at twice N for 50% duty

* ------------------------------------------------------------------------------
* Node 4 dummy
* ------------------------------------------------------------------------------
* The dummy's output load is a pair of MOS gates equal to the second inverter's
* input. Its total charge per edge equals the real one, so node 4 draws the same
* charge as node 2, without the crowbar current of a switching copy.
xn1d     ad    dummy  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xp1d     ad    dummy  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
xn2d     vss   ad     vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1    $ as xn2, gate only
xp2d     vdd   ad     vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1    $ as xp2, gate only

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_a    a     vss  cparasitic  c=0.6f    $ 3 um
xcw_ad   ad    vss  cparasitic  c=0.6f    $ 3 um, as a
xcw_b    b     vss  cparasitic  c=0.6f    $ 3 um
xcw_out  out   vss  cparasitic  c=1.0f    $ 5 um to the cell edge

.ends buf
