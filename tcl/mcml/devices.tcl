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
    set width [expr {$nf * $l + ($nf - 1) * $strip_gap + 2 * $end_strip}]

    box values ${x}um [snap [expr {$y - $ext}]]um ${x}um [snap [expr {$y - $ext}]]um
    magic::gencell sg13g2::sg13_lv_nmos mos[incr serial] \
        w $w l $l nf $nf topc 0 botc 0 doports 0 viasrc 0 viadrn 0 viagate 0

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

proc mcml::nmos_width {nf l} {
    return [expr {$nf * $l + ($nf - 1) * 0.38 + 0.68}]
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

# One rppd segment drawn with 'bar 0' and no vias, its box's lower left
# corner at (x, y). Returns the centres of both heads' contacts.
# The heads get Metal1 pads 0.30 tall, since the generator's 0.16 um
# strip fails M1.d.
proc mcml::rppd {x y w l} {
    variable serial
    check_rppd $w $l
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::rppd res[incr serial] \
        w $w l $l bar 0 guard 0 vias 0 doports 0
    set head 0.43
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
