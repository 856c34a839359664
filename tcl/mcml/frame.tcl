# The cell frame: rails, rings, NWell, VN track and abutment box

namespace eval mcml {}

# A closed tap ring whose contact centre lines are the given box.
proc mcml::ring {kind x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    switch -- $kind {
        ptap {sg13g2::subconn_guard_draw}
        ntap {sg13g2::guard_ring_draw nsc nsd}
        default {error "ring: unknown kind $kind"}
    }
}

# The ring lines on y = 0 and y = height are shared with the next row, where
# a cell may start at any site. Magic centres its contact array in each
# cell, so those lines get one contact per site, at the site's centre, and
# cells in neighbouring rows lay the same contacts, flipped or not.
proc mcml::shared_line_contacts {contact diffusion y sites} {
    set site [frame site_width]
    set half [expr {[frame ring_metal] / 2.0}]
    set inset [expr {0.30 - $half}]
    rect m1 $inset [expr {$y - $half}] [expr {$sites * $site - $inset}] [expr {$y + $half}]
    erase $contact
    paint m1
    paint $diffusion
    foreach index [range 0 $sites] {
        centred $contact [expr {($index + 0.5) * $site}] $y 0.16 0.16
    }
}

# Draw the frame of a cell 'sites' wide. The rail and ring pieces on the
# edges are centred on them, so that neighbours merge with no gap.
proc mcml::draw_frame {sites} {
    set width [expr {$sites * [frame site_width]}]
    set height [frame height]
    set half_rail [expr {[frame rail_width] / 2.0}]
    set overhang [frame nwell_overhang]

    # rails
    rect m1 0 -$half_rail $width $half_rail
    rect m1 0 [expr {$height - $half_rail}] $width [expr {$height + $half_rail}]

    # tap rings, tied to their rails
    ring ptap 0 0 $width [frame ptap_top]
    rect nwell -$overhang [frame nwell_bottom] [expr {$width + $overhang}] [expr {$height + $overhang}]
    ring ntap 0 [frame ntap_bottom] $width $height
    shared_line_contacts psc psd 0 $sites
    shared_line_contacts nsc nsd $height $sites

    # VN track, full width so that it joins by abutment
    set vn_half [expr {[frame vn_width] / 2.0}]
    rect m2 0 [expr {[frame vn_y] - $vn_half}] $width [expr {[frame vn_y] + $vn_half}]

    # abutment box
    box values 0um 0um ${width}um ${height}um
    set saved [units]
    units internal
    property FIXED_BBOX [box values]
    units {*}$saved
    return $width
}

proc mcml::frame_pins {width ports} {
    set half_rail [expr {[frame rail_width] / 2.0}]
    set height [frame height]
    set vn_half [expr {[frame vn_width] / 2.0}]
    pin VDD m1 0 [expr {$height - $half_rail}] $width [expr {$height + $half_rail}] \
        [expr {[lsearch $ports VDD] + 1}] power inout
    pin VSS m1 0 -$half_rail $width $half_rail [expr {[lsearch $ports VSS] + 1}] ground inout
    pin VN m2 0 [expr {[frame vn_y] - $vn_half}] $width [expr {[frame vn_y] + $vn_half}] \
        [expr {[lsearch $ports VN] + 1}] signal input
}
