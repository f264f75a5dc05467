read_snm: phase-two read butterfly of one cell, its row driver and 15 neighbours storing 0

* supplies and drivers
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vrgnd rgnd_src 0 {rgnd}
rrgnd rgnd_src rgnd 50
.include pins.spice
vslp slp_src 0 0
vpre pre_n_src 0 0
vd d_src 0 0
xdrv_slp slp_src slp vdrv 0 pindrv
xdrv_pre_n pre_n_src pre_n vdrv 0 pindrv
xdrv_d d_src d vdrv 0 pindrv

* decode and the row's source driver, as in the macro. In DC the delay lines' outputs sit at
* the rails of phase two, so pin drivers set them: the delay lines would add 204 devices to each sample
vwlen wlen_src 0 {vdd}
vrph rph_src 0 0
vwph wph_src 0 0
vwdrv wdrv_src 0 0
vkick kick_src 0 0
xdrv_wlen wlen_src wlen vdrv 0 pindrv
xdrv_rph rph_src rph vdrv 0 pindrv
xdrv_wph wph_src wph vdrv 0 pindrv
xdrv_wdrv wdrv_src wdrv vdrv 0 pindrv
xdrv_kick kick_src kick vdrv 0 pindrv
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

* neighbours hold 0: their high node is held where their own PMOS holds it
rn1 xcell1.b vdd 1
rn2 xcell2.b vdd 1
rn3 xcell3.b vdd 1
rn4 xcell4.b vdd 1
rn5 xcell5.b vdd 1
rn6 xcell6.b vdd 1
rn7 xcell7.b vdd 1
rn8 xcell8.b vdd 1
rn9 xcell9.b vdd 1
rn10 xcell10.b vdd 1
rn11 xcell11.b vdd 1
rn12 xcell12.b vdd 1
rn13 xcell13.b vdd 1
rn14 xcell14.b vdd 1
rn15 xcell15.b vdd 1
rrh0 xrcell0.a vdd 1
rrh1 xrcell1.b vdd 1
rrh2 xrcell2.a vdd 1
rrh3 xrcell3.b vdd 1
rrh4 xrcell4.a vdd 1
rrh5 xrcell5.b vdd 1
rrh6 xrcell6.a vdd 1
rrh7 xrcell7.b vdd 1

* cell 0: A forced for the B-side curve, then B forced for the A-side curve
vfa fa 0 0
rfa xcell0.a fa 1
vfb fb 0 0
rfb xcell0.b fb 1e12

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
set vddval = "$&supply"
dc vfa 0 $vddval 0.005
wrdata read_snm_b.txt v(xcell0.b) v(vl1)
alter rfa resistance=1e12
alter rfb resistance=1
dc vfb 0 $vddval 0.005
wrdata read_snm_a.txt v(xcell0.a) v(vl1)
rusage time
.endc
.end
