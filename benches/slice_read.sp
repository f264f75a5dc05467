slice_read: read 0 and read 1 on row 0 of the drawn slice alone, WL0 to Q
.include ../spice/colslice.spice
.include pins.spice

* supplies, RGND from the board through 50 ohm as at the macro
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vrgnd rgnd_src 0 {rgnd}
rrgnd rgnd_src rgnd 50

* The latch first takes the complement of the cell: for a read 1, precharge
* off and the write driver pulls BL low while SAE is high. The read starts at
* 9 ns with precharge off, RPH, then SEL_N0 at WLEN. SAE rises with WL0, so
* that a read 1 is timed from the wordline too. Phase one lasts 1 ns from WLEN.
.param part=0
vpre pre_n_src 0 pwl(0 0 1.95n 0 2.05n {vdd} 5.95n {vdd} 6.05n 0 8.95n 0 9.05n {vdd} 15.25n {vdd} 15.35n 0)
vsae sae_src 0 pwl(0 0 2.45n 0 2.55n {vdd} 5.45n {vdd} 5.55n 0 9.7n 0 9.8n {vdd} 14.7n {vdd} 14.8n 0)
.if (part == 1)
vwe we_src 0 pwl(0 0 2.15n 0 2.25n {vdd} 5.65n {vdd} 5.75n 0)
.else
vwe we_src 0 0
.endif
vd d_src 0 0
vrph rph_src 0 pwl(0 0 9.35n 0 9.45n {vdd} 10.55n {vdd} 10.65n 0)
vseln seln_src 0 pwl(0 {vdd} 9.55n {vdd} 9.65n 0 14.95n 0 15.05n {vdd})
vwl wl0_src 0 pwl(0 0 9.7n 0 9.8n {vdd} 14.95n {vdd} 15.05n 0)
vwph wph_src 0 0
vslp slp_src 0 0
vkick kick_src 0 0
xdrv_pre_n pre_n_src pre_n vdrv 0 pindrv
xdrv_sae sae_src sae vdrv 0 pindrv
xdrv_we we_src we vdrv 0 pindrv
xdrv_d d_src d vdrv 0 pindrv
xdrv_rph rph_src rph vdrv 0 pindrv
xdrv_seln seln_src seln vdrv 0 pindrv
xdrv_wl0 wl0_src wl0 vdrv 0 pindrv
xdrv_wph wph_src wph vdrv 0 pindrv
xdrv_slp slp_src slp vdrv 0 pindrv
xdrv_kick kick_src kick vdrv 0 pindrv
xqload q vdrv 0 pinload

* rows 1 to 15: wordlines and sources held at 0 V
xhold_wl1 wl1 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_wl2 wl2 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_wl3 wl3 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_wl4 wl4 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_wl5 wl5 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_wl6 wl6 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_wl7 wl7 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_wl8 wl8 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_wl9 wl9 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_wl10 wl10 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_wl11 wl11 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_wl12 wl12 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_wl13 wl13 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_wl14 wl14 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_wl15 wl15 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl1_1 vl1_1 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl1_2 vl1_2 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl1_3 vl1_3 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl1_4 vl1_4 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl1_5 vl1_5 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl1_6 vl1_6 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl1_7 vl1_7 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl1_8 vl1_8 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl1_9 vl1_9 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl1_10 vl1_10 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl1_11 vl1_11 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl1_12 vl1_12 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl1_13 vl1_13 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl1_14 vl1_14 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl1_15 vl1_15 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl2_1 vl2_1 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl2_2 vl2_2 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl2_3 vl2_3 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl2_4 vl2_4 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl2_5 vl2_5 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl2_6 vl2_6 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl2_7 vl2_7 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl2_8 vl2_8 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl2_9 vl2_9 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl2_10 vl2_10 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl2_11 vl2_11 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl2_12 vl2_12 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl2_13 vl2_13 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl2_14 vl2_14 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xhold_vl2_15 vl2_15 vdd 0 0 sg13_lv_nmos w=1u l=0.13u

