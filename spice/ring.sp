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
* Only VBP is decoupled. VBL and VBN are diodes at a third of IIN, and any
* capacitor there would pull their pole under 30 MHz at the floor current.
xcdp  vdd  vbp  vdd  vdd  sg13_lv_pmos  w=10u  l=2u  ng=2   $ 20 um2, VBP pole stays above 30 MHz at the floor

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
