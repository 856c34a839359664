# Kit rules and frame numbers of sg13g2_mcml (pure Tcl, no Magic needed)

namespace eval mcml {
    # kit rules in um, from the KLayout deck's sg13g2_tech_default.json
    variable rule [dict create \
        gat_ext        0.18 \
        gat_space      0.18 \
        rppd_width     0.50 \
        rppd_length    0.50 \
    ]

    # smallest contacted finger: one contact with its Activ enclosure on both sides
    variable mos_wmin 0.30
    variable mos_lmin 0.13

    # the frame: every number is explained in doc/frame.rst
    variable frame [dict create \
        site_width     0.48 \
        track_pitch    0.42 \
        height_tracks  44 \
        rail_width     0.44 \
        ring_diff      0.30 \
        ring_metal     0.16 \
        ptap_top       12.22 \
        ntap_bottom    13.00 \
        nwell_bottom   12.61 \
        nwell_overhang 0.39 \
        vn_y           0.56 \
        vn_width       0.30 \
    ]
}

proc mcml::rule {name} {
    variable rule
    return [dict get $rule $name]
}

proc mcml::frame {name} {
    variable frame
    if {$name eq "height"} {
        return [expr {[dict get $frame height_tracks] * [dict get $frame track_pitch]}]
    }
    return [dict get $frame $name]
}

# Snap a coordinate to the 5 nm manufacturing grid.
proc mcml::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Cell width in sites for a width in um, rounded up.
proc mcml::sites {width} {
    set site [frame site_width]
    return [expr {int(ceil($width / $site - 1e-9))}]
}

# Integers from 'from' below 'to', by 'step' (Tcl 8.6 has no lseq).
proc mcml::range {from to {step 1}} {
    set values {}
    for {set i $from} {$i < $to} {incr i $step} {
        lappend values $i
    }
    return $values
}
