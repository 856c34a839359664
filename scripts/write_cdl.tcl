# tclsh scripts/write_cdl.tcl ROOT CELL OUT: the CDL of a cell from its device list and sizes
lassign $argv root cell out
set root [file normalize $root]
lappend auto_path [file join $root tcl]
package require mcml
set mcml::root $root
if {[catch {
    source [file join $root cells $cell.tcl]
    mcml::write_schematic $cell $out
} message]} {
    puts stderr "write_cdl: $cell: $message"
    exit 1
}
