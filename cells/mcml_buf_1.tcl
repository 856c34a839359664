# mcml_buf_1: Y = A, one level over an always-on series device

namespace eval mcml_buf_1 {
    variable sites 19
    variable needs {pair series follower sink tail}
}

proc mcml_buf_1::ports {} {
    return {A A_N Y Y_N VDD VSS VN}
}

proc mcml_buf_1::sizes {} {
    variable needs
    return [mcml::sizes::read [file join $::mcml::root sizes mcml_buf_1.tcl] $needs]
}

# The schematic: the pair steers the tail current through the series
# device, whose gate sits one follower drop below VDD, so that the tail
# sees the same stack as in a two-level cell.
proc mcml_buf_1::devices {} {
    set sizes [sizes]
    set device [dict get $sizes devices]
    set load [dict get $sizes load]
    set list [list \
        [mcml::mos MA   sg13_lv_nmos Y_N A   CS  VSS [dict get $device pair]] \
        [mcml::mos MAN  sg13_lv_nmos Y   A_N CS  VSS [dict get $device pair]] \
        [mcml::mos MS   sg13_lv_nmos CS  SH  NT  VSS [dict get $device series]] \
        [mcml::mos MF   sg13_lv_nmos VDD VDD SH  VSS [dict get $device follower]] \
        [mcml::mos MB   sg13_lv_nmos SH  VN  VSS VSS [dict get $device sink]] \
        [mcml::mos MT   sg13_lv_nmos NT  VN  VSS VSS [dict get $device tail]] \
    ]
    lappend list {*}[mcml::load_chain LN Y_N VDD VDD $load]
    lappend list {*}[mcml::load_chain LP Y VDD VDD $load]
    return $list
}

