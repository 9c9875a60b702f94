* ==============================================================================
* ckdiv2.sp - divide-by-two toggle flip-flop on VDDD
* ==============================================================================
* sg13g2_dfrbp_1 is not included here, because signoff supplies kit cells by
* name.

.subckt ckdiv2 ck rstb q vddd vss

* ------------------------------------------------------------------------------
* Toggle flip-flop
* ------------------------------------------------------------------------------
xff      q qb ck qb rstb vddd vss  sg13g2_dfrbp_1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xcw_qb   qb    vss  cparasitic  c=2.4f    $ Q_N back across the cell to D, 12 um
xcw_q    q     vss  cparasitic  c=2.0f    $ Q to the CKDIV2 pin, 10 um
xcw_rstb rstb  vss  cparasitic  c=1.0f    $ RESET_B from its pin, 5 um

.ends ckdiv2
