# tclsh scripts/size_floor.tcl ROOT CONFIG CELL LENGTH DENSITY: the delay floor of a cell at one
# pair length and density, by the sizing loop's own measure, with the constraints that the
# point at the replica's current breaks
lassign $argv root config cell length density
set root [file normalize $root]
lappend auto_path [file join $root tcl]
package require mcml
set mcml::root $root
cd $root

if {[catch {
    source [file join $root cells $cell.tcl]
    set context [mcml::size::context $root $config $cell [file join $root build sizing_floor $cell]]
    dict with context {}
    set state [dict create measure [list mcml::size::measure $context] cache {} count 0 steps 3 \
        conditions $conditions lengths [list $length] limits $limits swing [dict get $library swing] \
        segments $mcml::size::segments densities [list $density] \
        reference [dict get $library replica load segments]]
    dict for {name value} [mcml::size::floor_at state $length $density] {
        puts [format "floor %s um %s uA/um %s %.1f ps" $length $density $name $value]
    }
    set figures [mcml::size::measured state [mcml::size::point $length $density [dict get $state reference]]]
    set broken [mcml::size::judge $figures $conditions $limits [dict get $library swing]]
    puts "breaks: [expr {[llength $broken] ? [mcml::size::describe [mcml::size::worst $broken]] : {nothing}}]"
} message]} {
    puts stderr "size_floor: $cell: $message"
    exit 1
}
