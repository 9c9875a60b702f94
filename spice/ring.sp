* ==============================================================================
* ring.sp - five-stage hybrid ring with row dummies
* ==============================================================================
* The stages are drawn in one row in the order 1, 5, 2, 4, 3, with a dummy
* stage at each end, and the drawn core carries the wire loads. Pin fb is the
* gate of CS1, the far end of the feedback wire from node 5, so a probe can
* break the loop there.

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

.ends ring
