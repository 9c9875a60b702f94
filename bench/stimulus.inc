* ==============================================================================
* stimulus.inc - supplies, reference, control and logic drive of the macro
* ==============================================================================
* Expects .param vdd, vddd, vctrl and rng from the deck and its corner.

.param tramp   = 2n
.param trelease = 6n

* ------------------------------------------------------------------------------
* Supplies, ramped from zero
* ------------------------------------------------------------------------------
vsupply  vdd_src  0      pwl(0 0 {tramp} {vdd})
rsupply  vdd_src  vdd    0.5
csupply  vdd      0      10p
vdigital vddd_src 0      pwl(0 0 {tramp} {vddd})
rdigital vddd_src vddd   0.5
cdigital vddd     0      10p

* ------------------------------------------------------------------------------
* Reference current, ramped with VDD
* ------------------------------------------------------------------------------
* The reference's own output resistance is put at 20 MOhm beside it.
ireference vdd    iref   pwl(0 0 {tramp} 10u)
rreference vdd    iref   20meg
creference iref   0      0.2p

* ------------------------------------------------------------------------------
* Control voltage through the loop-filter RC
* ------------------------------------------------------------------------------
rcontrol vctrl_src vctrl 1k
ccontrol vctrl     0     1p

* ------------------------------------------------------------------------------
* Range select and reset through kit inverters
* ------------------------------------------------------------------------------
vrange_in rng_in   0     pwl(0 0 {tramp} {(1 - rng) * vdd})
xrange    rng      rng_in vdd 0 sg13g2_inv_1
vreset_in rstb_in  0     pwl(0 0 {tramp} {vddd} {trelease} {vddd} {trelease + 50p} 0)
xreset    rstb     rstb_in vddd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Output load
* ------------------------------------------------------------------------------
cckout   ckout    0      20f
