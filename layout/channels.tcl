# Placement along x and channel routing for rows of device chains, plain Tcl

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc gateoffset {w} {
    return [expr {$w < 0.3 ? 0.37 : [snap [expr {$w / 2.0 + 0.22}]]}]
}

# metal3 track pitch, the x distance under which two metal2 stubs clash, and
# the room between a row's pin vias and the nearest track. A stub shorter
# than 0.43 between its two pads would miss metal2's minimum area.
set channel(pitch) 0.41
set channel(stub) 0.41
set channel(margin) 0.45

# A device's contacts sit 0.19 from its gate's edge, or 0.22 where it is
# narrower than a neighbour (whose diffusion comes 0.15 past the shared
# contact's centre, and poly keeps 0.07 from it) or narrower than a contact.
# Both contacts of a device move, so that the generator can draw them.
proc reach {w left right} {
    if {$w < 0.3 || ($left ne "" && $w < $left) || ($right ne "" && $w < $right)} {
        return 0.22
    }
    return 0.19
}

# x plan of one chain from its first contact at x. The spec lists
# contact w gate contact w gate ... contact, all at l = 0.13.
proc chainplan {x spec} {
    set contacts [list [list $x [lindex $spec 0]]]
    set widths {}
    set nets {}
    foreach {w g c} [lrange $spec 1 end] {
        lappend widths $w
        lappend nets $g $c
    }
    set gates {}
    set n [llength $widths]
    for {set i 0} {$i < $n} {incr i} {
        set w [lindex $widths $i]
        set r [reach $w [lindex $widths [expr {$i - 1}]] [lindex $widths [expr {$i + 1}]]]
        set xg [snap [expr {$x + $r + 0.065}]]
        set x [snap [expr {$xg + 0.065 + $r}]]
        lappend gates [list $xg $w [lindex $nets [expr {2 * $i}]] $r]
        lappend contacts [list $x [lindex $nets [expr {2 * $i + 1}]]]
    }
    set wmax [tcl::mathfunc::max {*}$widths]
    # runs of gates on one net, joined by a metal1 bar, pinned at the middle
    set groups {}
    set run {}
    foreach gate $gates {
        if {$run ne "" && [lindex $gate 2] ne [lindex $run end 2]} {
            lappend groups $run
            set run {}
        }
        lappend run $gate
    }
    lappend groups $run
    return [dict create contacts $contacts gates $gates groups $groups \
        wmax $wmax offset [gateoffset $wmax]]
}

# A row: device type, the side its gates face (up or down), chains
# {x spec} and taps {kind x net}. Contacts and taps face the other side.
# A chain's or tap's x may be +gap, the distance from the last contact of
# the chain before.
proc rowplan {type side chains taps inner} {
    set plans {}
    set pins {}
    set wmax 0
    set offset 0
    set sign [expr {$side eq "up" ? 1 : -1}]
    set other [expr {$side eq "up" ? "down" : "up"}]
    set end 0
    foreach chain $chains {
        lassign $chain x spec
        # +gap: from the last contact of the chain before
        if {[string index $x 0] eq "+"} {
            set x [snap [expr {$end + [string range $x 1 end]}]]
        }
        set plan [chainplan $x $spec]
        lappend plans $plan
        set end [lindex [dict get $plan contacts] end 0]
        set wmax [expr {max($wmax, [dict get $plan wmax])}]
        set offset [expr {max($offset, [dict get $plan offset])}]
        foreach contact [dict get $plan contacts] {
            lassign $contact xc net
            if {[lsearch -exact $inner $net] < 0} {
                lappend pins [list $net $xc 0.0 $other]
            }
        }
        foreach group [dict get $plan groups] {
            set gate [lindex $group [expr {[llength $group] / 2}]]
            set dy [expr {$sign * ([dict get $plan offset] + 0.23)}]
            lappend pins [list [lindex $gate 2] [lindex $gate 0] $dy $side]
        }
    }
    set placed {}
    foreach tap $taps {
        lassign $tap kind xt net
        if {[string index $xt 0] eq "+"} {
            set xt [snap [expr {$end + [string range $xt 1 end]}]]
        }
        lappend placed [list $kind $xt $net]
        lappend pins [list $net $xt 0.0 $other]
    }
    set taps $placed
    set gateside [expr {$offset + 0.23 + 0.145}]
    set contactside [expr {max($wmax / 2.0, 0.3)}]
    if {$side eq "up"} {
        set above $gateside
        set below $contactside
    } else {
        set above $contactside
        set below $gateside
    }
    return [dict create type $type side $side chains $plans taps $taps \
        pins $pins wmax $wmax above $above below $below]
}

