# Drawing primitives over Magic, in um on the 5 nm grid

namespace eval mcml {}

proc mcml::rect {layer x0 y0 x1 y1} {
    set x0 [snap $x0]
    set y0 [snap $y0]
    set x1 [snap $x1]
    set y1 [snap $y1]
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "rect: empty $layer box $x0 $y0 $x1 $y1"
    }
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# A box given by its centre and size.
proc mcml::centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Poly contact with its poly and Metal1 pads (M1.d needs 0.09 um2).
proc mcml::polycontact {x y} {
    centred poly $x $y 0.30 0.30
    centred pc $x $y 0.16 0.16
    centred m1 $x $y 0.31 0.31
}

# Via1 with pads on both metals, wide enough for V1.c1 on every side.
# The Metal2 pad alone is under M2.d (0.144 um2), so a via1 always lands
# on a Metal2 line or bar.
proc mcml::via1 {x y} {
    centred m1 $x $y 0.31 0.31
    centred m2 $x $y 0.31 0.31
    centred via1 $x $y 0.20 0.20
}

# A port label on a metal shape, numbered in the order of the cell's port list.
proc mcml::pin {name layer x0 y0 x1 y1 index use class} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    port make $index
    port use $use
    port class $class
}

# The first Metal2 track (x = j * 0.48) over which a via1 fits in a Metal1
# pin from x0 to x1, with V1.c (0.01) at its sides.
proc mcml::pin_track {x0 x1} {
    set site [frame site_width]
    set x [expr {ceil(($x0 + 0.105) / $site - 1e-9) * $site}]
    if {$x + 0.105 > $x1 + 1e-9} {
        error "pin_track: no Metal2 track fits a via1 between $x0 and $x1"
    }
    return [snap $x]
}
