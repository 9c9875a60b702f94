* ==============================================================================
* ring.sp - five-stage hybrid ring with row dummies
* ==============================================================================
* Wire loads follow the row order 1, 5, 2, 4, 3 at a 5 um stage pitch, with a
* dummy stage at each end. Pin fb is the gate of CS1, the far end of the
* feedback wire from node 5, so a probe can break the loop there. The wire
* load of that run is on n5.

.include stage_cs.sp
.include stage_csi.sp

.subckt ring n1 n2 n3 n4 n5 fb vbp vbn vbl vdd vss

* ------------------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------------------
xcs1   fb  n1  vbl       vdd  vss  stage_cs
xcsi2  n1  n2  vbp  vbn  vdd  vss  stage_csi
xcs3   n2  n3  vbl       vdd  vss  stage_cs
xcsi4  n3  n4  vbp  vbn  vdd  vss  stage_csi
xcs5   n4  n5  vbl       vdd  vss  stage_cs

* Row-end dummies, held off
xdum1  vss  vdd  vdd     vdd  vss  stage_cs
xdum2  vss  vdd  vdd     vdd  vss  stage_cs

* ------------------------------------------------------------------------------
* Bias decoupling beside the row
* ------------------------------------------------------------------------------
* The ring couples into VBP, VBL and VBN through the sources' gate-drain overlap.
* These MOS capacitors hold the ripple down, and are sized so that the bias
* still follows IIN at 30 MHz or more at the floor current.
xcdp  vdd  vbp  vdd  vdd  sg13_lv_pmos  w=20u  l=2.5u  ng=4   $ VBP to VDD, 50 um2
xcdl  vdd  vbl  vdd  vdd  sg13_lv_pmos  w=20u  l=2.5u  ng=4   $ VBL to VDD, 50 um2
xcdn  vss  vbn  vss  vss  sg13_lv_nmos  w=20u  l=2.5u  ng=4   $ VBN to VSS, 50 um2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_n1   n1   vss  cparasitic  c=2.6f    $ 13 um, two pitches and drops
xcw_n2   n2   vss  cparasitic  c=2.6f    $ 13 um, two pitches and drops
xcw_n3   n3   vss  cparasitic  c=1.6f    $ 8 um, one pitch and drops
xcw_n4   n4   vss  cparasitic  c=2.6f    $ 13 um, two pitches and drops
xcw_n5   n5   vss  cparasitic  c=1.6f    $ 8 um, one pitch and drops
xcw_vbp  vbp  vss  cparasitic  c=7f      $ 35 um rail along the row
xcw_vbn  vbn  vss  cparasitic  c=7f      $ 35 um rail along the row
xcw_vbl  vbl  vss  cparasitic  c=7f      $ 35 um rail along the row

.ends ring
