# mcml_buf_1: Y = A, one level over an always-on series device

namespace eval mcml_buf_1 {
    variable needs {pair series tail}

    # the load chains' pitch, and the least distance of a chain's outer
    # segment centre from the cell's side edge
    variable load_pitch 0.72
    variable load_edge 1.44

    # What the sizing loop (mcml::size) moves and measures: the pair whose
    # width it sets, the devices at the library's lower density (in the
    # replica's fingers, as the tail), the widest pair finger that the pair
    # row takes, and the benches that give its figures.
    variable sizing {
        pair pair
        lower {series}
        fingers {pair 2.0}
        benches {noise_margin gain cmrr}
        operating benches/sizing/mcml_buf_1_operating.sp
        delay benches/sizing/mcml_buf_1_delay.sp
    }
}

proc mcml_buf_1::ports {} {
    return {A A_N Y Y_N VDD VSS VN}
}

# input pairs, and output pairs with the function of the true wire
proc mcml_buf_1::logic {} {
    return {
        pairs {{A A_N}}
        outputs {{Y Y_N A}}
    }
}

proc mcml_buf_1::sizes {} {
    variable needs
    set sizes [mcml::sizes::read [file join $::mcml::root sizes mcml_buf_1.tcl] $needs]
    mcml::sizes::check_tail $sizes [mcml::library]
    mcml::sizes::check_lower $sizes series [mcml::library]
    return $sizes
}

# The schematic: the pair steers the tail current through the series
# device, whose gate sits at the library's shifted level from the tied copy
# of the shifter, so that the tail sees the same stack as in a two-level cell.
# sizes: the sizes to draw, or "" for those of sizes/mcml_buf_1.tcl
proc mcml_buf_1::devices {{sizes ""}} {
    if {$sizes eq ""} {
        set sizes [sizes]
    }
    set device [dict get $sizes devices]
    set load [dict get $sizes load]
    set list [list \
        [mcml::mos MA   sg13_lv_nmos Y_N A   CS  VSS [dict get $device pair]] \
        [mcml::mos MAN  sg13_lv_nmos Y   A_N CS  VSS [dict get $device pair]] \
        [mcml::mos MS   sg13_lv_nmos CS  SH  NT  VSS [dict get $device series]] \
        [mcml::mos MT   sg13_lv_nmos NT  VN  VSS VSS [dict get $device tail]] \
    ]
    lappend list {*}[mcml::shifter_devices S VDD SH tied]
    lappend list {*}[mcml::load_chain LN Y_N VDD VDD $load]
    lappend list {*}[mcml::load_chain LP Y VDD VDD $load]
    return $list
}

# The x of every source and drain strip of the pair, placed at x, as the
# generator draws them.
proc mcml_buf_1::pair_strips {x size} {
    set pitch [expr {[dict get $size l] + 0.38}]
    set strips {}
    for {set j 0} {$j <= 2 * [dict get $size nf]} {incr j} {
        lappend strips [mcml::snap [expr {$x + 0.15 + $j * $pitch}]]
    }
    return $strips
}

# Where the Y load chain starts: on the first pair strip from strip 4 on
# that leaves room for the Y_N chain, which runs left from one load pitch
# before it, or right of the pair when none does, where the output joins
# are drawn out to meet the chains.
proc mcml_buf_1::load_start {strips segments} {
    variable load_pitch
    variable load_edge
    for {set k 4} {$k < [llength $strips]} {incr k} {
        if {[lindex $strips $k] - $segments * $load_pitch >= $load_edge - 1e-6} {
            return [lindex $strips $k]
        }
    }
    return [mcml::snap [expr {$load_edge + $segments * $load_pitch}]]
}

