* ==============================================================================
* vtoi.sp - source-degenerated V-to-I converter
* ==============================================================================
* Junction areas are left at zero on every MOS, so the sg13_lv model computes
* them from w and ng.
*
* A degenerated NMOS pair compares VCTRL with VREF = 5 uA x rppd under a
* 10 uA tail. The threshold of MN1 is cancelled by MNR, so the turn-on and
* the top of the transfer are set by rppd and by IREF ratios, not by VT.
* MN1 cannot sink IIN itself: with its gate at 0.8 V and its drain at the
* P0a diode (0.37 to 0.40 V at ss, 1.08 V, -40 C) it sits in triode. Its current is
* therefore folded through MPA/MPB and MND into the output mirror MNO.
*
* Gate areas are kept small so the bias settles within tens of ns of power-up.
* MN1 and MN2 are at 2 um2 (MNR 8 um2, MN3 9 um2) in place of 4 um2. The
* mirror noise and mismatch this adds are still to be checked against the
* 3% frequency sigma of the macro. VREF carries no filter capacitor.
*
* Trim counts (each a count of units):
*   floor  = IREF x MN3 fingers / MN2 fingers      (9/2  -> 45 uA)
*   top    = floor + 5 uA x MNT fingers x MNO/MND  (2, 13 -> +120 uA)
*   V_on   = number of RREF segments, 26 mV each at typical

.subckt vtoi vctrl iref iin vdd vss

* ------------------------------------------------------------------------------
* Reference mirror, floor
* ------------------------------------------------------------------------------
* NMOS unit w=0.5u l=2u carries 5 uA at about 0.2 V overdrive
xmn2      iref      iref   vss      vss  sg13_lv_nmos w=1u   l=2u  ng=2  ; IREF diode, 2 units, 2 um2
xmn3      iin       iref   vss      vss  sg13_lv_nmos w=4.5u l=2u  ng=9  ; floor 4.5 x IREF, 9 units
xmn4      pgate     iref   vss      vss  sg13_lv_nmos w=0.5u l=2u  ng=1  ; 5 uA, one unit for a fast PGATE

* ------------------------------------------------------------------------------
* Start-up kick
* ------------------------------------------------------------------------------
* The supply ramp couples KICK high, and the follower MK then charges IREF,
* which otherwise takes tens of ns from 10 uA. MK stops near KICK less VT, and
* MS (one mirror unit) discharges KICK once IREF is up. Nothing flows here
* after start-up. A slow supply ramp gives no kick and needs none.
xck       vdd       kick   cap_cmim w=6.5u l=6.5u                       ; about 60 fF
xmk       vdd       kick   iref     vss  sg13_lv_nmos w=4u   l=0.13u ng=1  ; tens of uA while KICK is high
xms       kick      iref   vss      vss  sg13_lv_nmos w=0.5u l=2u  ng=1  ; mirror unit, KICK falls in about 15 ns

* ------------------------------------------------------------------------------
* Turn-on reference
* ------------------------------------------------------------------------------
xmp1      pgate     pgate  vdd      vdd  sg13_lv_pmos w=1.4u l=1.4u ng=1  ; 5 uA diode, 2 um2
xmp2      vref      pgate  vdd      vdd  sg13_lv_pmos w=1.4u l=1.4u ng=1  ; 5 uA into RREF, 1:1