# Tracks of one channel. Lower pins rise into it, upper pins drop into it,
# vias are the metal4 lines that land here. Returns net -> track and
# net -> {x1 x2}. A lower pin within a stub pitch of an upper pin of another
# net puts the lower net at least two tracks under the upper one.
proc assign {lower upper vias} {
    global channel
    set xs [dict create]
    foreach item [concat $lower $upper $vias] {
        dict lappend xs [lindex $item 0] [lindex $item 1]
    }
    set span [dict create]
    set below [dict create]
    dict for {net list} $xs {
        set x1 [expr {[tcl::mathfunc::min {*}$list] - 0.145}]
        set x2 [expr {max([tcl::mathfunc::max {*}$list] + 0.145, $x1 + 0.72)}]
        dict set span $net [list $x1 $x2]
        dict set below $net {}
    }
    foreach a $lower {
        foreach b $upper {
            lassign $a na xa
            lassign $b nb xb
            if {$na ne $nb && abs($xa - $xb) < $channel(stub)} {
                if {[lsearch -exact [dict get $below $nb] $na] < 0} {
                    dict lappend below $nb $na
                }
            }
        }
    }
    set track [dict create]
    set k 0
    while {[dict size $track] < [dict size $span]} {
        set ready {}
        dict for {net s} $span {
            if {[dict exists $track $net]} continue
            set ok 1
            foreach a [dict get $below $net] {
                if {![dict exists $track $a] || [dict get $track $a] > $k - 2} {
                    set ok 0
                    break
                }
            }
            if {$ok} {
                lappend ready [list $net {*}$s]
            }
        }
        set end -1e9
        foreach item [lsort -real -index 1 $ready] {
            lassign $item net x1 x2
            if {$x1 >= $end + 0.21} {
                dict set track $net $k
                set end $x2
            }
        }
        incr k
        if {$k > 60} {
            error "channel constraints form a loop: $below"
        }
    }
    return [list $track $span]
}

# Metal4 lines: x for each net that joins several channels, or that a
# caller extends (extend: net -> {first last} channel). Lines closer than a
# pitch must not share a channel. Each goes where its tracks grow least.
proc placelines {present extend xlo xhi} {
    global channel
    set spans [dict create]
    dict for {net channels} $present {
        set cs [dict keys $channels]
        if {[llength $cs] > 1 || [dict exists $extend $net]} {
            set c1 [tcl::mathfunc::min {*}$cs]
            set c2 [tcl::mathfunc::max {*}$cs]
            if {[dict exists $extend $net]} {
                lassign [dict get $extend $net] e1 e2
                set c1 [expr {min($c1, $e1)}]
                set c2 [expr {max($c2, $e2)}]
            }
            dict set spans $net [list $c1 $c2]
        }
    }
    set order [lsort -decreasing -integer -index 1 [lmap {net s} $spans {
        list $net [expr {[lindex $s 1] - [lindex $s 0]}]
    }]]
    set lines [dict create]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] c1 c2
        set all {}
        dict for {c list} [dict get $present $net] {lappend all {*}$list}
        set centre [expr {([tcl::mathfunc::min {*}$all] + [tcl::mathfunc::max {*}$all]) / 2.0}]
        set best {}
        for {set x $xlo} {$x <= $xhi + 1e-9} {set x [snap [expr {$x + 0.05}]]} {
            set ok 1
            dict for {other placed} $lines {
                lassign $placed xo o1 o2
                if {$o1 <= $c2 && $c1 <= $o2 && abs($x - $xo) < $channel(pitch) - 1e-9} {
                    set ok 0
                    break
                }
            }
            if {!$ok} continue
            set cost [expr {abs($x - $centre) * 0.001}]
            dict for {c list} [dict get $present $net] {
                set lo [tcl::mathfunc::min {*}$list]
                set hi [tcl::mathfunc::max {*}$list]
                set cost [expr {$cost + max(0, $x - $hi) + max(0, $lo - $x)}]
            }
            if {$best eq "" || $cost < [lindex $best 1]} {
                set best [list $x $cost]
            }
        }
        if {$best eq ""} {
            error "no room for the metal4 line of $net"
        }
        dict set lines $net [list [lindex $best 0] $c1 $c2]
    }
    return $lines
}

