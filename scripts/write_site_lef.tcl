# tclsh scripts/write_site_lef.tcl ROOT OUT
lassign $argv root out
lappend auto_path [file join [file normalize $root] tcl]
package require mcml
mcml::write_site_lef $out
