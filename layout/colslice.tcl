# Column slice of the 5T array, drawn with the kit's Magic device generators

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

# The kit's via procedures read the box in internal units.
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

# Metal3 here always runs along y, so via2 takes both its endcaps that way.
proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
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

    # wordline and sources on metal3 across the cell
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
    set x [expr {$cell(tappitch) + 0.1}]
    port VL1 m3 [expr {$cell(tappitch) + 0.505}] 0 [expr {$cell(tappitch) + 0.705}] 0.2
    port VL2 m3 [expr {$cell(tappitch) + 0.915}] 0 [expr {$cell(tappitch) + 1.115}] 0.2
    port WL m3 [expr {$cell(tappitch) + 1.325}] 0 [expr {$cell(tappitch) + 1.525}] 0.2
    port BL m2 0 [expr {$cell(ynl) - 0.15}] 0.2 [expr {$cell(ynl) + 0.05}]
    port VDD m2 0 [expr {$cell(yp1) - 0.1}] 0.2 [expr {$cell(yp1) + 0.1}]
    port VSS m2 0 [expr {$cell(ynr) + 0.36}] 0.2 [expr {$cell(ynr) + 0.56}]
    save bitcell5t
}

# array: a tap strip, 16 bitcells and a tap strip, turned upright, from y0 up.
# Returns the top of the array.
proc cellarray {y0} {
    global cell
    set x [expr {$cell(width)}]
    set tap [getcell celltap 270 child 0 0 parent ${x}um ${y0}um]
    set y [expr {$y0 + $cell(tappitch)}]
    set cells [getcell bitcell 270 child 0 0 parent ${x}um ${y}um]
    select cell $cells
    box size $cell(width)um $cell(pitch)um
    array 1 16
    set y [expr {$y + 16 * $cell(pitch)}]
    getcell celltap 270 child 0 0 parent ${x}um ${y}um
    return [expr {$y + $cell(tappitch)}]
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

proc column {} {
    global cell
    newcell column
    box values 0 0 0 0
    set y0 0
    set top [cellarray $y0]
    for {set i 0} {$i < 16} {incr i} {
        rowports $y0 $i
    }
    foreach name {BL VDD VSS} {
        set x [railx $name]
        port $name m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] [expr {$y0 + 0.2}]
    }
    save column
    gds write column.gds
}

bitcell
celltap
bitcell_check
column
quit -noprompt
