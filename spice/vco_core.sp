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

* Bias runs from the bank to the row
xcw_vbp  iin  vss  cparasitic  c=3f   $ 15 um
xcw_vbn  vbn  vss  cparasitic  c=3f   $ 15 um

.ends vco_core