proc mcml_buf_1::layout {} {
    variable load_pitch
    variable load_edge
    set sizes [sizes]
    set device [dict get $sizes devices]
    set load [dict get $sizes load]
    set shifter_size [dict get [mcml::library] tied]

    # the width: the widest of the tail row, the pair row and the Y chain
    set pair_x 3.05
    set pair_size [dict get $device pair]
    set strips [pair_strips $pair_x $pair_size]
    set y_x [load_start $strips [dict get $load segments]]
    set y_last [expr {$y_x + ([dict get $load segments] - 1) * $load_pitch}]
    set follower_size [dict get $shifter_size follower]
    set follower_width [mcml::mos_width [dict get $follower_size nf] [dict get $follower_size l]]
    set sh_x [mcml::snap [expr {0.50 + $follower_width + 0.30}]]
    set series_x [mcml::snap [expr {$sh_x + 0.155 + 0.18 - 0.02}]]
    set series_size [dict get $device series]
    set tail_size [dict get $device tail]
    set needed [expr {max($pair_x + [mcml::mos_width [expr {2 * [dict get $pair_size nf]}] [dict get $pair_size l]] + 0.50,
        $series_x + [mcml::mos_width [dict get $series_size nf] [dict get $series_size l]] + 0.50,
        $series_x + 0.02 + [mcml::mos_width [dict get $tail_size nf] [dict get $tail_size l]] + 0.50,
        $y_last + $load_edge)}]
    set sites [mcml::sites $needed]

    set width [mcml::draw_frame $sites]
    set height [mcml::frame height]
    set track [mcml::frame track_pitch]
    set ntap [mcml::frame ntap_bottom]

    # rows: the tail row on the VN bar, then the follower and series device
    set tail_w [dict get $device tail w]
    set tail_y1 [expr {[mcml::frame vn_y] + 0.15 + [mcml::rule gat_ext] + $tail_w}]
    set row2 [mcml::snap [expr {$tail_y1 + 0.18 + 0.18 + 0.30 + 0.18}]]
    set bus_lo [mcml::snap [expr {$tail_y1 - 0.07 + 0.19}]]
    set bus_hi [expr {$bus_lo + 0.30}]
    set sh_y [expr {$row2 - [mcml::rule gat_ext] - 0.15}]

    # shifter on the left: sink in the tail row, follower in row 2, its
    # output bus ending at the series device's gate contact
    set shifter [mcml::shifter 0.50 $row2 $bus_lo $sh_x [expr {$sh_y + 0.155}]]
    set sink [dict get $shifter sink]

    # series device right of the contact, the tail under it
    set series [mcml::series $series_x $row2 [dict get $device series] $sh_x]
    if {abs([dict get $series bar] - $sh_y) > 1e-6} {
        error "mcml_buf_1: the series gate bar lies at [dict get $series bar], not at $sh_y"
    }
    set tail [mcml::tail [mcml::snap [expr {$series_x + 0.02}]] [dict get $device tail]]
    if {[dict get $tail x1] > $width - 0.50} {
        error "mcml_buf_1: the tail does not fit in $sites sites"
    }
    mcml::vn_gates [list $sink $tail] [mcml::snap [expr {[dict get $tail x0] - 0.32}]]

    # NT: tail drains to series sources; the tail's last strip is a drain
    # when its finger count is odd
    set tail_drain [expr {[dict get $tail nf] % 2 ? "end" : "end-1"}]
    set nt_right [expr {max([mcml::strip_x $tail $tail_drain], [mcml::strip_x $series end]) + 0.13}]
    mcml::rect m1 [expr {[mcml::strip_x $series 0] - 0.13}] $bus_lo $nt_right $bus_hi
    mcml::stripes $tail 1 $bus_hi
    mcml::stripes $series 0 $bus_lo

    # pair row: the A bar centred on a Metal1 track, outputs joined above
    set a_y [expr {ceil(([dict get $series y1] + 0.18 + 0.18 + 0.15) / $track) * $track}]
    set row3 [mcml::snap [expr {$a_y + 0.51}]]
    set pair_w [dict get $device pair w]
    set b_bar_top [expr {$row3 + $pair_w + 0.18 + [mcml::b_gap [lsearch -all [mcml::pair_pattern [dict get $device pair nf]] b]] + 0.30}]
    set a_n_y [expr {ceil(($b_bar_top - 0.15) / $track) * $track}]
    set y_n_y [expr {$a_n_y + $track}]
    set y_y [expr {$a_n_y + 3 * $track}]
    set pair [mcml::pair $pair_x $row3 [dict get $device pair] $y_n_y $y_y]
    if {[dict get $pair x1] > $width - 0.50} {
        error "mcml_buf_1: the pair does not fit in $sites sites"
    }
    if {abs([dict get $pair a_bar] - $a_y) > 1e-6} {
        error "mcml_buf_1: the A bar lies at [dict get $pair a_bar], off the track at $a_y"
    }

    # CS: series drains to pair sources, under the A bar
    set cs_hi [expr {$a_y - 0.155 - 0.18}]
    set cs_lo [expr {$cs_hi - 0.26}]
    mcml::rect m1 [expr {min([mcml::strip_x $pair 0], [mcml::strip_x $series 1]) - 0.13}] $cs_lo \
        [expr {max([mcml::strip_x $pair end], [mcml::strip_x $series end-1]) + 0.13}] $cs_hi
    mcml::stripes $series 1 $cs_hi
    mcml::stripes $pair 0 $cs_lo

    # A pin: a contact on the A bar between two source stripes
    mcml::polycontact [mcml::strip_x $pair 3] $a_y
    set a_pin [list [expr {[mcml::strip_x $pair 2] + 0.13 + 0.18}] [expr {$a_y - 0.155}] \
        [expr {[mcml::strip_x $pair 4] - 0.13 - 0.18}] [expr {$a_y + 0.155}]]
    mcml::rect m1 {*}$a_pin

    # A_N pin: a contact on the A_N bar, its pad grown up to the next track
    set a_n_x [mcml::strip_x $pair 4]
    set b_bar [dict get $pair b_bar]
    mcml::polycontact $a_n_x $b_bar
    set a_n_pin [list [expr {$a_n_x - 0.155}] [expr {$b_bar - 0.155}] \
        [expr {$a_n_x + 0.155}] [expr {$a_n_y + 0.16}]]
    mcml::rect m1 {*}$a_n_pin

    # Y_N pin: a pad under the Metal2 join, between drains 1 and 3
    mcml::via1 [mcml::strip_x $pair 2] $y_n_y
    set y_n_pin [list [expr {[mcml::strip_x $pair 1] + 0.155 + 0.18}] [expr {$y_n_y - 0.155}] \
        [expr {[mcml::strip_x $pair 3] - 0.13 - 0.18}] [expr {$y_n_y + 0.155}]]
    mcml::rect m1 {*}$y_n_pin

    # Y pin: the Metal1 join, grown left over the Metal2 track next to Y_N's
    set y_track [expr {[mcml::pin_track [lindex $y_n_pin 0] [lindex $y_n_pin 2]] + [mcml::frame site_width]}]
    set b_drains [dict get $pair b_drains]
    set y_pin [list [expr {min([mcml::strip_x $pair [lindex $b_drains 0]] - 0.13, $y_track - 0.105)}] \
        [expr {$y_y - 0.155}] \
        [expr {[mcml::strip_x $pair [lindex $b_drains end]] + 0.13}] [expr {$y_y + 0.155}]]
    mcml::rect m1 {*}$y_pin

    # loads: the Y chain right from a pair strip, the Y_N chain left of it
    set pitch $load_pitch
    set rppd_y [mcml::snap [expr {$ntap + 0.15 + 0.45}]]
    if {$rppd_y + [mcml::rppd_height [dict get $load l]] > $height - 0.15 - 0.45 + 1e-6} {
        error "mcml_buf_1: the loads do not fit under the VDD ring"
    }
    if {$y_x < [lindex [dict get $pair strips] end]
            && ![llength [lmap x [dict get $pair strips] {expr {abs($x - $y_x) < 0.006 ? $x : [continue]}}]]} {
        error "mcml_buf_1: the Y chain starts at $y_x, on no strip of the pair"
    }
    set y_n_x [expr {$y_x - $pitch}]
    set joins {}
    if {$y_n_x + 0.155 > [lindex [dict get $pair a_join_rect] 2]} {
        lassign [dict get $pair a_join_rect] - y0 x1 y1
        lappend joins [list $x1 $y0 [expr {$y_n_x + 0.155}] $y1]
        mcml::rect m2 {*}[lindex $joins end]
    }
    if {$y_x + 0.155 > [lindex $y_pin 2]} {
        set y_pin [lreplace $y_pin 2 2 [expr {$y_x + 0.155}]]
        mcml::rect m1 {*}$y_pin
    }
    mcml::via1 $y_x $y_y
    set lines {}
    foreach {start step line_y} [list $y_x $pitch $y_y [expr {$y_x - $pitch}] -$pitch $y_n_y] {
        set first [mcml::rppd_load $start $step $rppd_y $load $ntap $height]
        set line [list [expr {[dict get $first x] - 0.155}] [expr {$line_y - 0.155}] \
            [expr {[dict get $first x] + 0.155}] [dict get $first bottom]]
        mcml::rect m2 {*}$line
        mcml::via1 [dict get $first x] [dict get $first bottom]
        lappend lines $line
    }

    # pins, with the Metal2 of their own net that lies over them
    set ports [ports]
    set shapes [list \
        A   [list m1 $a_pin] \
        A_N [list m1 $a_n_pin] \
        Y   [list m1 $y_pin m2 [lindex $lines 0]] \
        Y_N [concat [list m1 $y_n_pin m2 [dict get $pair a_join_rect]] [join [lmap join $joins {list m2 $join}]]] \
    ]
    foreach {name pieces} $shapes {
        foreach {layer shape} $pieces {
            mcml::pin $name $layer {*}$shape [expr {[lsearch $ports $name] + 1}] signal \
                [expr {[string match Y* $name] ? "output" : "input"}]
        }
    }
    mcml::frame_pins $width $ports
}
