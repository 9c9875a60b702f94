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
* The iin node can sit as low as 0.20 V (P0a at 0.88 V, ss, 1.08 V, -40 C),
* so the two sinks on it, MN3 and MNO, run near weak inversion at about
* 2 uA a unit, with VDSAT near 0.1 V there.
*
* Trim counts (each a count of units):
*   floor  = IREF x MN3 fingers / MN2 fingers      (5/5, 12 uA on the P0a stand-in)
*   top    = floor + 2 uA x MNT fingers x MPB/MPA x MNO/MND
*                                                  (2, 1/2, 17 -> +38 uA at tt)
*   V_on   = number of RREF segments, about 25 mV each at typical

.subckt vtoi vctrl iref iin vdd vss

* ------------------------------------------------------------------------------
* Reference mirror, floor
* ------------------------------------------------------------------------------
* NMOS unit w=2u l=1u carries 2 uA, VDSAT about 0.1 V at ss, -40 C
xmn2      iref      iref   vss      vss  sg13_lv_nmos w=10u  l=1u   ng=5   ; IREF diode, 5 units, 10 um2
xmn3      iin       iref   vss      vss  sg13_lv_nmos w=10u  l=1u   ng=5   ; floor, wide for a 0.2 V drain
xmn4      pgate     iref   vss      vss  sg13_lv_nmos w=2u   l=1u   ng=1   ; 2 uA into the PMOS mirror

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
* PMOS finger w=1u l=0.5u at 1 uA
xmp1      pgate     pgate  vdd      vdd  sg13_lv_pmos w=2u   l=0.5u ng=2   ; 2 uA diode, low VSG lifts PGATE
xmp2      vref      pgate  vdd      vdd  sg13_lv_pmos w=4u   l=0.5u ng=4   ; 2:4, MN4 runs high on DIBL

* 17 segments of 5.3 kOhm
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
xrref17   vr16      vss    vss  rppd w=0.5u l=10u b=0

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

* The tail node follows VCTRL up to 0.75 V. The cascode holds the tail
* units' drain once the pair has switched, so the top current does not creep
* with VCTRL. It is gated from PGATE because the IREF gate voltage, near 0.39 V
* at ss, -40 C, left the units in triode.
xmnc      tail      pgate  tail_low vss  sg13_lv_nmos w=10u  l=0.5u ng=2   ; W/L 20, triode below the switch point
xmnt      tail_low  iref   vss      vss  sg13_lv_nmos w=4u   l=1u   ng=2   ; bound 4 uA, 2 units

* ------------------------------------------------------------------------------
* Fold and output
* ------------------------------------------------------------------------------
xmpa      load1     load1  vdd      vdd  sg13_lv_pmos w=8u   l=0.5u ng=2   ; W/L 16, low VSG keeps MN1 saturated
xmpr      loadr     loadr  vdd      vdd  sg13_lv_pmos w=8u   l=0.5u ng=2   ; matches MN1 drain voltage
xmpb      copy      load1  vdd      vdd  sg13_lv_pmos w=4u   l=0.5u ng=1   ; half of MN1 current, saves 2 uA
xmnd      copy      copy   vss      vss  sg13_lv_nmos w=1u   l=0.5u ng=1   ; output unit, 2 uA at the top
xmno      iin       copy   vss      vss  sg13_lv_nmos w=17u  l=0.5u ng=17  ; 17 units, wide for a 0.2 V drain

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
