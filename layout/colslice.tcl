# Column slice of the 5T array, drawn with the kit's Magic device generators

source [file join [file dirname [info script]] channels.tcl]

# drawing helpers, all in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc at {x y} {
    box values ${x}um ${y}um ${x}um ${y}um
}

# A generator draws into a cell of its own, centred on the device's origin, so
# each device is placed there and flattened into the cell being drawn.
proc mos {type x y w l args} {
    set params [dict merge {guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0} \
        [list w $w l $l] $args]
    set device [magic::gencell_makecell sg13g2::$type {*}$params]
    set instance [getcell $device child 0 0 parent ${x}um ${y}um]
    flatten -doinplace $instance
}

proc polycontact {x y {orient vert}} {
    at $x $y
    sg13g2::draw_contact 0 0 0.07 0.05 0.16 poly pc m1 $orient
}

proc tap {diffusion contact x y {width 0.16} {height 0.30}} {
    at $x $y
    sg13g2::draw_contact $width $height 0.07 0.05 0.16 $diffusion $contact m1 vert
}

# The kit's via procedures read the box in internal units, while its start-up
# file sets microns.
proc via {layer x y args} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    set saved [units]
    units internal
    sg13g2::${layer}_draw {*}$args
    units {*}$saved
}

proc via1 {x y {orient horz}} {
    via via1 $x $y $orient
}

# In the bitcell metal3 runs along y, so via2 takes both its endcaps that way.
proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# periphery helpers
# Periphery cells are rows of device chains that share their diffusion
# contacts. Gate pins rise to the channel above a row and diffusion pins drop
# to the channel below it, on metal2 stubs. Channels hold metal3 tracks, and
# metal4 carries the rails and the nets that join several channels.
# Devices narrower than a contact are dogboned, and the generator moves their
# contacts 0.03 um further from the gate.
proc chain {type x y devices} {
    foreach device $devices {
        lassign $device w l
        set reach [expr {$w < 0.3 ? 0.22 : 0.19}]
        set xg [snap [expr {$x + $reach + $l / 2.0}]]
        mos $type $xg $y $w $l
        set x [snap [expr {$xg + $l / 2.0 + $reach}]]
    }
}

# poly contact above (or below) a gate; returns its y
proc gate {x y w l {side up} {offset {}}} {
    if {$offset eq ""} {set offset [gateoffset $w]}
    set sign [expr {$side eq "up" ? 1 : -1}]
    set yc [snap [expr {$y + $sign * $offset}]]
    set half [expr {max($l / 2.0, 0.065)}]
    rect poly [snap [expr {$x - $half}]] [expr {min($y, $yc)}] [snap [expr {$x + $half}]] [expr {max($y, $yc)}]
    polycontact $x $yc horz
    return $yc
}

# via1 a little past a poly contact, clear of the diffusion pins' metal
proc gvia {x yc {side up}} {
    set yv [snap [expr {$side eq "up" ? $yc + 0.23 : $yc - 0.23}]]
    rect m1 [expr {$x - 0.15}] [expr {min($yc, $yv)}] [expr {$x + 0.15}] [expr {max($yc, $yv)}]
    via1 $x $yv
    return $yv
}

proc gpin {x y w l {side up} {offset {}}} {
    return [gvia $x [gate $x $y $w $l $side $offset] $side]
}

# gates of one net joined by a metal1 bar over their contacts; returns its y
proc gbar {xs y w l {offset {}}} {
    foreach x $xs {
        set yc [gate $x $y $w $l up $offset]
    }
    bar [lindex $xs 0] [lindex $xs end] $yc
    return $yc
}

proc bar {x1 x2 yc} {
    rect m1 [expr {$x1 - 0.13}] [expr {$yc - 0.08}] [expr {$x2 + 0.13}] [expr {$yc + 0.08}]
}

# via1 on a diffusion contact, with metal1 enough for the minimum area
proc dpin {x y {side down}} {
    via1 $x $y
    if {$side eq "down"} {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    } else {
        rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    }
}

# an inner node of a chain needs only its metal1 area
proc node {x y {side down}} {
    if {$side eq "down"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.27}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.27}]
    }
}

# metal2 and metal4 run along y, metal3 along x; pads take their endcaps that way
proc pad {layer x y} {
    if {$layer eq "m3"} {
        rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    } else {
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    }
}

proc cut {via lower upper x y} {
    rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pad $lower $x $y
    pad $upper $x $y
}

# a metal3 track at y joining pins {pin X YPIN} through metal2 stubs and
# metal4 lines {line X}; span gives the track's ends where the default
# (pins plus pads, stretched right to the minimum area) would not fit
proc track {y pins {span {}}} {
    set xs {}
    foreach item $pins {
        lassign $item kind x from
        if {$kind eq "pin"} {
            rect m2 [expr {$x - 0.1}] [expr {min($y, $from) - 0.145}] [expr {$x + 0.1}] [expr {max($y, $from) + 0.145}]
            cut via2 m2 m3 $x $y
        } else {
            cut via3 m3 m4 $x $y
        }
        lappend xs $x
    }
    if {$span ne ""} {
        lassign $span x1 x2
    } else {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.145, $x1 + 0.72)}]
    }
    rect m3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

