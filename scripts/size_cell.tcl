# tclsh scripts/size_cell.tcl ROOT CONFIG CELL OUT [REQUIRED_PS]: size a cell by mcml::size
# against ngspice and write its sizes file to OUT. The wiring comes from the
# cell's extracted netlist in build/extracted when one exists. Without
# REQUIRED_PS the required delay is the floor at 2*Lmin plus the loop's margin.
lassign $argv root config cell out required
set root [file normalize $root]
lappend auto_path [file join $root tcl]
package require mcml
set mcml::root $root
cd $root

if {[catch {
    set started [clock milliseconds]
    source [file join $root cells $cell.tcl]
    set folder [file join $root build sizing $cell]
    file delete -force $folder
    set context [mcml::size::context $root $config $cell $folder]
    dict with context {}
    set wired [expr {$wired ? "the wiring of build/extracted/$cell.spice" : "no wiring, since no extracted layout exists"}]
    set result [mcml::size::search [list mcml::size::measure $context] $library $conditions $limits $required]
    set point [dict get $result point]
    set sizes [mcml::size::candidate $library [set ${cell}::sizing] [dict get $point length] \
        [dict get $point density] [dict get $point segments]]
    set text [mcml::size::sizes_text $cell $sizes $result $conditions \
        "scripts/size_cell.tcl from cells/$cell.tcl, sizes/library.tcl and benches/sizing, with $wired"]
    set channel [open $out.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.new $out
    puts [format "size: %s: %d points, %.0f s; %s" $cell [dict get $result steps] \
        [expr {([clock milliseconds] - $started) / 1000.0}] [lindex [split $text \n] 2]]
} message]} {
    puts stderr "size: $cell: $message"
    exit 1
}
