# Reader of sizes/CELL.tcl

namespace eval mcml::sizes {}

# Read a sizes file in a safe interpreter, so that it can hold nothing but
# the size commands, and check every value against the kit's rules.
# required: the device names that the cell needs
proc mcml::sizes::read {path required} {
    set result [evaluate $path [dict create devices {} file $path] \
        {device take_device load take_load current take_current swing take_swing provisional take_provisional}]

    foreach name $required {
        if {![dict exists $result devices $name]} {
            error "sizes: $path has no device '$name'"
        }
    }
    foreach key {load current} {
        if {![dict exists $result $key]} {
            error "sizes: $path has no '$key'"
        }
    }
    if {![dict exists $result provisional]} {
        dict set result provisional ""
    }
    return $result
}

# Evaluate a sizes file in a safe interpreter whose only commands are the
# given handlers, each of which adds to the result dictionary.
proc mcml::sizes::evaluate {path result handlers} {
    if {![file readable $path]} {
        error "sizes: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set reader [interp create -safe]
    dict for {command handler} $handlers {
        interp alias $reader $command {} mcml::sizes::$handler result
    }
    set failed [catch {$reader eval $text} message]
    interp delete $reader
    if {$failed} {
        error "sizes: $path: $message"
    }
    return $result
}

proc mcml::sizes::number {what value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what must be a positive number, not '$value'"
    }
    return $value
}

proc mcml::sizes::count {what value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$what must be a whole number of at least 1, not '$value'"
    }
    return $value
}

proc mcml::sizes::pairs {what arguments keys} {
    if {[llength $arguments] % 2} {
        error "$what takes key value pairs, not '$arguments'"
    }
    foreach {key value} $arguments {
        if {$key ni $keys} {
            error "$what has an unknown key '$key'"
        }
    }
    foreach key $keys {
        if {![dict exists $arguments $key]} {
            error "$what has no '$key'"
        }
    }
    return $arguments
}

proc mcml::sizes::take_device {resultVar name args} {
    upvar 1 $resultVar result
    set values [pairs "device $name" $args {nf w l}]
    dict with values {
        count "nf of $name" $nf
        number "w of $name" $w
        number "l of $name" $l
    }
    mcml::check_mos $name [dict get $values w] [dict get $values l]
    if {[dict exists $result devices $name]} {
        error "device $name is given twice"
    }
    dict set result devices $name $values
}

proc mcml::sizes::take_load {resultVar kind args} {
    upvar 1 $resultVar result
    if {$kind ne "rppd"} {
        error "load must be rppd, not '$kind'"
    }
    set values [pairs "load" $args {w l segments}]
    dict with values {
        number "w of the load" $w
        number "l of the load" $l
        count "segments of the load" $segments
    }
    mcml::check_rppd [dict get $values w] [dict get $values l]
    dict set values kind $kind
    dict set result load $values
}

proc mcml::sizes::take_current {resultVar value} {
    upvar 1 $resultVar result
    dict set result current [number "current" $value]
}

# The swing is one value for the whole library, so that any output drives
# any input at the levels it was sized for.
proc mcml::sizes::take_swing {resultVar value} {
    error "the swing is set once for the library in sizes/library.tcl, not per cell"
}

proc mcml::sizes::library {path} {
    set result [evaluate $path [dict create] {swing take_library_swing}]
    if {![dict exists $result swing]} {
        error "sizes: $path has no 'swing'"
    }
    return $result
}

proc mcml::sizes::take_library_swing {resultVar value} {
    upvar 1 $resultVar result
    if {[dict exists $result swing]} {
        error "swing is given twice"
    }
    dict set result swing [number "swing" $value]
}

proc mcml::sizes::take_provisional {resultVar reason} {
    upvar 1 $resultVar result
    dict set result provisional $reason
}

# Size checks shared by the reader and the device procedures.
proc mcml::check_mos {name w l} {
    variable mos_wmin
    variable mos_lmin
    if {$w < $mos_wmin - 1e-9} {
        error "$name: finger width $w um is under the contacted minimum of $mos_wmin um"
    }
    if {$l < $mos_lmin - 1e-9} {
        error "$name: length $l um is under the kit's minimum of $mos_lmin um"
    }
    foreach {what value} [list w $w l $l] {
        if {abs($value * 200.0 - round($value * 200.0)) > 1e-6} {
            error "$name: $what $value um is off the 5 nm grid"
        }
    }
}

proc mcml::check_rppd {w l} {
    if {$w < [rule rppd_width] - 1e-9} {
        error "rppd: width $w um is under Rppd.a ([rule rppd_width] um)"
    }
    if {$l < [rule rppd_length] - 1e-9} {
        error "rppd: length $l um is under the kit's minimum of [rule rppd_length] um"
    }
}
