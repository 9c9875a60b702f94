* ==============================================================================
* vco_core.sp - bias bank and ring, the drawn core
* ==============================================================================

.include bank.sp
.include ring.sp

.subckt vco_core iin rng n2 n4 vdd vss

* VBP is the P0a diode node, so the bank's vbp pin is tied to iin here. The
* ring's loop is closed by giving n5 to its fb pin.
xbank  iin  rng  iin  vbn  vdd  vss  bank
xring  n1   n2   n3   n4   n5   n5   iin  vbn  vdd  vss  ring

.ends vco_core
