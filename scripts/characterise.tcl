# tclsh scripts/characterise.tcl ROOT CONFIG OUT: Liberty of every corner and Verilog of every drawn cell
lassign $argv root config out
set root [file normalize $root]
lappend auto_path [file join $root tcl]
package require mcml
set mcml::root $root
cd $root

if {[catch {
    set started [clock milliseconds]
    set configuration [mcml::characterise::configuration $config]
    set corners [mcml::characterise::corners $configuration]
    set fixture [mcml::characterise::fixture $configuration]
    set swing [dict get [mcml::sizes::library [file join $root sizes library.tcl]] swing]
    set jobs [mcml::characterise::jobs]

    set cells {}
    set results [dict create]
    foreach name [dict get $configuration library cells] {
        source [file join $root cells $name.tcl]
        set cell [${name}::logic]
        dict set cell name $name
        dict set cell ports [${name}::ports]
        dict set cell bias [mcml::characterise::bias_pins $configuration $name]
        dict set cell netlist [file join $root build extracted $name.spice]
        dict set cell area [mcml::liberty::area [file join $root build lef $name.lef]]
        lappend cells $cell
        dict set results $name [mcml::characterise::cell $cell $corners $swing $fixture \
            [file join $root build characterise $name] $jobs]
    }

    file mkdir [file join $out lib] [file join $out verilog]
    set source "the extracted cells (scripts/characterise.tcl)"
    foreach corner $corners {
        set channel [open [file join $out lib sg13g2_mcml_[dict get $corner name].lib] w]
        puts -nonewline $channel [mcml::liberty::write $corner $cells $results $source]
        close $channel
    }
    set typical [dict get [lindex $corners 0] name]
    foreach cell $cells {
        set name [dict get $cell name]
        set channel [open [file join $out verilog $name.v] w]
        puts -nonewline $channel [mcml::liberty::verilog $cell [dict get $results $name $typical] \
            "lib/sg13g2_mcml_$typical.lib (scripts/characterise.tcl)"]
        close $channel
    }

    set spent $mcml::characterise::spent
    puts [format "characterise: %d cells at %d corners, %d ngspice runs, %.0f ngspice seconds, %.0f s on %d jobs" \
        [llength $cells] [llength $corners] [dict get $spent runs] [dict get $spent seconds] \
        [expr {([clock milliseconds] - $started) / 1000.0}] $jobs]
} message]} {
    puts stderr $::errorInfo
    exit 1
}