# Rows bottom to top, routed: row y, each channel's tracks {net y x1 x2},
# pins and lines. Channel c lies under row c, channel n over the top row.
proc route {rows extend xlo xhi} {
    global channel
    set n [llength $rows]
    # pins of each channel
    for {set c 0} {$c <= $n} {incr c} {
        set lower($c) {}
        set upper($c) {}
    }
    set present [dict create]
    for {set r 0} {$r < $n} {incr r} {
        foreach pin [dict get [lindex $rows $r] pins] {
            lassign $pin net x dy facing
            set c [expr {$facing eq "up" ? $r + 1 : $r}]
            if {$facing eq "up"} {
                lappend lower($c) [list $net $x $r $dy]
            } else {
                lappend upper($c) [list $net $x $r $dy]
            }
            dict update present $net channels {
                dict lappend channels $c $x
            }
        }
    }
    set lines [placelines $present $extend $xlo $xhi]
    # tracks, then the rows' heights from the bottom channel up
    set tracks {}
    set rowy {}
    set y 0.0
    for {set c 0} {$c <= $n} {incr c} {
        set vias {}
        dict for {net line} $lines {
            if {[dict exists $present $net $c]} {
                lappend vias [list $net [lindex $line 0]]
            }
        }
        lassign [assign $lower($c) $upper($c) $vias] track span
        set count [expr {[dict size $track] ? [tcl::mathfunc::max {*}[dict values $track]] + 1 : 0}]
        if {$c == 0} {
            set base 0.0
        } else {
            set prev [lindex $rows [expr {$c - 1}]]
            set base $y
            foreach pin $lower($c) {
                set base [expr {max($base, $y + [lindex $pin 3])}]
            }
            set base [snap [expr {$base + $channel(margin)}]]
        }
        set top [expr {$base + max($count - 1, 0) * $channel(pitch)}]
        set list {}
        dict for {net k} $track {
            lappend list [list $net [snap [expr {$base + $k * $channel(pitch)}]] {*}[dict get $span $net]]
        }
        lappend tracks $list
        if {$c == $n} break
        # the row over this channel
        set row [lindex $rows $c]
        set ynext [expr {$top + $channel(margin)}]
        foreach pin $upper($c) {
            set ynext [expr {max($ynext, $top + $channel(margin) - [lindex $pin 3])}]
        }
        if {$c > 0} {
            set ynext [expr {max($ynext, $y + [dict get $prev above] + [dict get $row below] + 0.4)}]
            if {[dict get $prev type] ne [dict get $row type]} {
                set ynext [expr {max($ynext, $y + ([dict get $prev wmax] + [dict get $row wmax]) / 2.0 + 1.0)}]
            }
        }
        set y [snap $ynext]
        lappend rowy $y
    }
    return [dict create rowy $rowy tracks $tracks lines $lines \
        lower [array get lower] upper [array get upper]]
}
