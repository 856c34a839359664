# Reading the project's TOML configuration

namespace eval mcml {}

# A TOML file as a dict, through Python's reader; the Tcl of the kit's tools
# has no TOML package.
proc mcml::toml {path} {
    package require json
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    if {[catch {exec python3 -c $script $path} text]} {
        error "$path is not valid TOML: $text"
    }
    return [json::json2dict $text]
}

# The drawn row cells of a configuration, in its order: the library's
# cells less those whose own table says row = false.
proc mcml::row_cells {config} {
    if {![dict exists $config library cells]} {
        error "the configuration has no \[library\] cells"
    }
    set flat {}
    if {[dict exists $config cell]} {
        foreach table [dict get $config cell] {
            if {![dict exists $table name]} {
                error "a \[\[cell\]\] table has no name"
            }
            if {[dict exists $table row] && ![dict get $table row]} {
                lappend flat [dict get $table name]
            }
        }
    }
    set cells {}
    foreach cell [dict get $config library cells] {
        if {$cell ni $flat} {
            lappend cells $cell
        }
    }
    return $cells
}
