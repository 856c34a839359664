# Place and route the block in rows of mcml_site
#
#   BLOCK_NETLIST=... BLOCK_LEFS="..." BLOCK_LIBS="..." BLOCK_OUT=build/block openroad -exit -no_init block/pnr.tcl

foreach name {BLOCK_NETLIST BLOCK_LEFS BLOCK_LIBS BLOCK_OUT PDK_ROOT} {
    if {![info exists ::env($name)]} {
        puts stderr "pnr: $name is not set"
        exit 1
    }
}
set out $::env(BLOCK_OUT)
file mkdir $out
source [file join [file dirname [info script]] placement.tcl]

# floorplan numbers, in um
set rows 3
set utilisation 0.80
set margin_x 4.80
set margin_y 2.52
set site_width 0.48
set row_height 18.48
set rail_width 0.44
set vn_offset 0.56
set vn_width 0.30
set strap_width 1.20
set strap_space 2.40
set pad_height 0.29
set pad_width 0.80
set threads 2
set route_iterations 16
set congestion_iterations 50

set_thread_count $threads

# design
read_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
foreach lef $::env(BLOCK_LEFS) {
    read_lef $lef
}
foreach lib $::env(BLOCK_LIBS) {
    read_liberty $lib
}
read_verilog $::env(BLOCK_NETLIST)
link_design mcml_block

set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set dbu [$tech getDbUnitsPerMicron]
proc dbu {um} {
    return [expr {round($um * $::dbu)}]
}
proc layer {name} {
    set found [$::tech findLayer $name]
    if {$found eq "NULL" || $found eq ""} {
        error "pnr: the technology has no layer $name"
    }
    return $found
}

# rows: R0 and MX alternating, so that neighbours share a rail
set site ""
foreach lib [[ord::get_db] getLibs] {
    set found [$lib findSite mcml_site]
    if {$found ne "NULL" && $found ne ""} {
        set site $found
    }
}
if {$site eq ""} {
    puts stderr "pnr: no site mcml_site in the LEF"
    exit 1
}
set cell_sites 0
foreach inst [$block getInsts] {
    incr cell_sites [expr {round([[$inst getMaster] getWidth] / double([dbu $site_width]))}]
}
set row_sites [expr {int(ceil($cell_sites / double($rows) / $utilisation))}]
set core_x0 [dbu $margin_x]
set core_y0 [dbu $margin_y]
set core_x1 [expr {$core_x0 + $row_sites * [dbu $site_width]}]
set core_y1 [expr {$core_y0 + $rows * [dbu $row_height]}]
$block setDieArea [odb::Rect "" 0 0 [expr {$core_x1 + [dbu $margin_x]}] [expr {$core_y1 + [dbu $margin_y]}]]
$block setCoreArea [odb::Rect "" $core_x0 $core_y0 $core_x1 $core_y1]
for {set row 0} {$row < $rows} {incr row} {
    set orient [expr {$row % 2 ? "MX" : "R0"}]
    odb::dbRow_create $block row$row $site $core_x0 [expr {$core_y0 + $row * [dbu $row_height]}] \
        $orient HORIZONTAL $row_sites [dbu $site_width]
}
make_tracks

# supply and bias nets: VDD and VSS by pin name, VN from the netlist
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set vn [$block findNet VN]
if {$vn eq "NULL" || $vn eq ""} {
    puts stderr "pnr: the netlist has no net VN"
    exit 1
}
$vn setSpecial
$vn setSigType ANALOG
foreach name {VDD VSS} {
    set net [$block findNet $name]
    $net setSpecial
    if {[$net getBTerms] eq ""} {
        set term [odb::dbBTerm_create $net $name]
        $term setIoType INOUT
        $term setSigType [expr {$name eq "VDD" ? "POWER" : "GROUND"}]
    }
}

# straps on Metal4, one of each net near the centre, each with a pin at the top edge
set centre [expr {($core_x0 + $core_x1) / 2}]
set pitch [dbu [expr {$strap_width + $strap_space}]]
set straps [dict create VSS [expr {$centre - $pitch}] VN $centre VDD [expr {$centre + $pitch}]]
set die_top [[$block getDieArea] yMax]
set half [expr {[dbu $strap_width] / 2}]
dict for {name x} $straps {
    set net [$block findNet $name]
    set wire [odb::dbSWire_create $net ROUTED]
    odb::dbSBox_create $wire [layer Metal4] [expr {$x - $half}] 0 [expr {$x + $half}] $die_top STRIPE
    set pin [odb::dbBPin_create [lindex [$net getBTerms] 0]]
    odb::dbBox_create $pin [layer Metal4] [expr {$x - $half}] [expr {$die_top - [dbu 1.0]}] \
        [expr {$x + $half}] $die_top
    $pin setPlacementStatus FIRM
}

# signal pins: the input pair on the left edge, the output pair on the right
set_io_pin_constraint -pin_names {A A_N} -region left:*
set_io_pin_constraint -pin_names {Y Y_N} -region right:*
place_pins -hor_layers Metal3 -ver_layers Metal2

