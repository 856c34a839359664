# Reader of sizes/CELL.tcl

namespace eval mcml::sizes {}

# Read a sizes file in a safe interpreter, so that it can hold nothing but
# the size commands, and check every value against the kit's rules.
# required: the device names that the cell needs
proc mcml::sizes::read {path required} {
    set result [evaluate $path [dict create devices {} file $path] \
        {device take_device load take_load current take_current swing take_swing provisional take_provisional
         required take_required pair_length take_pair_length shortfall take_shortfall binding take_binding
         measured take_measured floor take_floor}]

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

# Whether a text is a finite number: 'string is double' also takes nan and
# inf, which ngspice prints for a measurement that failed.
proc mcml::sizes::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

proc mcml::sizes::number {what value} {
    if {![mcml::sizes::finite $value] || $value <= 0} {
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
    set result [evaluate $path [dict create shifter {} tied {}] \
        {swing take_library_swing tail take_tail lower take_lower pair take_pair
         replica take_replica shifter take_shifter tied take_tied}]
    foreach key {swing tail lower pair replica} {
        if {![dict exists $result $key]} {
            error "sizes: $path has no '$key'"
        }
    }
    foreach group {shifter tied} {
        foreach part {follower sink} {
            if {![dict exists $result $group $part]} {
                error "sizes: $path has no '$group $part'"
            }
        }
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

# Every tail runs at one current density under one VN, so a cell's tail
# width is its current over this density (in uA/um).
proc mcml::sizes::take_tail {resultVar args} {
    upvar 1 $resultVar result
    if {[dict exists $result tail]} {
        error "tail is given twice"
    }
    set values [pairs "tail" $args {density length}]
    number "tail density" [dict get $values density]
    number "tail length" [dict get $values length]
    if {[dict get $values length] < 1.0 - 1e-9} {
        error "tail length [dict get $values length] um is under 1 um"
    }
    dict set result tail $values
}

# The pair length, and the range of pair current density (uA/um of one
# side) in which the shifter keeps the tail and the lower pair saturated.
proc mcml::sizes::take_pair {resultVar args} {
    upvar 1 $resultVar result
    if {[dict exists $result pair]} {
        error "pair is given twice"
    }
    if {[llength $args] != 5 || [lindex $args 0] ne "length" || [lindex $args 2] ne "density"} {
        error "pair takes 'length L density LOW HIGH', not '$args'"
    }
    lassign $args - length - low high
    number "pair length" $length
    number "lowest pair density" $low
    number "highest pair density" $high
    if {$low > $high} {
        error "pair density range $low to $high runs backwards"
    }
    dict set result pair [dict create length $length density [list $low $high]]
}

proc mcml::sizes::take_shifter {resultVar part args} {
    upvar 1 $resultVar result
    shifter_part result shifter $part $args
}

# The buffer's copy of the shifter, whose input is tied to VDD: the same
# densities at the least current that holds its level.
proc mcml::sizes::take_tied {resultVar part args} {
    upvar 1 $resultVar result
    shifter_part result tied $part $args
}

proc mcml::sizes::shifter_part {resultVar group part arguments} {
    upvar 1 $resultVar result
    if {[dict exists $result $group $part]} {
        error "$group $part is given twice"
    }
    if {$part ni {follower sink}} {
        error "$group has no part '$part'"
    }
    set values [pairs "$group $part" $arguments {nf w l}]
    dict with values {
        count "nf of the $group $part" $nf
        number "w of the $group $part" $w
        number "l of the $group $part" $l
    }
    mcml::check_mos "$group $part" [dict get $values w] [dict get $values l]
    dict set result $group $part $values
}

# The lower pair's current density (uA/um of one side), shared by every
# lower pair, the buffer's series device and the replica, so that every
# tail sits at one V_DS.
proc mcml::sizes::take_lower {resultVar args} {
    upvar 1 $resultVar result
    if {[dict exists $result lower]} {
        error "lower is given twice"
    }
    set values [pairs "lower" $args {density}]
    number "lower density" [dict get $values density]
    dict set result lower $values
}

# The replica half-cell of mcml_bias and of its stand-in: its current, the
# upper device's density and one load.
proc mcml::sizes::take_replica {resultVar args} {
    upvar 1 $resultVar result
    if {[dict exists $result replica]} {
        error "replica is given twice"
    }
    set load_at [lsearch -exact $args load]
    if {$load_at < 0} {
        error "replica has no load"
    }
    set values [pairs "replica" [lrange $args 0 [expr {$load_at - 1}]] {current upper}]
    number "replica current" [dict get $values current]
    number "replica upper density" [dict get $values upper]
    set load [lrange $args [expr {$load_at + 1}] end]
    if {[lindex $load 0] ne "rppd"} {
        error "the replica's load must be rppd, not '[lindex $load 0]'"
    }
    set load_values [pairs "replica load" [lrange $load 1 end] {w l segments}]
    dict with load_values {
        number "w of the replica load" $w
        number "l of the replica load" $l
        count "segments of the replica load" $segments
    }
    mcml::check_rppd [dict get $load_values w] [dict get $load_values l]
    dict set load_values kind rppd
    dict set values load $load_values
    dict set result replica $values
}

# The tail of a cell carries its current at the library's density.
proc mcml::sizes::check_tail {sizes library} {
    set tail [dict get $sizes devices tail]
    set width [expr {[dict get $tail nf] * [dict get $tail w]}]
    set wanted [expr {[dict get $sizes current] * 1e6 / [dict get $library tail density]}]
    if {abs($width - $wanted) > 0.01 * $wanted} {
        error "sizes: [dict get $sizes file]: the tail is $width um wide, not [format %.3g $wanted] um for [dict get $sizes current] A at [dict get $library tail density] uA/um"
    }
    if {abs([dict get $tail l] - [dict get $library tail length]) > 1e-9} {
        error "sizes: [dict get $sizes file]: the tail length is [dict get $tail l] um, not the library's [dict get $library tail length] um"
    }
}

# A lower pair device (or the buffer's series device) carries the cell's
# current at the library's lower density.
proc mcml::sizes::check_lower {sizes name library} {
    set device [dict get $sizes devices $name]
    set width [expr {[dict get $device nf] * [dict get $device w]}]
    set wanted [expr {[dict get $sizes current] * 1e6 / [dict get $library lower density]}]
    if {abs($width - $wanted) > 0.01 * $wanted} {
        error "sizes: [dict get $sizes file]: the $name device is $width um wide, not [format %.3g $wanted] um for [dict get $sizes current] A at [dict get $library lower density] uA/um"
    }
}

# The sizing loop's record: the required delay in ps and where it came from.
proc mcml::sizes::take_required {resultVar value args} {
    upvar 1 $resultVar result
    once result required
    number "required delay" $value
    if {$args ne "given"} {
        set values [pairs "required" [lrange $args 0 end] {floor at margin}]
        number "floor" [dict get $values floor]
        if {![mcml::sizes::finite [dict get $values margin]] || [dict get $values margin] < 0} {
            error "the margin must be a number of at least 0, not '[dict get $values margin]'"
        }
    }
    dict set result sizing required [concat [list $value] $args]
}

# The pair length, and whether the loop shortened it (Section 3.4 of the thesis).
proc mcml::sizes::take_pair_length {resultVar length word shortened} {
    upvar 1 $resultVar result
    once result pair_length
    number "pair length" $length
    if {$word ne "shortened" || $shortened ni {yes no}} {
        error "pair_length takes 'LENGTH shortened yes|no', not '$word $shortened'"
    }
    dict set result sizing pair_length [dict create length $length shortened $shortened]
}

# How far the cell's delay lies above its required delay, in ps.
proc mcml::sizes::take_shortfall {resultVar value} {
    upvar 1 $resultVar result
    once result shortfall
    if {![mcml::sizes::finite $value] || $value < 0} {
        error "shortfall must be a number of at least 0, not '$value'"
    }
    dict set result sizing shortfall $value
}

proc mcml::sizes::take_binding {resultVar figure condition value limit} {
    upvar 1 $resultVar result
    once result binding
    foreach number [list $value $limit] {
        if {![mcml::sizes::finite $number]} {
            error "binding takes a figure, a condition and two numbers, not '$value $limit'"
        }
    }
    dict set result sizing binding [list $figure $condition $value $limit]
}

proc mcml::sizes::take_measured {resultVar condition args} {
    upvar 1 $resultVar result
    if {[llength $args] % 2 || ![llength $args]} {
        error "measured $condition takes figure value pairs"
    }
    foreach {key value} $args {
        if {![mcml::sizes::finite $value]} {
            error "measured $condition: $key is '$value', not a number"
        }
    }
    if {[dict exists $result sizing measured $condition]} {
        error "measured $condition is given twice"
    }
    dict set result sizing measured $condition $args
}

proc mcml::sizes::take_floor {resultVar length word density args} {
    upvar 1 $resultVar result
    number "floor length" $length
    if {$word eq "none"} {
        # no density met the other constraints: the constraint, condition, value and limit
        if {[llength $args] != 3} {
            error "floor $length none takes a figure, a condition and two numbers"
        }
        foreach value [lrange $args 1 2] {
            if {![mcml::sizes::finite $value]} {
                error "floor $length none: '$value' is not a number"
            }
        }
        dict set result sizing floor $length [dict create density "" broken [concat [list $density] $args]]
        return
    }
    if {$word ne "density"} {
        error "floor takes 'LENGTH density D CONDITION PS ...', not '$word'"
    }
    number "floor density" $density
    if {[llength $args] % 2 || ![llength $args]} {
        error "floor $length takes condition value pairs"
    }
    foreach {key value} $args {
        number "floor at $key" $value
    }
    dict set result sizing floor $length [dict create density $density floors $args]
}

proc mcml::sizes::once {resultVar key} {
    upvar 1 $resultVar result
    if {[dict exists $result sizing $key]} {
        error "$key is given twice"
    }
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