* the slice: active supplies on VDG and VDX, RGX on RGND, VS at ground
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vl1_0 vl1_1 vl1_2 vl1_3 vl1_4 vl1_5 vl1_6 vl1_7 vl1_8 vl1_9 vl1_10 vl1_11 vl1_12 vl1_13 vl1_14 vl1_15 vl2_0 vl2_1 vl2_2 vl2_3 vl2_4 vl2_5 vl2_6 vl2_7 vl2_8 vl2_9 vl2_10 vl2_11 vl2_12 vl2_13 vl2_14 vl2_15 seln rph wph slp kick 0 vdd rgnd vdd pre_n we d sae q vdd 0 rgnd colslice

* row 0 holds the bit read, the other rows its complement
.if (part == 0)
.ic v(xdut.xcell0.b)={vdd} v(xdut.xcell0.a)=0 v(xdut.xcell1.a)={vdd} v(xdut.xcell1.b)=0 v(xdut.xcell2.a)={vdd} v(xdut.xcell2.b)=0 v(xdut.xcell3.a)={vdd} v(xdut.xcell3.b)=0
.ic v(xdut.xcell4.a)={vdd} v(xdut.xcell4.b)=0 v(xdut.xcell5.a)={vdd} v(xdut.xcell5.b)=0 v(xdut.xcell6.a)={vdd} v(xdut.xcell6.b)=0 v(xdut.xcell7.a)={vdd} v(xdut.xcell7.b)=0
.ic v(xdut.xcell8.a)={vdd} v(xdut.xcell8.b)=0 v(xdut.xcell9.a)={vdd} v(xdut.xcell9.b)=0 v(xdut.xcell10.a)={vdd} v(xdut.xcell10.b)=0 v(xdut.xcell11.a)={vdd} v(xdut.xcell11.b)=0
.ic v(xdut.xcell12.a)={vdd} v(xdut.xcell12.b)=0 v(xdut.xcell13.a)={vdd} v(xdut.xcell13.b)=0 v(xdut.xcell14.a)={vdd} v(xdut.xcell14.b)=0 v(xdut.xcell15.a)={vdd} v(xdut.xcell15.b)=0
.else
.ic v(xdut.xcell0.a)={vdd} v(xdut.xcell0.b)=0 v(xdut.xcell1.b)={vdd} v(xdut.xcell1.a)=0 v(xdut.xcell2.b)={vdd} v(xdut.xcell2.a)=0 v(xdut.xcell3.b)={vdd} v(xdut.xcell3.a)=0
.ic v(xdut.xcell4.b)={vdd} v(xdut.xcell4.a)=0 v(xdut.xcell5.b)={vdd} v(xdut.xcell5.a)=0 v(xdut.xcell6.b)={vdd} v(xdut.xcell6.a)=0 v(xdut.xcell7.b)={vdd} v(xdut.xcell7.a)=0
.ic v(xdut.xcell8.b)={vdd} v(xdut.xcell8.a)=0 v(xdut.xcell9.b)={vdd} v(xdut.xcell9.a)=0 v(xdut.xcell10.b)={vdd} v(xdut.xcell10.a)=0 v(xdut.xcell11.b)={vdd} v(xdut.xcell11.a)=0
.ic v(xdut.xcell12.b)={vdd} v(xdut.xcell12.a)=0 v(xdut.xcell13.b)={vdd} v(xdut.xcell13.a)=0 v(xdut.xcell14.b)={vdd} v(xdut.xcell14.a)=0 v(xdut.xcell15.b)={vdd} v(xdut.xcell15.a)=0
.endif

.control
set wr_singlescale
set wr_vecnames
foreach part 0 1
  if $part > 0
    alterparam part=$part
    reset
  end
  tran 5p 16n 0 50p
  wrdata slice_read{$part}.txt v(wl0) v(sae) v(q)
  rusage all
end
.endc
.end