# placement, left free to choose any site. With its own bins (2 x 2 for
# twelve cells) global placement stops at iteration 0 with every cell at
# the core's centre, and detailed placement then failed now and then
# (DPL-0036), so finer bins spread the cells first.
global_placement -density $utilisation -skip_io -bin_grid_count 8
detailed_placement

if {[catch {close_gaps $block [dbu $site_width]} moved]} {
    puts stderr "pnr: $moved"
    exit 1
}
puts "pnr: $moved cells slid left to close the gaps between cells"
check_placement -verbose

set offset [offset_cells $block]
puts "pnr: $offset cells sit offset from the cells under them"
if {$offset == 0} {
    puts stderr "pnr: every row lines up cell for cell with the row below"
    exit 1
}

# rails and VN tracks over every row, so that gaps between cells stay joined
set core [$block getCoreArea]
set rail_half [expr {[dbu $rail_width] / 2}]
set vn_half [expr {[dbu $vn_width] / 2}]
set wires [dict create]
foreach name {VDD VSS VN} {
    dict set wires $name [odb::dbSWire_create [$block findNet $name] ROUTED]
}
set rail_lines {}
for {set row 0} {$row <= $rows} {incr row} {
    set y [expr {[$core yMin] + $row * [dbu $row_height]}]
    set name [expr {$row % 2 ? "VDD" : "VSS"}]
    odb::dbSBox_create [dict get $wires $name] [layer Metal1] [$core xMin] [expr {$y - $rail_half}] \
        [$core xMax] [expr {$y + $rail_half}] FOLLOWPIN
    lappend rail_lines $name $y
}
set vn_lines {}
for {set row 0} {$row < $rows} {incr row} {
    set y0 [expr {[$core yMin] + $row * [dbu $row_height]}]
    set y [expr {$row % 2 ? $y0 + [dbu [expr {$row_height - $vn_offset}]] : $y0 + [dbu $vn_offset]}]
    odb::dbSBox_create [dict get $wires VN] [layer Metal2] [$core xMin] [expr {$y - $vn_half}] \
        [$core xMax] [expr {$y + $vn_half}] STRIPE
    lappend vn_lines $y
}

# via stacks from each strap to its rails or VN tracks, two cuts a level,
# with pads that keep Metal2 spacing to the VN track next to a rail
proc via_stack {wire x y levels} {
    set half_w [expr {[dbu $::pad_width] / 2}]
    set half_h [expr {[dbu $::pad_height] / 2}]
    set cut [dbu 0.205]
    foreach level $levels {
        set via [$::tech findVia ${level}_XX]
        foreach dx [list -$cut $cut] {
            odb::dbSBox_create $wire $via [expr {$x + $dx}] $y STRIPE
        }
    }
    foreach name {Metal2 Metal3} {
        if {$name eq "Metal2" && "Via1" ni $levels} {
            continue
        }
        odb::dbSBox_create $wire [layer $name] [expr {$x - $half_w}] [expr {$y - $half_h}] \
            [expr {$x + $half_w}] [expr {$y + $half_h}] STRIPE
    }
}
foreach {name y} $rail_lines {
    via_stack [dict get $wires $name] [dict get $straps $name] $y {Via1 Via2 Via3}
}
foreach y $vn_lines {
    via_stack [dict get $wires VN] [dict get $straps VN] $y {Via2 Via3}
}

# routing, bounded by iteration counts
set_routing_layers -signal Metal2-Metal5
global_route -congestion_iterations $congestion_iterations -verbose
detailed_route -droute_end_iter $route_iterations -output_drc [file join $out route_drc.rpt] -verbose 1
set violations [detailed_route_num_drvs]
write_db [file join $out mcml_block.odb]
write_def [file join $out mcml_block.def]

# figures
set cell_area 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set cell_area [expr {$cell_area + [$master getWidth] * double([$master getHeight])}]
}
set core [$block getCoreArea]
set core_area [expr {[$core dx] * double([$core dy])}]
set lengths [file join $out wire_length.txt]
report_wire_length -net * -detailed_route -file $lengths
set wire_length 0.0
set channel [open $lengths]
foreach line [lrange [split [read $channel] \n] 1 end] {
    if {[llength $line] == 0} {
        continue
    }
    if {[llength $line] != 4 || ![string is double -strict [lindex $line 2]]} {
        puts stderr "pnr: unread line in $lengths: $line"
        exit 1
    }
    set wire_length [expr {$wire_length + [lindex $line 2]}]
}
close $channel
puts [format "pnr: %d cells in %d rows, core %.2f x %.2f um (%.1f um2), utilisation %.1f%%" \
    [llength [$block getInsts]] $rows [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}] \
    [expr {$core_area / $dbu / $dbu}] [expr {100.0 * $cell_area / $core_area}]]
puts [format "pnr: signal wire length %.1f um, %d routing violations" $wire_length $violations]

if {$violations != 0} {
    puts stderr "pnr: the detailed router left $violations violations"
    exit 1
}
