* ==============================================================================
* vtoi.sp - source-degenerated V-to-I converter
* ==============================================================================
* Junction areas are left at zero on every MOS, so the sg13_lv model computes
* them from w and ng.
*
* A degenerated NMOS pair compares VCTRL with VREF = 5 uA x rppd under a
* 4 uA tail. The threshold of MN1 is cancelled by MNR, so the turn-on and
* the top of the transfer are set by rppd and by IREF ratios, not by VT.
* MN1 cannot sink IIN itself because its drain would sit on the P0a diode
* and leave it in triode. Its current is folded through MPA/MPB and MND
* into the output mirror MNO.
*
* The kit's NMOS near weak inversion gains about 15% of current for 0.25 V
* of drain voltage, and the iin node sits anywhere from 0.20 to 0.45 V. Every
* mirror is therefore a self-cascode: a unit (MN2, MND, ...) under a top
* device (MN2C, MNDC, ...) of four to eight times its W/L on the same gate.
* Each unit's drain sits at a low node (x2, xd, ...) of 0.06 to 0.12 V that
* is set by the top device, so it barely follows the output's drain. Units
* and top devices must keep one W/L ratio within a mirror.
*
* Trim counts (each a count of units):
*   floor  = IREF x MN3 units / MN2 units          (4/5, 8 uA)
*   top    = floor + 2 uA x MNT units x MPB/MPA x MNO/MND
*                                                  (2, 1, 22/2 -> +44 uA)
*   V_on   = number of RREF segments, about 25 mV each at typical

.subckt vtoi vctrl iref iin vdd vss

* ------------------------------------------------------------------------------
* Reference mirror, floor
* ------------------------------------------------------------------------------
* NMOS unit w=2u l=1u at 2 uA, top device w=8u l=0.5u
xmn2      x2        iref   vss      vss  sg13_lv_nmos w=10u  l=1u   ng=5   ; IREF diode, 5 units, 10 um2
xmn2c     iref      iref   x2       vss  sg13_lv_nmos w=40u  l=0.5u ng=5
xmn3      x3        iref   vss      vss  sg13_lv_nmos w=8u   l=1u   ng=4   ; floor, 4 units, 8 um2, low enough for ff
xmn3c     iin       iref   x3       vss  sg13_lv_nmos w=32u  l=0.5u ng=4
xmn4      x4        iref   vss      vss  sg13_lv_nmos w=2u   l=1u   ng=1   ; 2 uA into the PMOS mirror
xmn4c     pgate     iref   x4       vss  sg13_lv_nmos w=8u   l=0.5u ng=1

* ------------------------------------------------------------------------------
* Start-up kick
* ------------------------------------------------------------------------------
* The supply ramp couples KICK high, and the follower MK then charges IREF,
* which otherwise takes tens of ns from 10 uA. MK stops near KICK less VT, and
* MS (four mirror units) discharges KICK once IREF is up. Nothing flows here
* after start-up. A slow supply ramp gives no kick and needs none.
xck       vdd       kick   cap_cmim w=6.5u l=6.5u                          ; about 60 fF
xmk       vdd       kick   iref     vss  sg13_lv_nmos w=4u   l=0.13u ng=1  ; tens of uA while KICK is high
xms       kick      iref   vss      vss  sg13_lv_nmos w=8u   l=1u   ng=4   ; 4 mirror units, KICK falls in about 10 ns

* ------------------------------------------------------------------------------
* Turn-on reference
* ------------------------------------------------------------------------------
* PMOS unit w=1u l=0.5u at 1 uA, top device w=4u l=0.5u. The self-cascode
* holds MP2's drain near MP1's, so VREF no longer rises with VDD.
xmp1      y1        pgate  vdd      vdd  sg13_lv_pmos w=2u   l=0.5u ng=2   ; 2 uA diode
xmp1c     pgate     pgate  y1       vdd  sg13_lv_pmos w=8u   l=0.5u ng=2
xmp2      y2        pgate  vdd      vdd  sg13_lv_pmos w=5u   l=0.5u ng=5   ; 5 uA into RREF
xmp2c     vref      pgate  y2       vdd  sg13_lv_pmos w=20u  l=0.5u ng=5

* 19 segments of 5.3 kOhm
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
xmn1      load1     vctrl  source1  vss  sg13_lv_nmos w=2.6u  l=0.8u ng=1  ; 2.1 um2, W/L 3.3 at 4 uA
xmnr      loadr     vref   sourcer  vss  sg13_lv_nmos w=10.4u l=0.8u ng=4  ; 4 x MN1, same finger
xr1       source1   tail   vss  rppd w=0.5u l=20u b=0                      ; 10.5 kOhm sets the slope
xrr       sourcer   tail   vss  rppd w=0.5u l=20u b=0

* The tail node follows VCTRL up to 0.75 V. MNC holds the tail mirror's
* output once the pair has switched, so the top current does not creep with
* VCTRL. It is gated from PGATE because the IREF gate voltage is too low.
xmnc      tail      pgate  tail_low vss  sg13_lv_nmos w=10u  l=0.5u ng=2   ; W/L 20, small gate on PGATE for start-up
xmnt      xt        iref   vss      vss  sg13_lv_nmos w=4u   l=1u   ng=2   ; bound 4 uA, 2 units
xmntc     tail_low  iref   xt       vss  sg13_lv_nmos w=16u  l=0.5u ng=2

* ------------------------------------------------------------------------------
* Fold and output
* ------------------------------------------------------------------------------
xmpa      load1     load1  vdd      vdd  sg13_lv_pmos w=8u   l=0.5u ng=2   ; W/L 16, low VSG keeps MN1 saturated
xmpr      loadr     loadr  vdd      vdd  sg13_lv_pmos w=8u   l=0.5u ng=2   ; matches MN1 drain voltage
xmpb      copy      load1  vdd      vdd  sg13_lv_pmos w=8u   l=0.5u ng=2   ; all of MN1 current, to charge COPY fast

* NMOS unit w=1u l=0.5u at 2 uA, top device w=4u l=0.5u. The ratio is 4
* here, not 8, to keep XO low for headroom on iin.
xmnd      xd        copy   vss      vss  sg13_lv_nmos w=2u   l=0.5u ng=2   ; output diode, 2 units
xmndc     copy      copy   xd       vss  sg13_lv_nmos w=8u   l=0.5u ng=2
xmno      xo        copy   vss      vss  sg13_lv_nmos w=22u  l=0.5u ng=22  ; 22 units, 1.8 GHz at ss_lv_cold
xmnoc     iin       copy   xo       vss  sg13_lv_nmos w=88u  l=0.5u ng=22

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
