* ==============================================================================
* vco_core.sp - bias bank and ring, the drawn core
* ==============================================================================

.include bank.sp
.include ring.sp

.subckt vco_core iin vbp rng n2 n4 vdd vss

* The ring's loop is closed by giving n5 to its fb pin.
xbank  iin  rng  vbp  vbn  vdd  vss  bank
xring  n1   n2   n3   n4   n5   n5   vbp  vbn  vdd  vss  ring

.ends vco_core
