hold_snm: hold butterfly of one cell with both sources at the DC standby level of the replica

* supplies and pin drivers
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vrgnd rgnd_src 0 {rgnd}
rrgnd rgnd_src rgnd 50
.include pins.spice
vslp slp_src 0 {vdd}
vkick kick_src 0 0
vpre pre_n_src 0 0
vwe we_src 0 0
vd d_src 0 0
xdrv_slp slp_src slp vdrv 0 pindrv
xdrv_kick kick_src kick vdrv 0 pindrv
xdrv_pre_n pre_n_src pre_n vdrv 0 pindrv
xdrv_we we_src we vdrv 0 pindrv
xdrv_d d_src d vdrv 0 pindrv

* standby reference and its replica, as in the macro
xsrcref slp kick vr vs vdx rgx vdg vdd 0 rgnd srcref
xrcell0 vdd 0 vr vr vdd 0 bitcell5t
xrcell1 vdd 0 vr vr vdd 0 bitcell5t
xrcell2 vdd 0 vr vr vdd 0 bitcell5t
xrcell3 vdd 0 vr vr vdd 0 bitcell5t
xrcell4 vdd 0 vr vr vdd 0 bitcell5t
xrcell5 vdd 0 vr vr vdd 0 bitcell5t
xrcell6 vdd 0 vr vr vdd 0 bitcell5t
xrcell7 vdd 0 vr vr vdd 0 bitcell5t

* replica cells alternate 1 and 0, high node held where their own PMOS holds it
rrh0 xrcell0.b vdd 1
rrh1 xrcell1.a vdd 1
rrh2 xrcell2.b vdd 1
rrh3 xrcell3.a vdd 1
rrh4 xrcell4.b vdd 1
rrh5 xrcell5.a vdd 1
rrh6 xrcell6.b vdd 1
rrh7 xrcell7.a vdd 1

* cell under test, bitline precharged by its column's precharge, WL low
* The butterfly drives currents that the standby node never carries, so the
* sources sit on a copy of the level, set below from VR's operating point.
vlev lev 0 0
xcell bl 0 lev lev vdd 0 bitcell5t
xio bl pre_n we d vdd 0 colio

* A forced for the B-side curve, then B forced for the A-side curve
vfa fa 0 0
rfa xcell.a fa 1
vfb fb 0 0
rfb xcell.b fb 1e12

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
set vddval = "$&supply"
op
let level = v(vr)
set levval = "$&level"
alter vlev dc = $levval
dc vfa 0 $vddval 0.005
wrdata hold_snm_b.txt v(xcell.b) v(lev) v(vr)
alter rfa resistance=1e12
alter rfb resistance=1
dc vfb 0 $vddval 0.005
wrdata hold_snm_a.txt v(xcell.a) v(lev) v(vr)
rusage time
.endc
.end
