# Placement rules of the block, on an OpenROAD database

# The instances of each row, as {x instance} sorted by x. An instance on no
# row's y is an error.
proc row_members {block} {
    set members [dict create]
    foreach row [$block getRows] {
        dict set members [lindex [$row getOrigin] 1] {}
    }
    foreach inst [$block getInsts] {
        lassign [$inst getLocation] x y
        if {![dict exists $members $y]} {
            error "placement: [$inst getName] lies on no row (y = $y)"
        }
        dict lappend members $y [list $x $inst]
    }
    dict for {y list} $members {
        dict set members $y [lsort -integer -index 0 $list]
    }
    return $members
}

# No filler is drawn yet. A gap of one or two sites between cells breaks
# Act.b or NW.b between the two frames, and a wider gap ends the ring strip
# on a rail line that two rows share, where a cell edge of the other row one
# or two sites away breaks the same rules. Every gap is therefore closed by
# sliding the rest of the row left.
proc close_gaps {block site_width} {
    set moved 0
    dict for {y members} [row_members $block] {
        set previous_end ""
        foreach member $members {
            lassign $member x inst
            if {$previous_end ne "" && $x > $previous_end} {
                set x $previous_end
            }
            if {$x != [lindex [$inst getLocation] 0]} {
                $inst setLocation $x $y
                incr moved
            }
            set previous_end [expr {$x + [[$inst getMaster] getWidth]}]
        }
    }
    return $moved
}

# Cells whose left edge meets no left edge of the cells that they overlap
# in the row below. Where there are none, every row lines up cell for
# cell and the ring lines that rows share are never tried off the column.
proc offset_cells {block} {
    set members [row_members $block]
    set rows [lsort -integer [dict keys $members]]
    set count 0
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        foreach member [dict get $members $upper] {
            lassign $member x inst
            set x1 [expr {$x + [[$inst getMaster] getWidth]}]
            set overlapped 0
            set aligned 0
            foreach other [dict get $members $lower] {
                lassign $other other_x other_inst
                set other_x1 [expr {$other_x + [[$other_inst getMaster] getWidth]}]
                if {$other_x < $x1 && $x < $other_x1} {
                    set overlapped 1
                    if {$other_x == $x} {
                        set aligned 1
                    }
                }
            }
            if {$overlapped && !$aligned} {
                incr count
            }
        }
    }
    return $count
}