proc line {x y1 y2} {
    rect m4 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# Start a cell afresh, even where an older .mag lies in the folder
proc newcell {name} {
    load $name -silent
    select top cell
    select area
    delete
}

proc port {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# bitcell
# The cell is drawn lying down, its channels along x as the generators draw
# them, and the column turns it by 90 degrees. Along y it holds four diffusion
# strips: NL (N11 and the access device N13), P1 (P11), P2 (P12) and NR (N12).
# N11 and N12 are both drawn source left, drain right.
# A width of 4.00 keeps the wordline contact 0.18 clear of N12's gate in the
# next column up.
set cell(pitch) 1.59
set cell(width) 4.00
set cell(ynr) 0.40
set cell(yp2) 1.32
set cell(yp1) 2.45
set cell(ynl) 3.37

proc bitcell {} {
    global cell
    newcell bitcell
    set ynr $cell(ynr)
    set yp2 $cell(yp2)
    set yp1 $cell(yp1)
    set ynl $cell(ynl)
    set pitch $cell(pitch)

    # devices
    mos sg13_lv_nmos 0.86 $ynl 0.30 0.13
    mos sg13_lv_nmos 1.40 [expr {$ynl + 0.115}] 0.22 0.13 topc 1
    mos sg13_lv_pmos 0.675 $yp1 0.15 0.5
    mos sg13_lv_pmos 0.985 $yp2 0.15 0.5
    mos sg13_lv_nmos 1.17 $ynr 0.30 0.13
    rect nwell -0.285 [expr {$yp2 - 0.46}] 1.885 [expr {$yp1 + 0.46}]

    # gate B: N11 to P11, and down to its contact
    rect poly 0.795 [expr {$yp1 + 0.2}] 0.925 [expr {$ynl - 0.2}]
    rect poly 0.425 [expr {$yp2 + 0.22}] 0.555 [expr {$yp1 - 0.2}]
    polycontact 0.405 [expr {$yp2 + 0.37}] horz

    # gate A: N12 to P12, and up to its contact
    rect poly 1.105 [expr {$ynr + 0.2}] 1.235 [expr {$yp2 - 0.2}]
    rect poly 1.105 [expr {$yp2 + 0.2}] 1.235 [expr {$yp1 - 0.37}]
    polycontact 1.255 [expr {$yp1 - 0.37}] vert

    # node A: N11 and P11 drains to gate A
    rect m1 1.035 $yp1 1.225 $ynl
    rect m1 1.035 [expr {$yp1 - 0.50}] 1.335 $yp1

    # node B: N12 and P12 drains to gate B
    rect m1 1.345 $ynr 1.535 [expr {$yp2 + 0.45}]
    rect m1 0.275 [expr {$yp2 + 0.29}] 1.535 [expr {$yp2 + 0.45}]

    # supply: P11 and P12 sources on a metal2 rail over P1
    via1 0.205 $yp1 vert
    via1 0.515 $yp2
    rect m1 0.055 [expr {$yp1 - 0.2}] 0.355 [expr {$yp1 + 0.105}]
    rect m1 0.365 [expr {$yp2 - 0.2}] 0.665 [expr {$yp2 + 0.105}]
    rect m2 0.415 [expr {$yp2 - 0.145}] 0.615 $yp1
    rect m2 0 [expr {$yp1 - 0.1}] $pitch [expr {$yp1 + 0.1}]

    # ground rail between P2 and NR, for the taps
    rect m2 0 [expr {$ynr + 0.36}] $pitch [expr {$ynr + 0.56}]

    # bitline
    via1 1.685 [expr {$ynl - 0.05}] vert
    rect m1 1.535 [expr {$ynl - 0.205}] 1.835 [expr {$ynl + 0.105}]
    rect m2 0 [expr {$ynl - 0.15}] $pitch [expr {$ynl + 0.05}]

    # wordline and sources on metal3 across the cell. The VL1 and wordline vias
    # sit 0.46 past NL to clear the bitline's via.
    set top [expr {$ynl + 0.46}]
    rect m1 0.525 $ynl 0.685 $top
    via1 0.605 $top
    via2 0.605 $top
    rect m2 0.355 [expr {$top - 0.145}] 0.855 [expr {$top + 0.145}]
    rect m1 1.27 [expr {$ynl + 0.29}] 1.575 [expr {$ynl + 0.59}]
    via1 1.425 $top
    via2 1.425 $top
    rect m2 1.175 [expr {$top - 0.145}] 1.675 [expr {$top + 0.145}]
    via1 0.915 $ynr
    rect m1 0.765 [expr {$ynr - 0.105}] 1.065 [expr {$ynr + 0.2}]
    via2 1.015 $ynr
    rect m2 0.765 [expr {$ynr - 0.145}] 1.265 [expr {$ynr + 0.145}]
    rect m3 0.505 0 0.705 $cell(width)
    rect m3 0.915 0 1.115 $cell(width)
    rect m3 1.325 0 1.525 $cell(width)

    save bitcell
}

# tap strip between bitcells: an n-tap on VDD and a substrate tap on VSS
set cell(tappitch) 1.20

proc celltap {} {
    global cell
    newcell celltap
    set ynr $cell(ynr)
    set yp2 $cell(yp2)
    set yp1 $cell(yp1)
    set ynl $cell(ynl)
    set pitch $cell(tappitch)
    set x [expr {$pitch / 2}]
    set ymid [expr {($yp1 + $yp2) / 2}]

    rect nwell -0.1 [expr {$yp2 - 0.46}] [expr {$pitch + 0.1}] [expr {$yp1 + 0.46}]
    tap nsd nsc $x $ymid
    rect m1 [expr {$x - 0.08}] $ymid [expr {$x + 0.08}] $yp1
    via1 $x $yp1 vert

    tap psd psc $x $ynr 0.66 0.16
    rect m1 [expr {$x - 0.08}] $ynr [expr {$x + 0.08}] [expr {$ynr + 0.46}]
    via1 $x [expr {$ynr + 0.46}] vert

    rect m2 0 [expr {$yp1 - 0.1}] $pitch [expr {$yp1 + 0.1}]
    rect m2 0 [expr {$ynr + 0.36}] $pitch [expr {$ynr + 0.56}]
    rect m2 0 [expr {$ynl - 0.15}] $pitch [expr {$ynl + 0.05}]
    save celltap
}

# one bitcell with a tap, for checking the cell alone
proc bitcell_check {} {
    global cell
    newcell bitcell5t
    box values 0 0 0 0
    getcell celltap child 0 0 parent 0 0
    getcell bitcell child 0 0 parent ${cell(tappitch)}um 0
    port VL1 m3 [expr {$cell(tappitch) + 0.505}] 0 [expr {$cell(tappitch) + 0.705}] 0.2
    port VL2 m3 [expr {$cell(tappitch) + 0.915}] 0 [expr {$cell(tappitch) + 1.115}] 0.2
    port WL m3 [expr {$cell(tappitch) + 1.325}] 0 [expr {$cell(tappitch) + 1.525}] 0.2
    port BL m2 0 [expr {$cell(ynl) - 0.15}] 0.2 [expr {$cell(ynl) + 0.05}]
    port VDD m2 0 [expr {$cell(yp1) - 0.1}] 0.2 [expr {$cell(yp1) + 0.1}]
    port VSS m2 0 [expr {$cell(ynr) + 0.36}] 0.2 [expr {$cell(ynr) + 0.56}]
    save bitcell5t
}

# array: a tap strip, 16 bitcells and a tap strip, turned upright, from y0 up
proc cellarray {y0} {
    global cell
    set x $cell(width)
    getcell celltap 270 child 0 0 parent ${x}um ${y0}um
    set y [expr {$y0 + $cell(tappitch)}]
    set cells [getcell bitcell 270 child 0 0 parent ${x}um ${y}um]
    select cell $cells
    box size $cell(width)um $cell(pitch)um
    array 1 16
    set y [expr {$y + 16 * $cell(pitch)}]
    getcell celltap 270 child 0 0 parent ${x}um ${y}um
}

# rails of the array, across x in the upright column
proc railx {name} {
    global cell
    switch $name {
        BL {set y [expr {$cell(ynl) - 0.05}]}
        VDD {set y $cell(yp1)}
        VSS {set y [expr {$cell(ynr) + 0.46}]}
    }
    return [expr {$cell(width) - $y}]
}

# wordline and source lines of row i, at the left end
proc rowports {y0 i} {
    global cell
    set y [expr {$y0 + $cell(tappitch) + $i * $cell(pitch)}]
    foreach {name offset} {VL1_ 0.605 VL2_ 1.015 WL 1.425} {
        set yc [expr {$y + $offset}]
        port $name$i m3 0 [expr {$yc - 0.1}] 0.2 [expr {$yc + 0.1}]
    }
}

# metal4 lines of the periphery: the array's rails, then the joined nets
set line(BL) [railx BL]
set line(VDD) [railx VDD]
set line(VSS) [railx VSS]
set line(Q) 0.27
set line(D) 1.10
set line(Z) 1.10
set line(D_N) 1.96
set line(SAE_N) 1.96
set line(PD) 2.37
set line(SAE) 2.37
set line(WE) 3.55
set line(X) 3.55

proc rails {height} {
    global line
    foreach name {BL VDD VSS} {
        line $line($name) 0 $height
    }
}

# precharge and write driver
proc colio {} {
    global line cell
    newcell colio
    set height 8.90
    set r1 6.20
    set r2 3.51
    set r3 1.10
    set bl $line(BL)
    set vdd $line(VDD)
    set vss $line(VSS)

    # precharge P1 P2 and the data inverter's P3, then P4 of the data gate
    chain sg13_lv_pmos 0.32 $r1 {{0.25 0.13} {0.25 0.13} {0.15 0.7}}
    chain sg13_lv_pmos 3.11 $r1 {{0.15 0.13}}
    rect nwell -0.14 [expr {$r1 - 0.46}] 4.14 [expr {$r1 + 0.46}]
    rect nwell [expr {$cell(width) - $cell(yp1) - 0.46}] [expr {$r1 + 0.46}] $vss $height
    foreach x {0.32 1.46 2.60 3.11 3.68} {dpin $x $r1}
    node 0.89 $r1
    set pd1 [gpin 0.605 $r1 0.25 0.13]
    set pre [gpin 1.175 $r1 0.25 0.13]
    gate 2.03 $r1 0.15 0.7
    set yd [gate 3.395 $r1 0.15 0.13]
    bar 2.03 3.395 $yd
    set d1 [gvia 2.03 $yd]

    # N1 to N4 of the data inverter, then N6 and N5 of the data gate
    chain sg13_lv_nmos 0.29 $r2 [lrepeat 6 {0.15 0.13}]
    foreach x {0.29 2.57 3.14 3.71} {dpin $x $r2}
    foreach x {0.86 1.43 2.00} {node $x $r2}
    set d2 [gvia 1.715 [gbar {0.575 1.145 1.715 2.285 2.855} $r2 0.15 0.13]]
    set dn2 [gpin 3.425 $r2 0.15 0.13]

    # bitline pull-down N7 to N9
    chain sg13_lv_nmos 0.32 $r3 [lrepeat 3 {0.55 0.13}]
    dpin 0.32 $r3
    dpin 1.85 $r3
    set pd3 [gvia 1.085 [gbar {0.575 1.085 1.595} $r3 0.55 0.13]]
    tap psd psc 2.80 $r3 0.66 0.16
    rect m1 1.85 [expr {$r3 - 0.08}] 2.80 [expr {$r3 + 0.08}]

    # channel below N7 to N9
    track 0.25 [list [list pin 1.85 $r3] [list line $vss]]
    track 0.66 [list [list pin 0.32 $r3] [list line $bl]] {0.105 0.825}

    # channel between the NMOS rows
    track 2.26 [list [list pin 1.085 $pd3] [list pin 3.14 $r2] [list line $line(PD)]]
    track 2.67 [list [list pin 3.71 $r2] [list line $line(WE)]] [list 0 $cell(width)]
    track 3.08 [list [list pin 0.29 $r2] [list line $line(D_N)]]
    track 3.08 [list [list pin 2.57 $r2] [list line $vss]]

    # channel between the PMOS row and the NMOS rows
    track 4.54 [list [list pin 2.60 $r1] [list pin 3.425 $dn2] [list line $line(D_N)]]
    track 4.95 [list [list pin 1.715 $d2] [list line $line(D)]]
    track 5.36 [list [list pin 3.68 $r1] [list line $line(WE)]] [list 0 $cell(width)]
    track 5.77 [list [list pin 0.32 $r1] [list line $bl]] {0.105 0.825}
    track 5.77 [list [list pin 1.46 $r1] [list line $vdd]] {1.135 1.855}
    track 5.77 [list [list pin 3.11 $r1] [list line $line(PD)]]

    # channel above the PMOS row
    track 7.23 [list [list pin 2.03 $d1] [list line $line(D)]]
    track 7.64 [list [list pin 0.605 $pd1] [list line $line(PD)]]
    track 8.05 [list [list pin 1.175 $pre]] [list 0 $cell(width)]

    # the array's metal2 rails come down to metal4 here
    foreach x [list $bl $vdd $vss] {
        rect m2 [expr {$x - 0.1}] 8.455 [expr {$x + 0.1}] $height
        cut via2 m2 m3 $x 8.6
        cut via3 m3 m4 $x 8.6
        rect m3 [expr {$x - 0.2}] 8.4 [expr {$x + 0.2}] 8.8
    }
    rails $height
    line $line(D) 4.95 7.23
    line $line(D_N) 3.08 4.54
    line $line(PD) 2.26 7.64
    line $line(WE) 2.67 5.36
    save colio
    return $height
}

# sense stage and its latch
proc sense {} {
    global line cell
    newcell sense
    set height 14.11
    set p1 12.42
    set p2 9.73
    set p3 7.86
    set n1 5.43
    set n2 3.15
    set n3 1.28
    set bl $line(BL)
    set vdd $line(VDD)
    set vss $line(VSS)

    # P8 P7 P6 of the latch's pull-up, then P2 of the enable inverter
    chain sg13_lv_pmos 0.305 $p1 {{0.15 0.5} {0.15 0.5} {0.15 0.5} {0.15 0.13}}
    foreach x {0.305 3.125 3.695} {dpin $x $p1}
    foreach x {1.245 2.185} {node $x $p1}
    set z1 [gvia 0.775 [gbar {0.775 1.715} $p1 0.15 0.5]]
    gate 2.655 $p1 0.15 0.5
    set ysae [gate 3.41 $p1 0.15 0.13]
    bar 2.655 3.41 $ysae
    set sae1 [gvia 2.655 $ysae]

    # P4 P3 of the output stage, then P1 of the input inverter
    chain sg13_lv_pmos 0.305 $p2 {{0.15 0.13} {0.15 0.5} {0.2 0.4}}
    foreach x {0.305 1.815 2.655} {dpin $x $p2}
    node 0.875 $p2
    set x2 [gpin 0.59 $p2 0.15 0.13]
    set san2 [gpin 1.345 $p2 0.15 0.5]
    set bl2 [gpin 2.235 $p2 0.2 0.4]

    # P5 of the latch's inverter, and the well tap
    chain sg13_lv_pmos 0.305 $p3 {{0.15 1.0}}
    dpin 0.305 $p3
    dpin 1.745 $p3
    set q3 [gpin 1.025 $p3 0.15 1.0]
    tap nsd nsc 2.80 $p3
    rect m1 1.745 [expr {$p3 - 0.08}] 2.80 [expr {$p3 + 0.08}]
    rect nwell -0.16 [expr {$p3 - 0.46}] 4.16 [expr {$p1 + 0.46}]

    # N11 to N13 of the latch's inverter, then N10 N9 N8 of the output stage.
    # The wide N8 to N10 push the gate contacts of the row up.
    chain sg13_lv_nmos 0.38 $n1 [concat [lrepeat 3 {0.15 0.13}] [lrepeat 3 {0.6 0.13}]]
    foreach x {0.38 2.09 3.62} {dpin $x $n1}
    foreach x {0.95 1.52 2.60 3.11} {node $x $n1}
    set q1 [gvia 0.665 [gbar {0.665 1.235 1.805} $n1 0.15 0.13 0.52]]
    set sae1n [gvia 2.345 [gbar {2.345 2.855} $n1 0.6 0.13 0.52]]
    set x1 [gpin 3.365 $n1 0.6 0.13 up 0.52]

    # N14 to N17 of the latch's pull-down, then N3 of the input stage
    chain sg13_lv_nmos 0.29 $n2 [lrepeat 5 {0.15 0.13}]
    foreach x {0.29 2.57 3.14} {dpin $x $n2}
    foreach x {0.86 1.43 2.00} {node $x $n2}
    set z2 [gvia 1.145 [gbar {0.575 1.145 1.715} $n2 0.15 0.13]]
    set san2n [gvia 2.855 [gbar {2.285 2.855} $n2 0.15 0.13]]

    # N4 to N7 of the enable inverter, then N2 and N1 of the input stage
    chain sg13_lv_nmos 0.29 $n3 [lrepeat 6 {0.15 0.13}]
    foreach x {0.29 2.57} {dpin $x $n3}
    foreach x {0.86 1.43 2.00} {node $x $n3}
    set sae3 [gvia 1.145 [gbar {0.575 1.145 1.715 2.285} $n3 0.15 0.13]]

    # N2 is a diode, its gate tied to S in metal1; S then rises straight to N3
    set ys [gate 2.855 $n3 0.15 0.13]
    rect m1 2.725 [expr {$ys - 0.08}] 3.22 [expr {$ys + 0.08}]
    rect m1 3.06 $n3 3.22 $ys
    set s3 [gvia 3.14 $ys]
    rect m2 3.04 [expr {$s3 - 0.145}] 3.24 [expr {$n2 + 0.145}]

    # X rises from its contact, since N1's gate takes the bitline below the row
    rect m1 3.63 $n3 3.79 $s3
    via1 3.71 $s3
    set bl3 [gpin 3.425 $n3 0.15 0.13 down]

    # substrate tap, tied to the VSS contact
    set yt [expr {$n3 - 0.75}]
    tap psd psc 1.50 $yt 0.66 0.16
    rect m1 1.50 [expr {$yt - 0.08}] 2.65 [expr {$yt + 0.08}]
    rect m1 2.49 [expr {$yt - 0.08}] 2.65 [expr {$n3 - 0.2}]

    # channel below N4 to N7
    track 0.66 [list [list pin 0.29 $n3] [list line $line(SAE_N)]]
    track 0.66 [list [list pin 2.57 $n3] [list line $vss]]
    track 0.25 [list [list pin 3.425 $bl3] [list line $bl]]

    # channel between N14 to N17 and N4 to N7
    track 2.31 [list [list pin 1.145 $sae3] [list line $line(SAE)]]
    track 2.31 [list [list pin 3.71 $s3] [list line $line(X)]] {3.135 3.855}
    track 2.72 [list [list pin 0.29 $n2] [list line $line(Q)]]
    track 2.72 [list [list pin 2.57 $n2] [list line $vss]]

    # channel between N11 to N8 and N14 to N17
    track 4.18 [list [list pin 0.38 $n1] [list pin 1.145 $z2] [list line $line(Z)]]
    track 4.18 [list [list pin 2.855 $san2n] [list line $line(SAE_N)]]
    track 4.59 [list [list pin 2.09 $n1] [list line $vss]]
    track 5.00 [list [list pin 3.62 $n1] [list line $line(Q)]]

    # channel between P5 and N11 to N8
    track 6.61 [list [list pin 0.665 $q1] [list line $line(Q)]]
    track 6.61 [list [list pin 2.345 $sae1n] [list line $line(SAE)]] {1.795 2.515}
    track 6.61 [list [list pin 3.365 $x1] [list line $line(X)]] {2.975 3.695}
    track 7.02 [list [list pin 1.745 $p3] [list line $vdd]]
    track 7.43 [list [list pin 0.305 $p3] [list line $line(Z)]]

    # channel between the P4 row and P5
    track 8.89 [list [list pin 0.305 $p2] [list pin 1.025 $q3] [list line $line(Q)]]
    track 9.30 [list [list pin 1.815 $p2] [list line $vdd]]
    track 9.30 [list [list pin 2.655 $p2] [list line $line(X)]]

    # channel between the P8 row and the P4 row
    track 10.76 [list [list pin 2.235 $bl2] [list line $bl]]
    track 11.17 [list [list pin 0.59 $x2] [list line $line(X)]]
    track 11.58 [list [list pin 3.695 $p1] [list pin 1.345 $san2] [list line $line(SAE_N)]]
    track 11.99 [list [list pin 0.305 $p1] [list line $line(Q)]]
    track 11.99 [list [list pin 3.125 $p1] [list line $vdd]]

    # channel above the P8 row
    track 13.45 [list [list pin 0.775 $z1] [list line $line(Z)]]
    track 13.86 [list [list pin 2.655 $sae1] [list line $line(SAE)]] [list 0 $cell(width)]

    rails $height
    line $line(Q) 2.72 11.99
    line $line(Z) 4.18 13.45
    line $line(SAE_N) 0.66 11.58
    line $line(SAE) 2.31 13.86
    line $line(X) 2.31 11.17
    save sense
    return $height
}

# row source driver
# Five rows of device chains: the NMOS and PMOS logic, the PMOS gate drivers
# with the VDX switch, the NMOS gate drivers with the VL2 switches and the
# standby ties, and the VL1 switches on top. The channels between the rows
# are routed by channels.tcl. Inner nodes of series stacks take no pin.
set rs(inner) {nr na nb nc nw}
set rs(logicn) {r1n 0.3 sel nr 0.3 RPH VSS 0.3 SEL_N sel 0.3 SLP VSS
    0.4 RPH na 0.4 sel ir1 0.3 SLP VSS 0.3 WPH nb 0.3 sel ir2 0.3 SLP VSS
    1.0 w1n nc 1.0 r1n ih1 0.3 SLP VSS 0.3 w1n ih2 0.3 SLP VSS
    0.3 WPH nw 0.3 sel w1n}
set rs(logicp) {sel 0.6 SEL_N VDG 0.5 sel r1n 0.8 RPH VDG 0.5 sel w1n
    0.5 WPH VDG 0.6 sel ir1 0.6 RPH VDG 0.4 sel ir2 0.4 WPH VDG
    0.8 r1n ih1 0.8 w1n VDG 0.6 w1n ih2}
set rs(readp) {gr1 1.2 ir1 VDG 0.6 ir2 gr2}
set rs(holdp) {gh2 0.6 ih2 VDG 2.0 ih1 gh1}
# MW1, 6u as four fingers of 1.5u
set rs(writep) {VL1 1.5 w1n VDX 1.5 w1n VL1 1.5 w1n VDX 1.5 w1n VL1}
set rs(driven) {gr1 0.3 ir1 RGND 0.3 ir2 gr2 0.3 KICK RGND 0.3 KICK gh2
    0.3 ih2 RGND 1.0 ih1 gh1 0.5 KICK RGND 0.3 KICK gr1}
# MH2 and MR2, 3u as two fingers of 1.5u each, then MT2 and MT1
set rs(vl2) {VL2 1.5 gh2 VSS 1.5 gh2 VL2 1.5 gr2 RGX 1.5 gr2 VL2
    1.0 SLP VS 1.0 SLP VL1}
# MH1, 12u as eight fingers of 1.5u, and MR1, 10u as eight of 1.25u
set rs(vl1) {VL1}
foreach i {1 2 3 4} {lappend rs(vl1) 1.5 gh1 VSS 1.5 gh1 VL1}
foreach i {1 2 3 4} {lappend rs(vl1) 1.25 gr1 RGX 1.25 gr1 VL1}
set rs(ports) {SEL_N RPH WPH SLP KICK VL1 VL2 VS VDX RGX VDG VDD VSS RGND}
set rs(width) 10.8
set rs(gap) 0.7

proc rowsrcplan {} {
    global rs
    set rows [list \
        [rowplan nmos up [list [list 0.4 $rs(logicn)]] {{psd +0.95 VSS}} $rs(inner)] \
        [rowplan pmos down [list [list 1.4 $rs(logicp)]] {{nsd +1.05 VDD}} $rs(inner)] \
        [rowplan pmos up [list [list 0.4 $rs(readp)] [list +1.0 $rs(holdp)] \
            [list +1.0 $rs(writep)]] {} $rs(inner)] \
        [rowplan nmos down [list [list 0.4 $rs(driven)] [list +1.0 $rs(vl2)]] \
            {{psd +0.95 VSS}} $rs(inner)] \
        [rowplan nmos down [list [list 0.4 $rs(vl1)]] {{psd +0.95 VSS}} $rs(inner)]]
    # VL1 and VL2 leave over the top channel, VDD joins the column in the
    # channel of its well tap
    set routed [route $rows {VL1 {5 5} VL2 {5 5} VDD {2 2}} 0.2 [expr {$rs(width) - 0.4}]]
    return [list $rows $routed]
}

proc drawchain {type y side plan inner} {
    set other [expr {$side eq "up" ? "down" : "up"}]
    set offset [dict get $plan offset]
    foreach gate [dict get $plan gates] {
        lassign $gate xg w net r
        if {$w >= 0.3 && $r > 0.19} {
            mos $type $xg $y $w 0.13 gate_to_diffcont $r
        } else {
            mos $type $xg $y $w 0.13
        }
    }
    foreach contact [dict get $plan contacts] {
        lassign $contact x net
        if {[lsearch -exact $inner $net] >= 0} {
            node $x $y $other
        } else {
            dpin $x $y $other
        }
    }
    foreach group [dict get $plan groups] {
        foreach gate $group {
            lassign $gate xg w
            set yc [gate $xg $y $w 0.13 $side $offset]
        }
        if {[llength $group] > 1} {
            bar [lindex $group 0 0] [lindex $group end 0] $yc
        }
        gvia [lindex $group [expr {[llength $group] / 2}] 0] $yc $side
    }
}

# Draws rowsrc and returns its ports {name layer x y} and the y of VL1's exit
proc rowsrc {} {
    global rs
    lassign [rowsrcplan] rows routed
    newcell rowsrc
    set rowy [dict get $routed rowy]
    set lower [dict get $routed lower]
    set upper [dict get $routed upper]
    set lines [dict get $routed lines]
    set n [llength $rows]

    # devices, taps and wells
    set wells {}
    for {set r 0} {$r < $n} {incr r} {
        set row [lindex $rows $r]
        set y [lindex $rowy $r]
        set type sg13_lv_[dict get $row type]
        set side [dict get $row side]
        set other [expr {$side eq "up" ? "down" : "up"}]
        foreach plan [dict get $row chains] {
            drawchain $type $y $side $plan $rs(inner)
        }
        foreach tap [dict get $row taps] {
            lassign $tap kind x net
            if {$kind eq "psd"} {
                tap psd psc $x $y 0.66 0.16
            } else {
                tap nsd nsc $x $y
            }
            dpin $x $y $other
        }
        if {[dict get $row type] eq "pmos"} {
            set half [expr {[dict get $row wmax] / 2.0 + 0.4}]
            lappend wells [expr {$y - $half}] [expr {$y + $half}]
            set last [lindex [dict get $row chains] end]
            lappend right [lindex [dict get $last contacts] end 0]
            foreach tap [dict get $row taps] {
                lappend right [lindex $tap 1]
            }
        }
    }
    rect nwell -0.2 [tcl::mathfunc::min {*}$wells] \
        [expr {[tcl::mathfunc::max {*}$right] + 0.5}] [tcl::mathfunc::max {*}$wells]

    # tracks, and where each line lands
    set c 0
    set ends [dict create]
    set ports [dict create]
    foreach list [dict get $routed tracks] {
        foreach item $list {
            lassign $item net y x1 x2
            set items {}
            foreach pin [concat [dict get $lower $c] [dict get $upper $c]] {
                lassign $pin pnet x r dy
                if {$pnet eq $net} {
                    lappend items [list pin $x [expr {[lindex $rowy $r] + $dy}]]
                }
            }
            if {[dict exists $lines $net]} {
                set x [lindex [dict get $lines $net] 0]
                lappend items [list line $x]
                dict lappend ends $net $y
            }
            track $y $items [list $x1 $x2]
            if {$net in $rs(ports) && ![dict exists $ports $net]} {
                dict set ports $net [list m3 [expr {$x1 + 0.1}] $y]
            }
        }
        incr c
    }

    # VL1 and VL2 leave on metal3 to the column, one track pitch apart
    global channel
    set top [tcl::mathfunc::max {*}[lmap item [lindex [dict get $routed tracks] end] {lindex $item 1}]]
    set yexit [snap [expr {$top + $channel(pitch)}]]
    foreach net {VL1 VL2} {
        set x [lindex [dict get $lines $net] 0]
        track $yexit [list [list line $x]] [list [expr {$x - 0.145}] [expr {$rs(width) + $rs(gap) + 0.1}]]
        dict lappend ends $net $yexit
        set yexit [snap [expr {$yexit + $channel(pitch)}]]
    }

    dict for {net line} $lines {
        set ys [dict get $ends $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        # long enough for metal4's minimum area with its pads
        set short [expr {$y2 - $y1 < 0.43 ? (0.72 - ($y2 - $y1)) / 2.0 : 0}]
        line [lindex $line 0] [expr {$y1 - $short}] [expr {$y2 + $short}]
        if {$net in $rs(ports)} {
            dict set ports $net [list m4 [lindex $line 0] [tcl::mathfunc::min {*}$ys]]
        }
    }
    dict for {net place} $ports {
        lassign $place layer x y
        port $net $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    save rowsrc
    return [list $ports [expr {$yexit - 2 * $channel(pitch)}]]
}

# ports of the column, in whichever cell holds it at the origin
proc columnports {} {
    global cell
    for {set i 0} {$i < 16} {incr i} {
        rowports $cell(y0) $i
    }

    # the periphery's, on its metal3 and metal4
    set yc $cell(senseheight)
    port PRE_N m3 0 [expr {$yc + 7.95}] 0.2 [expr {$yc + 8.15}]
    port WE m3 0 [expr {$yc + 5.26}] 0.2 [expr {$yc + 5.46}]
    port D m3 0.955 [expr {$yc + 7.13}] 1.155 [expr {$yc + 7.33}]
    port SAE m3 0 13.76 0.2 13.96
    port Q m3 0.125 11.89 0.325 12.09
    foreach name {VDD VSS} {
        set x [railx $name]
        port $name m4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.2
    }
}

# the slice: the column, and the row 0 source driver at its left, whose
# VL1 and VL2 exits meet VL1_0 and VL2_0 at x = 0
proc colslice {} {
    global cell rs
    lassign [rowsrc] ports yexit
    newcell colslice
    box values 0 0 0 0
    getcell column child 0 0 parent 0 0
    set dx [expr {-($rs(width) + $rs(gap))}]
    set dy [snap [expr {$cell(y0) + $cell(tappitch) + 0.605 - $yexit}]]
    getcell rowsrc child 0 0 parent ${dx}um ${dy}um
    columnports

    # VDD and VSS of the driver reach the column's rails on metal5
    foreach name {VDD VSS} {
        lassign [dict get $ports $name] layer x y
        set x [expr {$x + $dx}]
        set y [expr {$y + $dy}]
        set rail [railx $name]
        cut via4 m4 m5 $x $y
        cut via4 m4 m5 $rail $y
        rect m5 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$rail + 0.1}] [expr {$y + 0.15}]
    }

    set names {SEL_N SEL_N0 VL1 VL1_0 VL2 VL2_0}
    dict for {name place} $ports {
        if {$name in {VDD VSS VL1 VL2}} continue
        lassign $place layer x y
        if {[dict exists $names $name]} {
            set name [dict get $names $name]
        }
        set x [expr {$x + $dx}]
        set y [expr {$y + $dy}]
        port $name $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    save colslice
    gds write colslice.gds
}

# the column: sense stage, colio and the array, bottom to top. Row lines end
# on metal3 at x = 0, where colslice meets VL1_0 and VL2_0 with rowsrc.
proc column {} {
    global cell
    set senseheight [sense]
    set colioheight [colio]
    newcell column
    box values 0 0 0 0
    getcell sense child 0 0 parent 0 0
    getcell colio child 0 0 parent 0 ${senseheight}um
    set y0 [expr {$senseheight + $colioheight}]
    cellarray $y0
    set cell(y0) $y0
    set cell(senseheight) $senseheight
    columnports
    save column
    gds write column.gds
}

# Magic would go on after a failed step, so any error ends the run with a status.
if {[catch {
    bitcell
    celltap
    bitcell_check
    column
    colslice
} problem]} {
    puts stderr "colslice.tcl: $problem"
    exit 1
}
quit -noprompt
