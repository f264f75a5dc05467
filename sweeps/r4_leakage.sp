R4 standby leakage of one bitcell5t against channel length at ff_hot

* corner ff_hot
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
.temp 85
.param vdd=1.32 vclamp=0.30

* The default abstol of 1 pA and gmin of 1 pS are close to the currents measured
* here, so both are taken far below them.
.options method=gear reltol=1e-4 abstol=1e-16 gmin=1e-16

* channel lengths in um
.param length_pullup=0.5 length_pulldown=0.13 length_access=0.13

* cell topology of bitcell5t with A and B brought out
.subckt cell5t BL WL VL1 VL2 VDD VSS A B
XMP11 A B VDD VDD sg13_lv_pmos w=0.15u l={length_pullup*1e-6} ng=1 m=1
XMN11 A B VL1 VSS sg13_lv_nmos w=0.30u l={length_pulldown*1e-6} ng=1 m=1
XMP12 B A VDD VDD sg13_lv_pmos w=0.15u l={length_pullup*1e-6} ng=1 m=1
XMN12 B A VL2 VSS sg13_lv_nmos w=0.30u l={length_pulldown*1e-6} ng=1 m=1
XMN13 BL WL A VSS sg13_lv_nmos w=0.22u l={length_access*1e-6} ng=1 m=1
.ends

* Cells 1 and 2 hold 1 and 0 with the sources at the clamp, cells 3 and 4 with the
* sources at 0 V. Each cell has its own supplies so that every current is its own.
X1 bl1 wl1 vl1 vl1 vdd1 vss1 a1 b1 cell5t
X2 bl2 wl2 vl2 vl2 vdd2 vss2 a2 b2 cell5t
X3 bl3 wl3 vl3 vl3 vdd3 vss3 a3 b3 cell5t
X4 bl4 wl4 vl4 vl4 vdd4 vss4 a4 b4 cell5t

* supplies per cell
VDD1 vdd1 0 {vdd}
VBL1 bl1 0 {vdd}
VWL1 wl1 0 0
VVL1 vl1 0 {vclamp}
VSS1 vss1 0 0
VDD2 vdd2 0 {vdd}
VBL2 bl2 0 {vdd}
VWL2 wl2 0 0
VVL2 vl2 0 {vclamp}
VSS2 vss2 0 0
VDD3 vdd3 0 {vdd}
VBL3 bl3 0 {vdd}
VWL3 wl3 0 0
VVL3 vl3 0 0
VSS3 vss3 0 0
VDD4 vdd4 0 {vdd}
VBL4 bl4 0 {vdd}
VWL4 wl4 0 0
VVL4 vl4 0 0
VSS4 vss4 0 0

* An op with .ic at the rail levels settled in the opposite state at ff_hot, so the
* states are set with .nodeset and the node levels are printed for a check.
.nodeset v(a1)={vdd} v(b1)={vclamp} v(a2)={vclamp} v(b2)={vdd}
.nodeset v(a3)={vdd} v(b3)=0 v(a4)=0 v(b4)={vdd}

.control
* A failed op leaves the previous plot current, so each line carries the plot name and
* leaksweep rejects a plot that two sweep points share.

* pull-up length, NMOS at 0.13 um
foreach length 0.13 0.20 0.30 0.40 0.50
  alterparam length_pullup=$length
  alterparam length_pulldown=0.13
  alterparam length_access=0.13
  reset
  op
  foreach cell 1 2 3 4
    let va = v(a$cell)
    let vb = v(b$cell)
    let vvl = v(vl$cell)
    let ivdd = -i(vdd$cell)
    let ivl = i(vvl$cell)
    let ibl = -i(vbl$cell)
    let iwl = i(vwl$cell)
    let ivss = i(vss$cell)
    echo r4 $curplot pullup $length 0.13 0.13 cell $cell $&vvl $&va $&vb $&ivdd $&ivl $&ibl $&iwl $&ivss
  end
end

* NMOS length, pull-up at 0.5 um
foreach length 0.13 0.20 0.30 0.40 0.50
  alterparam length_pullup=0.5
  alterparam length_pulldown=$length
  alterparam length_access=$length
  reset
  op
  foreach cell 1 2 3 4
    let va = v(a$cell)
    let vb = v(b$cell)
    let vvl = v(vl$cell)
    let ivdd = -i(vdd$cell)
    let ivl = i(vvl$cell)
    let ibl = -i(vbl$cell)
    let iwl = i(vwl$cell)
    let ivss = i(vss$cell)
    echo r4 $curplot nmos 0.5 $length $length cell $cell $&vvl $&va $&vb $&ivdd $&ivl $&ibl $&iwl $&ivss
  end
end
.endc

.end
