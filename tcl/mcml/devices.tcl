# Device procedures over the kit's sg13g2:: generators

namespace eval mcml {
    variable serial 0
}

# Place an sg13_lv_nmos with the lower left corner of its Activ at (x, y),
# with no gate contacts, vias or labels, and return its geometry: the
# centre of every source/drain strip and of every finger. The cell wires
# gates with its own poly, so the generator's small contact pads
# (which fail M1.d) are never drawn.
proc mcml::nmos {x y nf w l} {
    variable serial
    check_mos nmos $w $l
    if {![string is integer -strict $nf] || $nf < 1} {
        error "nmos: fingers must be a whole number of at least 1, not '$nf'"
    }
    set ext [rule gat_ext]
    set strip_gap 0.38
    set end_strip 0.34
    set pitch [expr {$l + $strip_gap}]
    set width [mos_width $nf $l]

    box values ${x}um [snap [expr {$y - $ext}]]um ${x}um [snap [expr {$y - $ext}]]um
    set name mos[incr serial]
    magic::gencell sg13g2::sg13_lv_nmos $name \
        w $w l $l nf $nf topc 0 botc 0 doports 0 viasrc 0 viadrn 0 viagate 0

    # the strip and finger positions below follow the generator's layout
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    select clear
    if {abs(($bx1 - $bx0) - $width) > 0.006 || abs(($by1 - $by0) - ($w + 2 * $ext)) > 0.006} {
        error "nmos: the generator drew [expr {$bx1 - $bx0}] by [expr {$by1 - $by0}] um, not $width by [expr {$w + 2 * $ext}] um"
    }

    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [snap [expr {$x + 0.15 + $j * $pitch}]]
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [snap [expr {$x + $end_strip + $k * $pitch + $l / 2.0}]]
    }
    return [dict create x0 $x y0 $y x1 [snap [expr {$x + $width}]] \
        y1 [snap [expr {$y + $w}]] w $w l $l nf $nf strips $strips fingers $fingers]
}

# Width of the Activ of an nf-finger device of length l, as the generator
# draws it: 0.34 um end strips and 0.38 um between fingers.
proc mcml::mos_width {nf l} {
    return [expr {$nf * $l + ($nf - 1) * 0.38 + 2 * 0.34}]
}

# Extend the Metal1 of strip j from the device to height y.
proc mcml::stripe {device j y} {
    set cx [lindex [dict get $device strips] $j]
    set bottom [expr {[dict get $device y0] + 0.07}]
    set top [expr {[dict get $device y1] - 0.07}]
    if {$y > $top} {
        rect m1 [expr {$cx - 0.13}] $bottom [expr {$cx + 0.13}] $y
    } elseif {$y < $bottom} {
        rect m1 [expr {$cx - 0.13}] $y [expr {$cx + 0.13}] $top
    }
}

# Join fingers to a poly bar below (side s) or above (side n) the device,
# 'gap' beyond the gate ends. The bar is 0.30 tall and spans the listed
# fingers from 'left' to 'right' (defaults: the outer fingers' edges).
# Returns the centre line of the bar.
proc mcml::gate_bar {device fingers side gap {left ""} {right ""}} {
    set ext [rule gat_ext]
    set l [dict get $device l]
    set half [expr {$l / 2.0}]
    set xs {}
    foreach k $fingers {
        lappend xs [lindex [dict get $device fingers] $k]
    }
    if {$side eq "s"} {
        set end [expr {[dict get $device y0] - $ext}]
        set near [expr {$end - $gap}]
        set far [expr {$near - 0.30}]
    } else {
        set end [expr {[dict get $device y1] + $ext}]
        set near [expr {$end + $gap}]
        set far [expr {$near + 0.30}]
    }
    if {$gap > 0} {
        foreach cx $xs {
            rect poly [expr {$cx - $half}] [expr {min($end, $near)}] \
                [expr {$cx + $half}] [expr {max($end, $near)}]
        }
    }
    if {$left eq ""} {
        set left [expr {[tcl::mathfunc::min {*}$xs] - $half}]
    }
    if {$right eq ""} {
        set right [expr {[tcl::mathfunc::max {*}$xs] + $half}]
    }
    rect poly $left [expr {min($near, $far)}] $right [expr {max($near, $far)}]
    return [expr {($near + $far) / 2.0}]
}

