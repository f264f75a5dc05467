write_margin: write-1 of a row, 0-node level at the end of phase one against the opposite trip point

* supplies and drivers
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vrgnd rgnd_src 0 {rgnd}
rrgnd rgnd_src rgnd 50
.include pins.spice
vwlreq wlreq_src 0 pwl(0 0 0.95n 0 1.05n {vdd} 10.95n {vdd} 11.05n 0)
vwr wr_src 0 pwl(0 0 0.95n 0 1.05n {vdd} 10.95n {vdd} 11.05n 0)
vwe we_src 0 pwl(0 0 0.95n 0 1.05n {vdd} 10.95n {vdd} 11.05n 0)
vrd rd_src 0 0
vsae sae_src 0 0
vslp slp_src 0 0
vpre pre_n_src 0 0
vd d_src 0 {vdd}
xdrv_wlreq wlreq_src wlreq vdrv 0 pindrv
xdrv_wr wr_src wr vdrv 0 pindrv
xdrv_we we_src we vdrv 0 pindrv
xdrv_rd rd_src rd vdrv 0 pindrv
xdrv_sae sae_src sae vdrv 0 pindrv
xdrv_slp slp_src slp vdrv 0 pindrv
xdrv_pre_n pre_n_src pre_n vdrv 0 pindrv
xdrv_d d_src d vdrv 0 pindrv

* timing, decode and the row's source driver, as in the macro
xdelay wlreq rd wr we sae slp wlen rph wph wdrv sen kick vdd 0 delaylines
xwph wph vdd 0 0 0 wph0 wph1 wph2 wph3 vdd 0 wphgate
xwl vdd vdd wlen seln wl vdd 0 vdg wldrv
xsrcref slp kick vr vs vdx rgx vdg vdd 0 rgnd srcref
xrcell0 vdd 0 vr vr vdd 0 bitcell5t
xrcell1 vdd 0 vr vr vdd 0 bitcell5t
xrcell2 vdd 0 vr vr vdd 0 bitcell5t
xrcell3 vdd 0 vr vr vdd 0 bitcell5t
xrcell4 vdd 0 vr vr vdd 0 bitcell5t
xrcell5 vdd 0 vr vr vdd 0 bitcell5t
xrcell6 vdd 0 vr vr vdd 0 bitcell5t
xrcell7 vdd 0 vr vr vdd 0 bitcell5t
xrow seln rph wph0 slp kick vl1 vl2 vs vdx rgx vdg vdd 0 rgnd rowsrc

* 16 columns: cell, precharge and write driver. The idle sense stage is only its
* 1.1 fF of bitline load here, which saves a third of the devices of each sample.
xcell0 bl0 wl vl1 vl2 vdd 0 bitcell5t
xio0 bl0 pre_n wdrv d vdd 0 colio
xcsense0 bl0 0 cparasitic c=1.1f
xcell1 bl1 wl vl1 vl2 vdd 0 bitcell5t
xio1 bl1 pre_n wdrv d vdd 0 colio
xcsense1 bl1 0 cparasitic c=1.1f
xcell2 bl2 wl vl1 vl2 vdd 0 bitcell5t
xio2 bl2 pre_n wdrv d vdd 0 colio
xcsense2 bl2 0 cparasitic c=1.1f
xcell3 bl3 wl vl1 vl2 vdd 0 bitcell5t
xio3 bl3 pre_n wdrv d vdd 0 colio
xcsense3 bl3 0 cparasitic c=1.1f
xcell4 bl4 wl vl1 vl2 vdd 0 bitcell5t
xio4 bl4 pre_n wdrv d vdd 0 colio
xcsense4 bl4 0 cparasitic c=1.1f
xcell5 bl5 wl vl1 vl2 vdd 0 bitcell5t
xio5 bl5 pre_n wdrv d vdd 0 colio
xcsense5 bl5 0 cparasitic c=1.1f
xcell6 bl6 wl vl1 vl2 vdd 0 bitcell5t
xio6 bl6 pre_n wdrv d vdd 0 colio
xcsense6 bl6 0 cparasitic c=1.1f
xcell7 bl7 wl vl1 vl2 vdd 0 bitcell5t
xio7 bl7 pre_n wdrv d vdd 0 colio
xcsense7 bl7 0 cparasitic c=1.1f
xcell8 bl8 wl vl1 vl2 vdd 0 bitcell5t
xio8 bl8 pre_n wdrv d vdd 0 colio
xcsense8 bl8 0 cparasitic c=1.1f
xcell9 bl9 wl vl1 vl2 vdd 0 bitcell5t
xio9 bl9 pre_n wdrv d vdd 0 colio
xcsense9 bl9 0 cparasitic c=1.1f
xcell10 bl10 wl vl1 vl2 vdd 0 bitcell5t
xio10 bl10 pre_n wdrv d vdd 0 colio
xcsense10 bl10 0 cparasitic c=1.1f
xcell11 bl11 wl vl1 vl2 vdd 0 bitcell5t
xio11 bl11 pre_n wdrv d vdd 0 colio
xcsense11 bl11 0 cparasitic c=1.1f
xcell12 bl12 wl vl1 vl2 vdd 0 bitcell5t
xio12 bl12 pre_n wdrv d vdd 0 colio
xcsense12 bl12 0 cparasitic c=1.1f
xcell13 bl13 wl vl1 vl2 vdd 0 bitcell5t
xio13 bl13 pre_n wdrv d vdd 0 colio
xcsense13 bl13 0 cparasitic c=1.1f
xcell14 bl14 wl vl1 vl2 vdd 0 bitcell5t
xio14 bl14 pre_n wdrv d vdd 0 colio
xcsense14 bl14 0 cparasitic c=1.1f
xcell15 bl15 wl vl1 vl2 vdd 0 bitcell5t
xio15 bl15 pre_n wdrv d vdd 0 colio
xcsense15 bl15 0 cparasitic c=1.1f
* held column: a 17th cell whose opposite node is held, beside 16 free cells in the same run
xcellh blh wl vl1 vl2 vdd 0 bitcell5t
xioh blh pre_n wdrv d vdd 0 colio
xcsenseh blh 0 cparasitic c=1.1f

