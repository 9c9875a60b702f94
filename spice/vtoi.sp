* ==============================================================================
* vtoi.sp - degenerated V-to-I converter, second cut
* ==============================================================================
* Junction areas are left at zero on every MOS, so the sg13_lv model computes
* them from w and ng.

.subckt vtoi vctrl iref iin ifloor vdd vss

* ------------------------------------------------------------------------------
* Reference mirror
* ------------------------------------------------------------------------------
* NMOS unit w=0.5u l=2u, 2.5 uA
xmn2      iref      iref   vss      vss  sg13_lv_nmos w=2u   l=2u   ng=4   ; IREF diode, 4 units, 4 um2
xmn3      ifloor    iref   vss      vss  sg13_lv_nmos w=2u   l=2u   ng=4   ; floor 10 uA, sunk from VBP
xmnt      tail      iref   vss      vss  sg13_lv_nmos w=11u  l=2u   ng=22  ; tail bounds the top, 22 units
xmn4      pgate     iref   vss      vss  sg13_lv_nmos w=2u   l=2u   ng=4   ; 10 uA into the PMOS mirror

* ------------------------------------------------------------------------------
* Start-up kick
* ------------------------------------------------------------------------------
* The supply ramp couples KICK high, and the follower MK then charges IREF,
* which otherwise takes tens of ns from 10 uA. MS (four mirror units)
* discharges KICK once IREF is up. A slow supply ramp gives no kick and needs
* none.
xck       vdd       kick   cap_cmim w=10u l=10u                            ; about 140 fF
xmk       vdd       kick   iref     vss  sg13_lv_nmos w=4u   l=0.13u ng=1  ; tens of uA while KICK is high
xms       kick      iref   vss      vss  sg13_lv_nmos w=2u   l=2u   ng=4

* ------------------------------------------------------------------------------
* Turn-on reference
* ------------------------------------------------------------------------------
* Source resistors take 0.2 V, which cuts the mirror's noise and offset.
xrp1      vdd       sp1    vss      rppd w=0.5u l=40u b=0                  ; 21 kOhm
xmp1      pgate     pgate  sp1      vdd  sg13_lv_pmos w=4u   l=1u   ng=1   ; 10 uA diode, half of MP2
xrp2      vdd       sp2    vss      rppd w=0.5u l=20u b=0
xmp2      vref      pgate  sp2      vdd  sg13_lv_pmos w=8u   l=1u   ng=2   ; 20 uA into RREF, twice MP1
xrref     vref      vss    vss      rppd w=0.5u l=35u b=0                  ; sets the turn-on

* ------------------------------------------------------------------------------
* Degenerated pair
* ------------------------------------------------------------------------------
* MNR is wide, so the tail node follows VREF. MN1 sinks IIN from the bank's
* P0a drain and takes the whole tail at the top.
xmn1      iin       vctrl  source1  vss  sg13_lv_nmos w=8u   l=0.5u ng=2   ; 4 um2, short and narrow for headroom
xr1       source1   tail   vss      rppd w=1u   l=3.5u b=0                 ; sets the slope
xmnr      vdd       vref   tail     vss  sg13_lv_nmos w=64u  l=0.5u ng=16  ; wide for a sharp top

* ------------------------------------------------------------------------------
* Wire loads, 0.2 fF/um
* ------------------------------------------------------------------------------
xcw_iin    iin       vss  cparasitic c=8f     ; 40 um to the bank
xcw_ifloor ifloor    vss  cparasitic c=8f     ; 40 um to the bank
xcw_vctrl  vctrl     vss  cparasitic c=4f     ; 20 um
xcw_iref   iref      vss  cparasitic c=6f     ; 30 um across the mirrors
xcw_vref   vref      vss  cparasitic c=2f     ; 10 um
xcw_tail   tail      vss  cparasitic c=2f     ; 10 um
xcw_pgate  pgate     vss  cparasitic c=2f     ; 10 um
xcw_kick   kick      vss  cparasitic c=1f     ; 5 um

.ends vtoi
