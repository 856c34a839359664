# Batch Magic: build one cell. MCML_ROOT, MCML_CELL and MCML_BUILD come from make.
set root [file normalize $env(MCML_ROOT)]
lappend auto_path [file join $root tcl]
package require mcml
set mcml::root $root
if {[catch {mcml::build $env(MCML_CELL) [file normalize $env(MCML_BUILD)]} message]} {
    puts stderr "build_cell: $env(MCML_CELL): $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
