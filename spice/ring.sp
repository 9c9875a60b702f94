* ==============================================================================
* ring.sp - five-stage hybrid ring with row dummies
* ==============================================================================
* Wire loads follow the row order 1, 5, 2, 4, 3 at a 4 um stage pitch, with a
* dummy stage at each end. Pin fb is the gate of CS1, the far end of the
* feedback wire from node 5, so a probe can break the loop there. The wire
* load of that run is on n5.

.include stage_cs.sp
.include stage_csi.sp

.subckt ring n1 n2 n3 n4 n5 fb vbp vbn vdd vss

* ------------------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------------------
xcs1   fb  n1  vbp       vdd  vss  stage_cs
xcsi2  n1  n2  vbp  vbn  vdd  vss  stage_csi
xcs3   n2  n3  vbp       vdd  vss  stage_cs
xcsi4  n3  n4  vbp  vbn  vdd  vss  stage_csi
xcs5   n4  n5  vbp       vdd  vss  stage_cs

* Row-end dummies, held off
xdum1  vss  vdd  vdd     vdd  vss  stage_cs
xdum2  vss  vdd  vdd     vdd  vss  stage_cs

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_n1   n1   vss  cparasitic  c=2.2f    $ 11 um, two pitches and drops
xcw_n2   n2   vss  cparasitic  c=2.2f    $ 11 um, two pitches and drops
xcw_n3   n3   vss  cparasitic  c=1.4f    $ 7 um, one pitch and drops
xcw_n4   n4   vss  cparasitic  c=2.2f    $ 11 um, two pitches and drops
xcw_n5   n5   vss  cparasitic  c=1.4f    $ 7 um, one pitch and drops
xcw_vbp  vbp  vss  cparasitic  c=5.6f    $ 28 um rail along the row
xcw_vbn  vbn  vss  cparasitic  c=5.6f    $ 28 um rail along the row

.ends ring