# Finger roles of a matched pair of nf fingers per side, interdigitated in
# pairs of fingers that share one drain strip, as A B B A A B B A ...
proc mcml::pair_pattern {nf} {
    if {$nf % 2} {
        error "pair: fingers per side must be even, not $nf"
    }
    set roles {}
    for {set unit 0} {$unit < $nf} {incr unit} {
        set role [expr {($unit % 4) in {0 3} ? "a" : "b"}]
        lappend roles $role $role
    }
    return $roles
}

# A bar on the far ends of the B fingers touches every finger between
# them, so it keeps a poly space from the finger ends unless the B fingers
# are side by side.
proc mcml::b_gap {fingers} {
    if {[lindex $fingers end] - [lindex $fingers 0] == [llength $fingers] - 1} {
        return 0
    }
    return [rule gat_space]
}

# One rppd segment drawn with 'bar 0' and no vias, its box's lower left
# corner at (x, y). Returns the centres of both heads' contacts.
# The heads get Metal1 pads 0.30 tall, since the generator's 0.16 um
# strip fails M1.d.
proc mcml::rppd {x y w l} {
    variable serial
    check_rppd $w $l
    box values ${x}um ${y}um ${x}um ${y}um
    set name res[incr serial]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0 vias 0 doports 0
    set head 0.43

    # the head positions below follow the generator's layout
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    select clear
    if {abs(($bx1 - $bx0) - $w) > 0.006 || abs(($by1 - $by0) - ($l + 2 * $head)) > 0.006} {
        error "rppd: the generator drew [expr {$bx1 - $bx0}] by [expr {$by1 - $by0}] um, not $w by [expr {$l + 2 * $head}] um"
    }
    set cx [snap [expr {$x + $w / 2.0}]]
    set bottom [snap [expr {$y + 0.15}]]
    set top [snap [expr {$y + $l + 2 * $head - 0.15}]]
    foreach cy [list $bottom $top] {
        centred m1 $cx $cy [expr {$w - 0.04}] 0.30
    }
    return [dict create x $cx bottom $bottom top $top x0 $x x1 [expr {$x + $w}] \
        y0 $y y1 [expr {$y + $l + 2 * $head}]]
}

proc mcml::rppd_height {l} {
    return [expr {$l + 0.86}]
}

# Strip indices of a device: sources are the even strips, drains the odd ones.
proc mcml::strips_of {device parity} {
    return [range $parity [expr {[dict get $device nf] + 1}] 2]
}

proc mcml::stripes {device parity y} {
    foreach j [strips_of $device $parity] {
        stripe $device $j $y
    }
}

proc mcml::strip_x {device j} {
    return [lindex [dict get $device strips] $j]
}

# The tail: L of 1 um or more, its Activ placed so that its gates meet the
# VN bar under it, its sources down to the VSS rail.
proc mcml::tail {x size} {
    dict with size {}
    if {$l < 1.0 - 1e-9} {
        error "tail: length $l um is under 1 um, the tail's least length"
    }
    set y [snap [expr {[frame vn_y] + 0.15 + [rule gat_ext]}]]
    set device [nmos $x $y $nf $w $l]
    stripes $device 0 0
    return $device
}

# One poly bar under the gates of the listed devices (all in the tail row),
# tied to the VN track by a single contact at x. The via takes no Metal2 pad
# of its own, because one would stick out of the track and out of the VN pin.
proc mcml::vn_gates {devices x} {
    set vn [frame vn_y]
    set left [expr {$x - 0.15}]
    set right [expr {$x + 0.15}]
    foreach device $devices {
        set half [expr {[dict get $device l] / 2.0}]
        set left [expr {min($left, [lindex [dict get $device fingers] 0] - $half)}]
        set right [expr {max($right, [lindex [dict get $device fingers] end] + $half)}]
    }
    foreach device $devices {
        set centre [gate_bar $device [range 0 [dict get $device nf]] s 0 $left $right]
        if {abs($centre - $vn) > 1e-6} {
            error "vn_gates: a device's gate bar lies at $centre, not on the VN track at $vn"
        }
    }
    polycontact $x $vn
    centred m1 $x $vn 0.31 0.31
    centred via1 $x $vn 0.20 0.20
}

