* ==============================================================================
* buf.sp - tapered CKOUT driver with a node 4 dummy
* ==============================================================================
* Junction areas are left at zero, so that the sg13_lv model computes them from
* w and ng. Every device has two fingers on a shared drain, which halves the
* drain junction on each switched node.

.subckt buf in dummy out vdd vss

* ------------------------------------------------------------------------------
* Clock path from node 2
* ------------------------------------------------------------------------------
xn1      a     in     vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=2    $ low threshold, see below
xp1      a     in     vdd  vdd  sg13_lv_pmos  w=0.4u  l=0.13u  ng=2    $ same gate area as before
xn2      b     a      vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=2    $ no gain, to keep node a light
xp2      b     a      vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
xn3      out   b      vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=2    $ 120 ps edges into 28 fF
xp3      out   b      vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u  ng=2    $ sets the duty, see below

* Inverter 1 is skewed to the NMOS so that its threshold sits low and falls, as
* a share of VDD, when the supply rises. Node 2 is high for only about 40% of
* the period at ff and 1.32 V, and the low threshold takes CKOUT's duty there
* down by about one point while leaving the duty at the top clock at ss, which
* the divider needs near 50%. A stronger skew (0.6/0.3 um) lost the divider
* at ss, 1.08 V, 85 C at 1.84 GHz. Trims of inverters 2 and 3 act as a fixed
* delay and lose the divider at ss first, so xp3 stays at 1.5 um.

* ------------------------------------------------------------------------------
* Node 4 dummy
* ------------------------------------------------------------------------------
* The dummy's output load is a pair of MOS gates equal to the second inverter's
* input. Its total charge per edge equals the real one, so node 4 draws the same
* charge as node 2, without the crowbar current of a switching copy.
xn1d     ad    dummy  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=2
xp1d     ad    dummy  vdd  vdd  sg13_lv_pmos  w=0.4u  l=0.13u  ng=2
xn2d     vss   ad     vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=2    $ as xn2, gate only
xp2d     vdd   ad     vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2    $ as xp2, gate only

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_a    a     vss  cparasitic  c=0.6f    $ 3 um
xcw_ad   ad    vss  cparasitic  c=0.6f    $ 3 um, as a
xcw_b    b     vss  cparasitic  c=0.6f    $ 3 um
xcw_out  out   vss  cparasitic  c=1.0f    $ 5 um to the cell edge

.ends buf