* held cell: B held at 1 through the write, then A forced for the trip point
vhold hold 0 {vdd}
rhold xcellh.b hold 1
vforce force 0 0
rforce xcellh.a force 1e12
rvl2 vl2 rgnd 1e12

* every cell starts at 0
.ic v(xcellh.b)={vdd} v(xcell0.b)={vdd} v(xcell1.b)={vdd} v(xcell2.b)={vdd} v(xcell3.b)={vdd} v(xcell4.b)={vdd} v(xcell5.b)={vdd} v(xcell6.b)={vdd} v(xcell7.b)={vdd}
.ic v(xcell8.b)={vdd} v(xcell9.b)={vdd} v(xcell10.b)={vdd} v(xcell11.b)={vdd} v(xcell12.b)={vdd} v(xcell13.b)={vdd} v(xcell14.b)={vdd} v(xcell15.b)={vdd}
.ic v(xrcell0.a)={vdd} v(xrcell1.b)={vdd} v(xrcell2.a)={vdd} v(xrcell3.b)={vdd} v(xrcell4.a)={vdd} v(xrcell5.b)={vdd} v(xrcell6.a)={vdd} v(xrcell7.b)={vdd}

.control
set wr_singlescale
set wr_vecnames
* held cell and free cells, through phase two and WL fall
tran 20p 16n 0 50p
wrdata write_margin_held.txt v(xcellh.a) v(wph0) v(wlen) v(wl)
wrdata write_margin_free.txt v(xcell0.a) v(xcell0.b) v(xcell1.a) v(xcell1.b) v(xcell2.a) v(xcell2.b) v(xcell3.a) v(xcell3.b) v(xcell4.a) v(xcell4.b) v(xcell5.a) v(xcell5.b) v(xcell6.a) v(xcell6.b) v(xcell7.a) v(xcell7.b) v(xcell8.a) v(xcell8.b) v(xcell9.a) v(xcell9.b) v(xcell10.a) v(xcell10.b) v(xcell11.a) v(xcell11.b) v(xcell12.a) v(xcell12.b) v(xcell13.a) v(xcell13.b) v(xcell14.a) v(xcell14.b) v(xcell15.a) v(xcell15.b)
let supply = @vdd[dc]
set vddval = "$&supply"
* trip point of the opposite inverter, VL2 at RGND
alter rhold resistance=1e12
alter rforce resistance=1
alter rvl2 resistance=1
dc vforce 0 $vddval 0.01
wrdata write_margin_trip.txt v(xcellh.b)
rusage time
.endc
.end
