* ==============================================================================
* vtoi.sp - degenerated V-to-I converter, second cut
* ==============================================================================
* Junction areas are left at zero on every MOS, so the sg13_lv model computes
* them from w and ng.

.subckt vtoi vctrl iref rstb iin ifloor vdd vss

* ------------------------------------------------------------------------------
* Reference mirror
* ------------------------------------------------------------------------------
* NMOS unit w=0.5u l=3u, 2.5 uA
xmn2      iref      iref   vss      vss  sg13_lv_nmos w=2u   l=3u   ng=4   ; IREF diode, 4 units, 6 um2
xmn3      ifloor    iref   vss      vss  sg13_lv_nmos w=2.5u l=3u   ng=5   ; floor 12.5 uA, sunk from VBP
xmnt      tail      iref   vss      vss  sg13_lv_nmos w=15.5u l=3u   ng=31  ; tail bounds the top, 31 units
xmn4      pgate     iref   vss      vss  sg13_lv_nmos w=1u   l=3u   ng=2   ; 5 uA into the PMOS mirror

* ------------------------------------------------------------------------------
* Start-up kick
* ------------------------------------------------------------------------------
* The supply ramp couples KICK high, and the follower MK then charges IREF,
* which otherwise takes tens of ns from 10 uA. MS (four mirror units)
* discharges KICK once IREF is up. A slow supply ramp gives no kick and needs
* none.
xck       vdd       kick   cap_cmim w=10u l=10u                            ; about 140 fF
xmk       vdd       kick   iref     vss  sg13_lv_nmos w=4u   l=0.13u ng=1  ; tens of uA while KICK is high
xms       kick      iref   vss      vss  sg13_lv_nmos w=2u   l=3u   ng=4

* ------------------------------------------------------------------------------
* Turn-on reference
* ------------------------------------------------------------------------------
* Source resistors take 0.2 V, which cuts the mirror's noise and offset.
xrp1      vdd       sp1    vss      rppd w=0.5u l=80.8u b=0                ; 41 kOhm, four times RP2
xmp1      pgate     pgate  sp1      vdd  sg13_lv_pmos w=2u   l=1u   ng=1   ; 5 uA diode, a quarter of MP2
xrp2      vdd       sp2    vss      rppd w=0.5u l=20u b=0
xmp2      vref      pgate  sp2      vdd  sg13_lv_pmos w=8u   l=1u   ng=2   ; 20 uA into RREF, four times MP1
xrref     vref      vss    vss      rppd w=0.5u l=35u b=0                  ; sets the turn-on

* ------------------------------------------------------------------------------
* Degenerated pair
* ------------------------------------------------------------------------------
* MNR is wide, so the tail node follows the filtered VREF. MN1 sinks IIN
* from the bank's P0a drain and takes the whole tail at the top.
xmn1      iin       vctrl  source1  vss  sg13_lv_nmos w=8u   l=0.5u ng=2   ; 4 um2, short and narrow for headroom
xr1       source1   tail   vss      rppd w=1u   l=2.3u b=0                 ; sets the slope
xmnr      vdd       vreff  tail     vss  sg13_lv_nmos w=64u  l=0.5u ng=16  ; wide for a sharp top, gate on the filtered VREF

* ------------------------------------------------------------------------------
* Turn-on filter and its precharge
* ------------------------------------------------------------------------------
* VREF's own noise (MN4, MP1, MP2, their resistors and RREF) reaches IIN one
* for one, so MNR's gate takes VREF through RF and CF, a pole below 120 kHz
* with MNR's own gate load. RF carries only gate leakage, under 0.7 mV at
* ff, 1.32 V, 85 C. At power-up SW shorts RF, so that CF charges with the
* RREF node (about 10 ns) and not through RF (over a microsecond). MR holds
* TMR at VSS while RSTB is low, so every power-up under reset restarts the
* timer. Once RSTB rises, MPT charges CT from the turn-on mirror and PC
* falls when TMR passes about mid-rail, about 100 ns later. The timer draws
* about 2 uA until TMR nears VDD, some 0.5 us after the release. The dummy
* SWD, driven by PCB, takes back SW's charge at release. PC and PCB come
* from two successive inverters, so their edges are alike. At DC with RSTB
* high, TMR sits at VDD and SW is off.
xrf       vref      vreff  vss      rhigh w=0.5u l=67.5u b=19            ; 4.4 MOhm at tt, RF
xcf       vreff     vss    cap_cmim w=14.2u l=14.2u                      ; 0.3 pF, CF; more slows the precharge
xsw       vref      pc     vreff    vss  sg13_lv_nmos w=1u   l=0.13u ng=1   ; a few kOhm beside RREF's 20 kOhm
xswd      vreff     pcb    vreff    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   ; half of SW, both ends on VREFF
xrpt      vdd       spt    vss      rppd w=0.5u l=32u b=9                  ; about 16.5 kOhm, 0.4 times RP1
xmpt      tmr       pgate  spt      vdd  sg13_lv_pmos w=0.5u l=1u   ng=1   ; a quarter of MP1, about 1.2 uA while TMR rises
xct       vss       tmr    vss      vss  sg13_lv_nmos w=5u   l=7.9u  ng=1  ; CT, sets the release
xmr       tmr       rsn    vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  ; MR, resets TMR
xrs_n     rsn       rstb   vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xrs_p     rsn       rstb   vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xt1_n     a1        tmr    vss      vss  sg13_lv_nmos w=0.5u l=4u   ng=1   ; long, so TMR's slow rise draws little
xt1_p     a1        tmr    vdd      vdd  sg13_lv_pmos w=0.5u l=4u   ng=1   ; through both devices
xt2_n     pcb       a1     vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  ; sharpens the edge
xt2_p     pcb       a1     vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xt3_n     pc        pcb    vss      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  ; PC and PCB one gate apart, for SWD
xt3_p     pc        pcb    vdd      vdd  sg13_lv_pmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Wire loads, 0.2 fF/um
* ------------------------------------------------------------------------------
xcw_iin    iin       vss  cparasitic c=8f     ; 40 um to the bank
xcw_ifloor ifloor    vss  cparasitic c=8f     ; 40 um to the bank
xcw_vctrl  vctrl     vss  cparasitic c=4f     ; 20 um
xcw_iref   iref      vss  cparasitic c=6f     ; 30 um across the mirrors
xcw_vref   vref      vss  cparasitic c=2f     ; 10 um
xcw_vreff  vreff     vss  cparasitic c=2f     ; 10 um
xcw_tmr    tmr       vss  cparasitic c=2f     ; 10 um
xcw_pc     pc        vss  cparasitic c=1f     ; 5 um
xcw_rstb   rstb      vss  cparasitic c=2f     ; 10 um
xcw_tail   tail      vss  cparasitic c=2f     ; 10 um
xcw_pgate  pgate     vss  cparasitic c=2f     ; 10 um
xcw_kick   kick      vss  cparasitic c=1f     ; 5 um

.ends vtoi
