# tclsh scripts/write_standin.tcl ROOT OUT: the stand-in for mcml_bias from sizes/library.tcl
lassign $argv root out
set root [file normalize $root]
lappend auto_path [file join $root tcl]
package require mcml
set mcml::root $root
if {[catch {
    set text [mcml::standin]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
} message]} {
    puts stderr "write_standin: $message"
    exit 1
}