* 19 segments of 5.3 kOhm, 0.5 V at 5 uA
xrref1    vref      vr1    vss  rppd w=0.5u l=10u b=0
xrref2    vr1       vr2    vss  rppd w=0.5u l=10u b=0
xrref3    vr2       vr3    vss  rppd w=0.5u l=10u b=0
xrref4    vr3       vr4    vss  rppd w=0.5u l=10u b=0
xrref5    vr4       vr5    vss  rppd w=0.5u l=10u b=0
xrref6    vr5       vr6    vss  rppd w=0.5u l=10u b=0
xrref7    vr6       vr7    vss  rppd w=0.5u l=10u b=0
xrref8    vr7       vr8    vss  rppd w=0.5u l=10u b=0
xrref9    vr8       vr9    vss  rppd w=0.5u l=10u b=0
xrref10   vr9       vr10   vss  rppd w=0.5u l=10u b=0
xrref11   vr10      vr11   vss  rppd w=0.5u l=10u b=0
xrref12   vr11      vr12   vss  rppd w=0.5u l=10u b=0
xrref13   vr12      vr13   vss  rppd w=0.5u l=10u b=0
xrref14   vr13      vr14   vss  rppd w=0.5u l=10u b=0
xrref15   vr14      vr15   vss  rppd w=0.5u l=10u b=0
xrref16   vr15      vr16   vss  rppd w=0.5u l=10u b=0
xrref17   vr16      vr17   vss  rppd w=0.5u l=10u b=0
xrref18   vr17      vr18   vss  rppd w=0.5u l=10u b=0
xrref19   vr18      vss    vss  rppd w=0.5u l=10u b=0

* VREF is left unfiltered. A filter capacitor slows start-up by tens of ns,
* and the string's 40 nV/rtHz then reaches the pair input.

* ------------------------------------------------------------------------------
* Degenerated pair and tail
* ------------------------------------------------------------------------------
* MNR is four times MN1, which moves the balance point up by about 1.4 nVt.
* The offset grows with temperature and offsets the fall of rppd at ff,
* 85 C, keeping V_on above 0.31 V there and V_top below 0.78 V at ss, -40 C.
xmn1      load1     vctrl  source1  vss  sg13_lv_nmos w=4u   l=0.5u ng=2  ; 2 um2, saturated at 0.8 V ss 1.08 V
xmnr      loadr     vref   sourcer  vss  sg13_lv_nmos w=16u  l=0.5u ng=8  ; 4 x MN1, same finger
xr1       source1   tail   vss  rppd w=0.5u l=14u b=0                    ; 7.4 kOhm sets the slope
xrr       sourcer   tail   vss  rppd w=0.5u l=14u b=0

* The tail node follows VCTRL up to 0.75 V, and the 5 uA units then add
* about 6% of top current. The cascode, gated from IREF, holds their drain
* near 0.3 V once the pair has switched and stops that creep.
xmnc      tail      iref   tail_low vss  sg13_lv_nmos w=10u  l=0.5u ng=2  ; W/L 20, triode below the switch point
xmnt      tail_low  iref   vss      vss  sg13_lv_nmos w=1u   l=2u  ng=2  ; bound 10 uA, 2 units

* ------------------------------------------------------------------------------
* Fold and output
* ------------------------------------------------------------------------------
xmpa      load1     load1  vdd      vdd  sg13_lv_pmos w=20u  l=0.5u ng=4  ; W/L 40, low VSG keeps MN1 saturated
xmpr      loadr     loadr  vdd      vdd  sg13_lv_pmos w=20u  l=0.5u ng=4  ; matches MN1 drain voltage
xmpb      copy      load1  vdd      vdd  sg13_lv_pmos w=20u  l=0.5u ng=4  ; 1:1 copy of MN1 current
xmnd      copy      copy   vss      vss  sg13_lv_nmos w=0.5u l=1u  ng=1  ; output unit, small gate for speed
xmno      iin       copy   vss      vss  sg13_lv_nmos w=6.5u l=1u  ng=13 ; 13 units, 0.17 V margin at ss

* ------------------------------------------------------------------------------
* Wire loads, 0.2 fF/um
* ------------------------------------------------------------------------------
xcw_iin   iin       vss  cparasitic c=8f     ; 40 um to the bank
xcw_vctrl vctrl     vss  cparasitic c=4f     ; 20 um
xcw_iref  iref      vss  cparasitic c=6f     ; 30 um across the mirrors
xcw_vref  vref      vss  cparasitic c=2f     ; 10 um
xcw_tail  tail      vss  cparasitic c=2f     ; 10 um
xcw_load1 load1     vss  cparasitic c=2f     ; 10 um
xcw_copy  copy      vss  cparasitic c=2f     ; 10 um
xcw_pgate pgate     vss  cparasitic c=2f     ; 10 um
xcw_kick  kick      vss  cparasitic c=1f     ; 5 um

.ends vtoi