# The always-on series device: its gates on a bar under it that reaches
# left to a contact at x.
proc mcml::series {x y size contact_x} {
    dict with size {}
    set device [nmos $x $y $nf $w $l]
    set bar [gate_bar $device [range 0 $nf] s 0 [expr {$contact_x - 0.15}] ""]
    polycontact $contact_x $bar
    dict set device bar $bar
    return $device
}

# A matched pair of nf fingers a side, interdigitated on one Activ. The A
# gates join on a bar below, the A_N gates on a bar above. The drains of
# the A side (output Y_N) are joined on Metal2 at a_join, those of the A_N
# side (output Y) on Metal1 at b_join, which must lie above a_join.
proc mcml::pair {x y size a_join b_join} {
    dict with size {}
    set roles [pair_pattern $nf]
    set device [nmos $x $y [expr {2 * $nf}] $w $l]
    set a_fingers [lsearch -all $roles a]
    set b_fingers [lsearch -all $roles b]
    dict set device a_bar [gate_bar $device $a_fingers s [rule gat_space]]
    dict set device b_bar [gate_bar $device $b_fingers n [b_gap $b_fingers]]

    set a_drains {}
    set b_drains {}
    foreach j [strips_of $device 1] {
        if {[lindex $roles [expr {$j - 1}]] eq "a"} {
            lappend a_drains $j
        } else {
            lappend b_drains $j
        }
    }
    if {$b_join < $a_join + 0.50} {
        error "pair: the Metal1 join at $b_join must lie 0.5 um above the Metal2 join at $a_join"
    }
    foreach j $a_drains {
        stripe $device $j [expr {$a_join + 0.155}]
        via1 [strip_x $device $j] $a_join
    }
    set a_join_rect [list [expr {[strip_x $device [lindex $a_drains 0]] - 0.155}] [expr {$a_join - 0.155}] \
        [expr {[strip_x $device [lindex $a_drains end]] + 0.155}] [expr {$a_join + 0.155}]]
    rect m2 {*}$a_join_rect
    foreach j $b_drains {
        stripe $device $j [expr {$b_join + 0.155}]
    }
    rect m1 [expr {[strip_x $device [lindex $b_drains 0]] - 0.13}] [expr {$b_join - 0.155}] \
        [expr {[strip_x $device [lindex $b_drains end]] + 0.13}] [expr {$b_join + 0.155}]
    dict set device a_drains $a_drains
    dict set device b_drains $b_drains
    dict set device a_join_rect $a_join_rect
    return $device
}

# One rppd load: segments in series, the first at x = start and the rest
# 'step' apart, joined head to head on Metal1. The far end of the chain
# goes to the ntap ring of the load region, whose centre lines are at
# 'bottom' and 'top'. Returns the first segment, whose bottom head is the
# output end.
proc mcml::rppd_load {start step y size bottom top} {
    dict with size {}
    set heads {}
    for {set i 0} {$i < $segments} {incr i} {
        set cx [expr {$start + $i * $step}]
        lappend heads [rppd [snap [expr {$cx - $w / 2.0}]] $y $w $l]
    }
    for {set i 0} {$i < $segments - 1} {incr i} {
        set here [lindex $heads $i]
        set next [lindex $heads [expr {$i + 1}]]
        set end [expr {$i % 2 ? "bottom" : "top"}]
        set x0 [expr {min([dict get $here x], [dict get $next x]) - ($w - 0.04) / 2.0}]
        set x1 [expr {max([dict get $here x], [dict get $next x]) + ($w - 0.04) / 2.0}]
        rect m1 $x0 [expr {[dict get $here $end] - 0.15}] $x1 [expr {[dict get $here $end] + 0.15}]
    }
    set last [lindex $heads end]
    if {$segments % 2} {
        rect m1 [expr {[dict get $last x] - 0.13}] [dict get $last top] [expr {[dict get $last x] + 0.13}] $top
    } else {
        rect m1 [expr {[dict get $last x] - 0.13}] $bottom [expr {[dict get $last x] + 0.13}] [dict get $last bottom]
    }
    return [lindex $heads 0]
}