proc mcml_buf_1::layout {} {
    variable sites
    set sizes [sizes]
    set device [dict get $sizes devices]
    set load [dict get $sizes load]
    set width [mcml::draw_frame $sites]
    set height [mcml::frame height]
    set vn [mcml::frame vn_y]

    # tail row: sink and tail share the VN poly bar
    set row1 [mcml::snap [expr {$vn + 0.15 + 0.18}]]
    dict with device sink {
        set sink [mcml::nmos 0.50 $row1 $nf $w $l]
    }
    set tail_x [mcml::snap [expr {[dict get $sink x1] + 0.62}]]
    dict with device tail {
        set tail [mcml::nmos $tail_x $row1 $nf $w $l]
    }
    if {[dict get $tail x1] > $width - 0.50} {
        error "mcml_buf_1: the tail does not fit in $sites sites"
    }
    set left [expr {[lindex [dict get $sink fingers] 0] - [dict get $sink l] / 2.0}]
    set right [expr {[lindex [dict get $tail fingers] end] + [dict get $tail l] / 2.0}]
    mcml::gate_bar $sink {0} s 0 $left $right
    mcml::gate_bar $tail [mcml::range 0 [dict get $tail nf]] s 0 $left $right
    set vn_x [mcml::snap [expr {[dict get $tail x0] - 0.35}]]
    mcml::polycontact $vn_x $vn
    mcml::via1 $vn_x $vn

    # tail and sink sources to the VSS rail
    mcml::stripe $sink 0 0
    for {set j 0} {$j <= [dict get $tail nf]} {incr j 2} {
        mcml::stripe $tail $j 0
    }

    # series row: follower on the left, series device on the right
    set row2 [mcml::snap [expr {[dict get $tail y1] + 0.18 + 0.18 + 0.30 + 0.18}]]
    dict with device follower {
        set follower [mcml::nmos 0.50 $row2 $nf $w $l]
    }
    set sh_x [mcml::snap [expr {[dict get $follower x1] + 0.30}]]
    set series_x [mcml::snap [expr {$sh_x + 0.155 + 0.18 - 0.02}]]
    dict with device series {
        set series [mcml::nmos $series_x $row2 $nf $w $l]
    }

    # SH: follower sources, sink drain and the series gate bar
    set bus_lo [mcml::snap [expr {[dict get $tail y1] - 0.07 + 0.19}]]
    set bus_hi [expr {$bus_lo + 0.30}]
    set sh_bar [mcml::gate_bar $series [mcml::range 0 [dict get $series nf]] s 0 \
        [expr {$sh_x - 0.15}] ""]
    mcml::polycontact $sh_x $sh_bar
    mcml::rect m1 [lindex [dict get $follower strips] end] $bus_lo $sh_x [expr {$sh_bar + 0.155}]
    mcml::rect m1 [expr {[lindex [dict get $follower strips] 0] - 0.13}] $bus_lo \
        [expr {$sh_x + 0.155}] $bus_hi
    for {set j 0} {$j <= [dict get $follower nf]} {incr j 2} {
        mcml::stripe $follower $j $bus_lo
    }
    mcml::stripe $sink 1 $bus_hi

    # NT: tail drains to series sources
    set nt_left [expr {[lindex [dict get $series strips] 0] - 0.13}]
    set nt_right [expr {max([lindex [dict get $tail strips] end-1], [lindex [dict get $series strips] end]) + 0.13}]
    mcml::rect m1 $nt_left $bus_lo $nt_right $bus_hi
    for {set j 1} {$j <= [dict get $tail nf]} {incr j 2} {
        mcml::stripe $tail $j $bus_hi
    }
    for {set j 0} {$j <= [dict get $series nf]} {incr j 2} {
        mcml::stripe $series $j $bus_lo
    }

    # follower gate and drains to a local VDD bus, then up to the load ring
    set vdd_bar [mcml::gate_bar $follower [mcml::range 0 [dict get $follower nf]] n 0]
    set vdd_lo [expr {$vdd_bar - 0.15}]
    set vdd_hi [expr {$vdd_bar + 0.15}]
    mcml::polycontact [lindex [dict get $follower strips] 2] $vdd_bar
    mcml::rect m1 0.52 $vdd_lo [expr {[lindex [dict get $follower strips] end-1] + 0.13}] $vdd_hi
    for {set j 1} {$j <= [dict get $follower nf]} {incr j 2} {
        mcml::stripe $follower $j $vdd_hi
    }
    set vdd_x 0.72
    mcml::via1 $vdd_x $vdd_bar
    set ntap [mcml::frame ntap_bottom]
    mcml::rect m2 [expr {$vdd_x - 0.15}] $vdd_bar [expr {$vdd_x + 0.15}] $ntap
    mcml::via1 $vdd_x $ntap

    # pair row: A below, A_N above, the A bar centred on a Metal1 track
    set track [mcml::frame track_pitch]
    set a_y [expr {ceil(([dict get $series y1] + 0.18 + 0.18 + 0.15) / $track) * $track}]
    set row3 [mcml::snap [expr {$a_y + 0.51}]]
    set pair_nf [expr {2 * [dict get $device pair nf]}]
    set pair_x 3.05
    set pair [mcml::nmos $pair_x $row3 $pair_nf [dict get $device pair w] [dict get $device pair l]]
    if {[dict get $pair x1] > $width - 0.50} {
        error "mcml_buf_1: the pair does not fit in $sites sites"
    }
    set roles [mcml::pair_pattern [dict get $device pair nf]]
    set a_fingers [lsearch -all $roles a]
    set b_fingers [lsearch -all $roles b]
    mcml::gate_bar $pair $a_fingers s 0.18
    set a_n_bar [mcml::gate_bar $pair $b_fingers n 0]

    # CS: series drains to pair sources, under the A bar
    set cs_hi [expr {$a_y - 0.155 - 0.18}]
    set cs_lo [expr {$cs_hi - 0.26}]
    mcml::rect m1 [expr {min([lindex [dict get $pair strips] 0], [lindex [dict get $series strips] 1]) - 0.13}] $cs_lo \
        [expr {max([lindex [dict get $pair strips] end], [lindex [dict get $series strips] end-1]) + 0.13}] $cs_hi
    for {set j 1} {$j <= [dict get $series nf]} {incr j 2} {
        mcml::stripe $series $j $cs_hi
    }
    for {set j 0} {$j <= $pair_nf} {incr j 2} {
        mcml::stripe $pair $j $cs_lo
    }

    # A pin: a contact on the A bar between two source stripes
    set strips [dict get $pair strips]
    set a_x [lindex $strips 3]
    mcml::polycontact $a_x $a_y
    set a_pin [list [expr {[lindex $strips 2] + 0.13 + 0.18}] [expr {$a_y - 0.155}] \
        [expr {[lindex $strips 4] - 0.13 - 0.18}] [expr {$a_y + 0.155}]]
    mcml::rect m1 {*}$a_pin

    # A_N pin: a contact on the A_N bar, its pad grown up to the next track
    set a_n_x [lindex $strips 4]
    set a_n_y [expr {ceil($a_n_bar / $track) * $track}]
    mcml::polycontact $a_n_x $a_n_bar
    set a_n_pin [list [expr {$a_n_x - 0.155}] [expr {$a_n_bar - 0.155}] \
        [expr {$a_n_x + 0.155}] [expr {$a_n_y + 0.16}]]
    mcml::rect m1 {*}$a_n_pin

    # outputs: Y_N drains (1, 7) joined on Metal2, Y drains (3, 5) on Metal1
    set y_n_y [expr {$a_n_y + $track}]
    set y_y [expr {$a_n_y + 3 * $track}]
    set y_n_strips {}
    set y_strips {}
    foreach j [mcml::range 1 $pair_nf 2] {
        set finger [expr {$j - 1}]
        if {[lindex $roles $finger] eq "a"} {
            lappend y_n_strips $j
        } else {
            lappend y_strips $j
        }
    }
    foreach j $y_n_strips {
        mcml::stripe $pair $j [expr {$y_n_y + 0.155}]
        mcml::via1 [lindex $strips $j] $y_n_y
    }
    set y_n_left [lindex $strips [lindex $y_n_strips 0]]
    set y_n_right [lindex $strips [lindex $y_n_strips end]]
    mcml::rect m2 [expr {$y_n_left - 0.155}] [expr {$y_n_y - 0.15}] \
        [expr {$y_n_right + 0.155}] [expr {$y_n_y + 0.15}]
    set y_n_pad_x [lindex $strips 2]
    mcml::via1 $y_n_pad_x $y_n_y
    set y_n_pin [list [expr {[lindex $strips 1] + 0.155 + 0.18}] [expr {$y_n_y - 0.155}] \
        [expr {[lindex $strips 3] - 0.13 - 0.18}] [expr {$y_n_y + 0.155}]]
    mcml::rect m1 {*}$y_n_pin
    foreach j $y_strips {
        mcml::stripe $pair $j [expr {$y_y + 0.155}]
    }
    set y_pin [list [expr {[lindex $strips [lindex $y_strips 0]] - 0.13}] [expr {$y_y - 0.155}] \
        [expr {[lindex $strips [lindex $y_strips end]] + 0.13}] [expr {$y_y + 0.155}]]
    mcml::rect m1 {*}$y_pin

    # loads: Y_N chain to the left of the centre, Y chain to the right
    set pitch 0.72
    set segments [dict get $load segments]
    set y_x [lindex $strips 4]
    set y_n_x [expr {$y_x - $pitch}]
    mcml::via1 $y_x $y_y
    set rppd_y [mcml::snap [expr {$ntap + 0.15 + 0.45}]]
    set top_limit [expr {$height - 0.15 - 0.45}]
    if {$rppd_y + [mcml::rppd_height [dict get $load l]] > $top_limit + 1e-6} {
        error "mcml_buf_1: the loads do not fit under the VDD ring"
    }
    foreach {start step line_y} [list $y_x $pitch $y_y $y_n_x -$pitch $y_n_y] {
        set heads {}
        for {set i 0} {$i < $segments} {incr i} {
            set cx [expr {$start + $i * $step}]
            set half [expr {[dict get $load w] / 2.0}]
            lappend heads [mcml::rppd [mcml::snap [expr {$cx - $half}]] $rppd_y \
                [dict get $load w] [dict get $load l]]
        }
        set first [lindex $heads 0]
        mcml::rect m2 [expr {[dict get $first x] - 0.15}] $line_y \
            [expr {[dict get $first x] + 0.15}] [dict get $first bottom]
        mcml::via1 [dict get $first x] [dict get $first bottom]
        for {set i 0} {$i < $segments - 1} {incr i} {
            set here [lindex $heads $i]
            set next [lindex $heads [expr {$i + 1}]]
            set end [expr {$i % 2 ? "bottom" : "top"}]
            set x0 [expr {min([dict get $here x], [dict get $next x]) - 0.23}]
            set x1 [expr {max([dict get $here x], [dict get $next x]) + 0.23}]
            mcml::rect m1 $x0 [expr {[dict get $here $end] - 0.15}] $x1 [expr {[dict get $here $end] + 0.15}]
        }
        set last [lindex $heads end]
        if {$segments % 2} {
            mcml::rect m1 [expr {[dict get $last x] - 0.13}] [dict get $last top] \
                [expr {[dict get $last x] + 0.13}] $height
        } else {
            mcml::rect m1 [expr {[dict get $last x] - 0.13}] $ntap \
                [expr {[dict get $last x] + 0.13}] [dict get $last bottom]
        }
    }

    # pins
    set ports [ports]
    foreach {name shape} [list A $a_pin A_N $a_n_pin Y $y_pin Y_N $y_n_pin] {
        mcml::pin $name m1 {*}$shape [expr {[lsearch $ports $name] + 1}] signal \
            [expr {[string match Y* $name] ? "output" : "input"}]
    }
    mcml::frame_pins $width $ports
}
