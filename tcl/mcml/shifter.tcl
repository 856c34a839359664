# The library's level shifter: schematic and layout

namespace eval mcml {
    variable library_values {}
}

# The library's values from sizes/library.tcl, read once.
proc mcml::library {} {
    variable library_values
    variable root
    if {$library_values eq ""} {
        set library_values [sizes::library [file join $root sizes library.tcl]]
    }
    return $library_values
}

# The shifter moves a lower-level input down by one V_GS of a wide,
# long follower at low current density, and presents only its gate to the
# input pin. Its sink runs under VN. The stack study (doc/stack.rst) sized
# it so that its shift stays inside the window in which the tail and the
# lower pair keep 50 mV at every corner from -40 to 125 C.
proc mcml::shifter_devices {prefix input output} {
    set part [dict get [library] shifter]
    return [list \
        [mos M${prefix}F sg13_lv_nmos VDD $input $output VSS [dict get $part follower]] \
        [mos M${prefix}K sg13_lv_nmos $output VN VSS VSS [dict get $part sink]]]
}

# Draw a shifter whose input is tied to VDD, as the always-on series device
# of a one-level cell needs: the sink at x in the tail row, the follower at
# x in the row at row_y, and the output bus between them from x to out_x,
# where the caller's gate contact sits. The follower's drains and gate go
# to VDD on Metal2 up its left edge. Returns the sink's geometry (its gates
# join the caller's VN bar) and the follower's.
proc mcml::shifter {x row_y bus_lo out_x out_top} {
    set part [dict get [library] shifter]
    set bus_hi [expr {$bus_lo + 0.30}]

    set sink [tail $x [dict get $part sink]]
    set size [dict get $part follower]
    set follower [nmos $x $row_y [dict get $size nf] [dict get $size w] [dict get $size l]]

    # output: follower sources and sink drains on the bus, up to the gate contact
    rect m1 [expr {[strip_x $follower 0] - 0.13}] $bus_lo [expr {$out_x + 0.155}] $bus_hi
    rect m1 [strip_x $follower end] $bus_lo $out_x $out_top
    stripes $follower 0 $bus_lo
    stripes $sink 1 $bus_hi

    # drains joined on Metal2 across the device, gate and first drain on a
    # VDD bar above it, clear of the pair's bus to the right
    set middle [expr {([dict get $follower y0] + [dict get $follower y1]) / 2.0}]
    set drains [strips_of $follower 1]
    foreach j $drains {
        via1 [strip_x $follower $j] $middle
    }
    if {[llength $drains] > 1} {
        rect m2 [expr {[strip_x $follower [lindex $drains 0]] - 0.155}] [expr {$middle - 0.155}] \
            [expr {[strip_x $follower [lindex $drains end]] + 0.155}] [expr {$middle + 0.155}]
    }
    set first [strip_x $follower [lindex $drains 0]]
    set vdd_bar [gate_bar $follower [range 0 [dict get $follower nf]] n 0 [expr {$x + 0.02}] ""]
    set vdd_right [expr {$first + 0.13}]
    rect m1 [expr {$x + 0.02}] [expr {$vdd_bar - 0.15}] $vdd_right [expr {$vdd_bar + 0.15}]
    polycontact [expr {($x + 0.02 + $vdd_right) / 2.0}] $vdd_bar
    stripe $follower [lindex $drains 0] [expr {$vdd_bar + 0.15}]
    set vdd_x [expr {$x + 0.22}]
    via1 $vdd_x $vdd_bar
    rect m2 [expr {$vdd_x - 0.15}] $vdd_bar [expr {$vdd_x + 0.15}] [frame ntap_bottom]
    via1 $vdd_x [frame ntap_bottom]

    return [dict create sink $sink follower $follower]
}
