# Characterisation of the extracted cells at the specification's corners.
# Every input pair is driven by complementary straight ramps between the two
# levels, and every figure is measured at the differential crossings, so the
# tables hold the delay of the pair, not of one wire. Each grid point is one
# ngspice run in its own folder; the runs go in parallel, one thread each.

namespace eval mcml::characterise {
    # The slews reach past the cell's own output transition at the largest
    # load, because the next cell of a path sees that transition; the points
    # between follow the bend of the delay near 0.5 ns (doc/characterisation.rst).
    variable slews {0.020 0.100 0.300 0.500 0.750 1.500 3.500}
    variable loads {0.005 0.010 0.025 0.050 0.100}

    # output settled within this share of the swing
    variable settle_share 0.005

    # margin on the calibrated settling time, and the calibration window in ns
    variable settle_margin 1.5
    variable calibration_ns 20.0

    variable run_seconds 600

    # bias ports' capacitance from their AC current, well below any pole
    variable bias_frequency 1e6

    # largest time step in ns, and the least number of steps across an input
    # ramp and across an output edge (the calibrated settling time at that load)
    variable largest_step 0.05
    variable ramp_steps 40
    variable edge_steps 200
    variable method trap

    # runs and ngspice seconds so far, for the budget line
    variable spent [dict create runs 0 seconds 0.0]
}

# Configuration

proc mcml::characterise::toml {path} {
    if {[catch {mcml::toml $path} message]} {
        error "characterise: $message"
    }
    return $message
}

# The corners of a configuration and the files it includes, merged by name.
proc mcml::characterise::corners {config} {
    set corners [dict create]
    foreach table [corner_tables $config] {
        set name [dict get $table name]
        if {[dict exists $corners $name]} {
            set table [dict merge [dict get $corners $name] $table]
        }
        dict set corners $name $table
    }
    set result {}
    dict for {name table} $corners {
        foreach key {process vdd temp res} {
            if {![dict exists $table $key]} {
                error "characterise: corner $name has no '$key'"
            }
        }
        if {[dict get $table process] ni {tt ss ff sf fs}} {
            error "characterise: corner $name has an unknown process '[dict get $table process]'"
        }
        if {[dict get $table res] ni {typ wcs bcs}} {
            error "characterise: corner $name has an unknown res '[dict get $table res]'"
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $table $key]]} {
                error "characterise: corner $name has a $key that is not a number"
            }
        }
        if {![dict exists $table cap]} {
            dict set table cap typ
        }
        lappend result $table
    }
    if {![llength $result]} {
        error "characterise: the configuration has no corner"
    }
    return $result
}

proc mcml::characterise::corner_tables {config} {
    set tables {}
    if {[dict exists $config corner]} {
        lappend tables {*}[dict get $config corner]
    }
    return $tables
}

# Read a configuration and its include, as signoff does.
proc mcml::characterise::configuration {path} {
    set config [toml $path]
    if {[dict exists $config include]} {
        set included [toml [dict get $config include]]
        set corners [corner_tables $included]
        lappend corners {*}[corner_tables $config]
        dict set config corner $corners
        # the specification's rows, for the sizing loop's limits
        set rows {}
        foreach part [list $included $config] {
            if {[dict exists $part spec]} {
                lappend rows {*}[dict get $part spec]
            }
        }
        dict set config spec $rows
    }
    return $config
}

# The ports that are no signal (VN), from the cell's own table or the library's.
proc mcml::characterise::bias_pins {config name} {
    set bias {}
    if {[dict exists $config library bias]} {
        set bias [dict get $config library bias]
    }
    if {[dict exists $config cell]} {
        foreach table [dict get $config cell] {
            if {[dict exists $table name] && [dict get $table name] eq $name && [dict exists $table bias]} {
                set bias [dict get $table bias]
            }
        }
    }
    return [dict keys $bias]
}

proc mcml::characterise::fixture {config} {
    if {![dict exists $config library fixture]} {
        return ""
    }
    return [dict get $config library fixture]
}

# Decks

proc mcml::characterise::header {corner title} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    dict with corner {}
    set lines [list "* $title"]
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_$process"
    lappend lines ".lib [file join $models cornerRES.lib] res_$res"
    lappend lines ".lib [file join $models cornerCAP.lib] cap_$cap"
    lappend lines ".temp $temp"
    lappend lines ".param vdd=$vdd"
    return [join $lines \n]
}

proc mcml::characterise::instance {cell ports} {
    return "xdut [join $ports] $cell"
}

# A bias port reaches the cell through a probe source, whose AC current
# gives the port's capacitance without the fixture's own.
proc mcml::characterise::probed_instance {cell ports bias} {
    set nodes {}
    set probes {}
    foreach port $ports {
        if {$port in $bias} {
            lappend nodes ${port}_pin
            lappend probes "vprobe_$port $port ${port}_pin dc 0 ac 1"
        } else {
            lappend nodes $port
        }
    }
    return [list "xdut [join $nodes] $cell" {*}$probes]
}

proc mcml::characterise::levels {corner swing} {
    set vdd [dict get $corner vdd]
    return [list [expr {$vdd - $swing}] $vdd]
}

# The input sources of a state, a dict of true pin to 0 or 1.
proc mcml::characterise::static_sources {pairs state corner swing} {
    lassign [levels $corner $swing] low high
    set lines {}
    foreach pair $pairs {
        lassign $pair true complement
        set bit [dict get $state $true]
        lappend lines "v$true $true 0 [expr {$bit ? $high : $low}]"
        lappend lines "v$complement $complement 0 [expr {$bit ? $low : $high}]"
    }
    return $lines
}

proc mcml::characterise::format_number {value} {
    return [format %.6g $value]
}

# The static deck: an operating point in every state that the runs use, for
# leakage and for the settled output levels.
proc mcml::characterise::static_deck {job} {
    variable bias_frequency
    dict with job {}
    set lines [list [header $corner "$cell static states at [dict get $corner name]"]]
    lappend lines ".include $netlist" $fixture
    lappend lines "vvdd VDD 0 {vdd}" "vvss VSS 0 0" {*}[probed_instance $cell $ports $bias]
    set index 0
    set control {}
    foreach state $states {
        set sources [static_sources $pairs $state $corner $swing]
        if {$index == 0} {
            lappend lines {*}$sources
        }
        foreach source $sources {
            lassign $source name plus minus value
            lappend control "alter $name dc = $value"
        }
        lappend control "op"
        lappend control "let power_$index = -v(VDD) * i(vvdd)"
        lappend control "echo \"power_$index = \$&power_$index\""
        foreach output $outputs {
            set wire [string tolower $output]
            lappend control "let level_${index}_$wire = v($output)"
            lappend control "echo \"level_${index}_$wire = \$&level_${index}_$wire\""
        }
        if {[llength $bias]} {
            lappend control "ac lin 1 $bias_frequency $bias_frequency"
        }
        foreach port $bias {
            set name bias_${index}_[string tolower $port]
            lappend control "let $name = imag(i(vprobe_$port) / v(${port}_pin)) / (2 * pi * $bias_frequency)" \
                "echo \"$name = \$&$name\""
        }
        incr index
    }
    lappend lines ".option klu" ".control" {*}$control "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The cell with its supplies, the switching pair on the given PWL points,
# the side pairs held, and both output wires loaded alike.
proc mcml::characterise::circuit {job title true_points complement_points} {
    variable method
    dict with job {}
    lassign [levels $corner $swing] low high
    lassign $pair true complement
    set lines [list [header $corner $title] ".include $netlist" $fixture \
        "vvdd VDD 0 {vdd}" "vvss VSS 0 0" [instance $cell $ports] \
        "v$true $true 0 pwl($true_points)" "v$complement $complement 0 pwl($complement_points)"]
    foreach side $sides {
        lassign $side side_pair bit
        lassign $side_pair side_true side_complement
        lappend lines "v$side_true $side_true 0 [expr {$bit ? $high : $low}]"
        lappend lines "v$side_complement $side_complement 0 [expr {$bit ? $low : $high}]"
    }
    foreach output $outputs {
        lappend lines "cload_$output $output 0 ${load}p"
    }
    lappend lines ".option method=$method reltol=1e-4 klu"
    return $lines
}

# The transient deck of one grid point: the switching pair rises at t1 and
# falls at t2, with the side pairs held, and both output wires loaded alike.
proc mcml::characterise::transient_deck {job} {
    variable largest_step
    variable ramp_steps
    variable edge_steps
    variable slews
    variable loads
    dict with job {}
    lassign [levels $corner $swing] low high
    set ramp [expr {$slew / 0.6}]
    set t1 [expr {max(0.05, 2.0 * $ramp)}]
    set t2 [expr {$t1 + $ramp + $edge}]
    set stop [expr {$t2 + $ramp + $edge}]
    set step [expr {min($largest_step, $edge / $edge_steps)}]
    if {$slew == [lindex $slews 0] && $load == [lindex $loads 0]} {
        set step [expr {min($step, $ramp / $ramp_steps)}]
    }
    set lead [expr {$ramp / 2.0}]

    set rise "0 $low ${t1}n $low [expr {$t1 + $ramp}]n $high ${t2}n $high [expr {$t2 + $ramp}]n $low"
    set fall "0 $high ${t1}n $high [expr {$t1 + $ramp}]n $low ${t2}n $low [expr {$t2 + $ramp}]n $high"
    set lines [circuit $job "$cell [join $pair /] at slew $slew ns, load $load pF, [dict get $corner name]" $rise $fall]

    lassign $pair true complement
    lassign $output_pair out_true out_complement
    set control [list \
        "tran [format_number ${step}]n [format_number [expr {$stop + 2 * $step}]]n 0 [format_number ${step}]n" \
        "let din = v($true) - v($complement)" \
        "let dout = v($out_true) - v($out_complement)" \
        "meas tran in_1 when din=0 rise=1" \
        "meas tran in_2 when din=0 fall=1"]
    # the output pair rises on the first edge when the function follows the input
    set first [expr {$follows ? "rise" : "fall"}]
    set second [expr {$follows ? "fall" : "rise"}]
    lappend control \
        "meas tran out_1 when dout=0 $first=1" \
        "meas tran out_2 when dout=0 $second=1"
    foreach output [list $out_true $out_complement] {
        set wire [string tolower $output]
        foreach {name at} [list start ${t1}n middle ${t2}n end ${stop}n] {
            lappend control "meas tran ${wire}_$name find v($output) at=$at"
        }
        # 20% and 80% of the wire's own settled swing on each edge
        foreach {index from to after} [list 1 start middle $t1 2 middle end $t2] {
            lappend control \
                "let ${wire}_lo_$index = ${wire}_$from + 0.2 * (${wire}_$to - ${wire}_$from)" \
                "let ${wire}_hi_$index = ${wire}_$from + 0.8 * (${wire}_$to - ${wire}_$from)" \
                "meas tran ${wire}_t20_$index when v($output)=\$&${wire}_lo_$index cross=1 from=${after}n" \
                "meas tran ${wire}_t80_$index when v($output)=\$&${wire}_hi_$index cross=1 from=${after}n"
        }
    }

    # charges and supply energy from the flat part before each edge, never
    # from the breakpoint itself
    set b1 [expr {$t1 - $lead}]
    set b2 [expr {$t2 - $lead}]
    foreach {figure current} [list supply vvdd charge_true v$true charge_complement v$complement] {
        lappend control \
            "meas tran ${figure}_1 integ i($current) from=${b1}n to=${b2}n" \
            "meas tran ${figure}_2 integ i($current) from=${b2}n to=${stop}n"
    }
    lappend control "echo \"window_1 = [expr {($b2 - $b1) * 1e-9}]\"" \
        "echo \"window_2 = [expr {($stop - $b2) * 1e-9}]\"" "quit"
    lappend lines ".control" {*}$control ".endc" ".end"
    return "[join $lines \n]\n"
}

# The calibration deck: one edge at the largest slew into a given load, in a
# long window, for the time the output pair takes to settle.
proc mcml::characterise::calibration_deck {job} {
    variable calibration_ns
    variable settle_share
    dict with job {}
    lassign [levels $corner $swing] low high
    set ramp [expr {$slew / 0.6}]
    set t1 0.1
    set lines [circuit $job "$cell settling into $load pF, [dict get $corner name]" \
        "0 $low ${t1}n $low [expr {$t1 + $ramp}]n $high" "0 $high ${t1}n $high [expr {$t1 + $ramp}]n $low"]
    lassign $output_pair out_true out_complement
    set direction [expr {$follows ? "rise" : "fall"}]
    set control [list \
        "tran 10p [expr {$calibration_ns + 0.1}]n 0 50p" \
        "let dout = v($out_true) - v($out_complement)" \
        "meas tran start find dout at=${t1}n" \
        "meas tran final find dout at=${calibration_ns}n" \
        "let goal = final - $settle_share * (final - start)" \
        "meas tran settled when dout=\$&goal $direction=1" \
        "let settle = settled - ${t1}e-9" \
        "echo \"settle = \$&settle\"" \
        "echo \"start = \$&start\"" \
        "echo \"final = \$&final\"" \
        "quit"]
    lappend lines ".control" {*}$control ".endc" ".end"
    return "[join $lines \n]\n"
}

# Running ngspice

proc mcml::characterise::jobs {} {
    if {[info exists ::env(MCML_JOBS)]} {
        set count $::env(MCML_JOBS)
    } elseif {[catch {exec nproc} count]} {
        set count 1
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "characterise: MCML_JOBS must be a whole number of at least 1, not '$count'"
    }
    return $count
}

# Run every deck of 'runs' (a dict name -> deck text) in its own folder under
# 'folder', at most 'jobs' at once, and return name -> output.
proc mcml::characterise::run_all {runs folder jobs} {
    variable run_seconds
    variable pool
    # The kit's .spiceinit leaves ngspice at its default of two OpenMP
    # threads, whose spinning stalls every run once the cores are full.
    set channel [open [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] r]
    set spiceinit "set num_threads=1\n[read $channel]"
    close $channel
    set pool [dict create waiting [dict keys $runs] running 0 outputs {} failures {}]
    dict for {name deck} $runs {
        set here [file join $folder $name]
        file delete -force $here
        file mkdir $here
        set channel [open [file join $here .spiceinit] w]
        puts -nonewline $channel $spiceinit
        close $channel
        set channel [open [file join $here run.sp] w]
        puts -nonewline $channel $deck
        close $channel
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    while {[llength [dict get $pool waiting]] || [dict get $pool running]} {
        while {[dict get $pool running] < $jobs && [llength [dict get $pool waiting]]} {
            set name [lindex [dict get $pool waiting] 0]
            dict set pool waiting [lrange [dict get $pool waiting] 1 end]
            set here [file join $folder $name]
            set command [list sh -c "cd '$here' && exec timeout $run_seconds ngspice -b run.sp 2>&1"]
            set channel [open |$command r]
            fconfigure $channel -blocking 0
            dict incr pool running
            dict set pool text $name ""
            fileevent $channel readable [list mcml::characterise::collect $channel $name $here [clock milliseconds]]
        }
        vwait mcml::characterise::pool
    }
    if {[dict size [dict get $pool failures]]} {
        set message {}
        dict for {name reason} [dict get $pool failures] {
            lappend message "$name: $reason"
        }
        error "characterise: [dict size [dict get $pool failures]] runs failed\n[join $message \n]"
    }
    return [dict get $pool outputs]
}

proc mcml::characterise::collect {channel name here started} {
    variable pool
    variable spent
    set text [dict get $pool text $name]
    append text [read $channel]
    dict set pool text $name $text
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    dict incr spent runs
    dict set spent seconds [expr {[dict get $spent seconds] + ([clock milliseconds] - $started) / 1000.0}]
    set log [open [file join $here run.log] w]
    puts -nonewline $log $text
    close $log
    if {$failed} {
        dict set pool failures $name "ngspice failed ([lindex [split $message \n] end]), see $here/run.log"
    } elseif {[regexp -line {^\s*[Ee]rror} $text line]} {
        dict set pool failures $name "ngspice said '[string trim $line]', see $here/run.log"
    } else {
        dict set pool outputs $name $text
    }
    dict incr pool running -1
}

# The 'name = value' lines of an output; every one of 'names' must be there
# and be a number.
proc mcml::characterise::figures {output names {run ""}} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([a-z][a-z_0-9]*)\s*=\s*(\S+)} $line -> name value]} {
            dict set values $name $value
        }
    }
    set result [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "characterise: $run printed no '$name'"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value]} {
            error "characterise: $run printed '$name = $value', not a number"
        }
        dict set result $name $value
    }
    return $result
}

# Logic of a cell

# A Liberty function over the true pins, evaluated for a state.
proc mcml::characterise::evaluate {function state} {
    if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $function]} {
        error "characterise: function '$function' uses more than ! & | ^ and parentheses"
    }
    set text [string map {& && | ||} $function]
    set text [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $text {[dict get $state &]}]
    return [expr "([subst $text]) ? 1 : 0"]
}

proc mcml::characterise::states {pairs} {
    set states [list [dict create]]
    foreach pair $pairs {
        set true [lindex $pair 0]
        set next {}
        foreach state $states {
            lappend next [dict merge $state [dict create $true 0]] [dict merge $state [dict create $true 1]]
        }
        set states $next
    }
    return $states
}

# The arcs of a cell: for each input pair and output pair, the side state
# that makes the output follow or invert the input. More than one such side
# state needs Liberty 'when' conditions, which the characteriser cannot
# write yet, so it refuses the cell.
proc mcml::characterise::arcs {pairs outputs} {
    set arcs {}
    foreach pair $pairs {
        set true [lindex $pair 0]
        set others [lsearch -all -inline -not -exact $pairs $pair]
        foreach output $outputs {
            lassign $output out_true out_complement function
            set found {}
            foreach side [states $others] {
                set low [evaluate $function [dict merge $side [dict create $true 0]]]
                set high [evaluate $function [dict merge $side [dict create $true 1]]]
                if {$low != $high} {
                    lappend found [list $side [expr {$high == 1}]]
                }
            }
            if {[llength $found] == 0} {
                continue
            }
            if {[llength $found] > 1} {
                error "characterise: $out_true depends on $true under [llength $found] side states, which needs 'when' conditions"
            }
            lassign [lindex $found 0] side follows
            set sides {}
            dict for {side_true bit} $side {
                foreach other $others {
                    if {[lindex $other 0] eq $side_true} {
                        lappend sides [list $other $bit]
                    }
                }
            }
            lappend arcs [dict create pair $pair output_pair [list $out_true $out_complement] \
                function $function sides $sides follows $follows]
        }
    }
    return $arcs
}

# Characterising one cell at one corner

proc mcml::characterise::settle_time {calibration} {
    variable settle_margin
    return [expr {$settle_margin * [dict get $calibration settle] * 1e9}]
}

# The time from an edge's end to the next edge: linear in the load between
# the two calibrated loads.
proc mcml::characterise::edge_time {low high load} {
    variable loads
    set first [lindex $loads 0]
    set last [lindex $loads end]
    set share [expr {($load - $first) / ($last - $first)}]
    return [expr {$low + $share * ($high - $low)}]
}

proc mcml::characterise::arc_name {arc} {
    return [lindex [dict get $arc pair] 0]_[lindex [dict get $arc output_pair] 0]
}

proc mcml::characterise::grid_name {arc slew load} {
    return [format "%s_s%03d_c%03d" [arc_name $arc] [expr {round($slew * 1000)}] [expr {round($load * 1000)}]]
}

# All figures of one cell at every corner. cell: dict with name, ports,
# pairs, outputs, netlist; returns corner name -> results.
proc mcml::characterise::cell {cell corners swing fixture folder jobs} {
    variable slews
    variable loads
    set name [dict get $cell name]
    set netlist [file normalize [dict get $cell netlist]]
    if {![file readable $netlist]} {
        error "characterise: no netlist $netlist"
    }
    set pairs [dict get $cell pairs]
    set outputs {}
    foreach output [dict get $cell outputs] {
        lappend outputs {*}[lrange $output 0 1]
    }
    set arcs [arcs $pairs [dict get $cell outputs]]
    if {![llength $arcs]} {
        error "characterise: $name has no arc"
    }
    set states [states $pairs]
    set bias {}
    if {[dict exists $cell bias]} {
        set bias [dict get $cell bias]
    }
    foreach port $bias {
        if {$port ni [dict get $cell ports]} {
            error "characterise: bias port $port is not a port of $name"
        }
    }
    set base [dict create cell $name ports [dict get $cell ports] netlist $netlist bias $bias \
        fixture $fixture swing $swing pairs $pairs outputs $outputs states $states]

    # static states and calibration
    set runs [dict create]
    foreach corner $corners {
        set corner_name [dict get $corner name]
        dict set runs $corner_name/static [static_deck [dict merge $base [dict create corner $corner]]]
        foreach arc $arcs {
            foreach load [list [lindex $loads 0] [lindex $loads end]] {
                set job [dict merge $base $arc [dict create corner $corner slew [lindex $slews end] load $load]]
                dict set runs $corner_name/calibrate_[grid_name $arc [lindex $slews end] $load] [calibration_deck $job]
            }
        }
    }
    set first [run_all $runs $folder $jobs]

    set results [dict create]
    set runs [dict create]
    foreach corner $corners {
        set corner_name [dict get $corner name]
        set names {}
        set index 0
        foreach state $states {
            lappend names power_$index
            foreach output $outputs {
                lappend names level_${index}_[string tolower $output]
            }
            foreach port $bias {
                lappend names bias_${index}_[string tolower $port]
            }
            incr index
        }
        set static [figures [dict get $first $corner_name/static] $names $corner_name/static]
        foreach name $names {
            if {[string match bias_* $name] && [dict get $static $name] <= 0} {
                error "characterise: $corner_name/static: $name is [dict get $static $name] F, not positive"
            }
        }
        dict set results $corner_name static $static
        foreach arc $arcs {
            set times {}
            foreach load [list [lindex $loads 0] [lindex $loads end]] {
                set key $corner_name/calibrate_[grid_name $arc [lindex $slews end] $load]
                set calibration [figures [dict get $first $key] {settle start final} $key]
                if {abs([dict get $calibration final] - [dict get $calibration start]) < 0.5 * $swing} {
                    error "characterise: $key: the output pair moved [dict get $calibration start] to [dict get $calibration final] V, less than half the swing"
                }
                lappend times [settle_time $calibration]
            }
            foreach slew $slews {
                foreach load $loads {
                    set edge [edge_time {*}$times $load]
                    set job [dict merge $base $arc [dict create corner $corner slew $slew load $load edge $edge]]
                    dict set runs $corner_name/[grid_name $arc $slew $load] [transient_deck $job]
                }
            }
        }
    }
    set second [run_all $runs $folder $jobs]

    foreach corner $corners {
        set corner_name [dict get $corner name]
        set vdd [dict get $corner vdd]
        foreach arc $arcs {
            set points {}
            foreach slew $slews {
                foreach load $loads {
                    set key $corner_name/[grid_name $arc $slew $load]
                    dict set points $slew $load [grid_point [dict get $second $key] $key $arc \
                        [dict get $results $corner_name static] $states $outputs $swing $vdd $load]
                }
            }
            set past [uncovered $points]
            if {[llength $past]} {
                error "characterise: $corner_name/[arc_name $arc]: [lindex $past 0], past the largest slew [lindex $slews end] ns of the index"
            }
            dict set results $corner_name arcs [arc_name $arc] [dict create arc $arc points $points]
        }
    }
    return $results
}

# The figures of one grid point, from its run's output.
proc mcml::characterise::grid_point {text key arc static states outputs swing vdd load} {
    variable settle_share
    lassign [dict get $arc output_pair] out_true out_complement
    set names {in_1 in_2 out_1 out_2 supply_1 supply_2 charge_true_1 charge_true_2
        charge_complement_1 charge_complement_2 window_1 window_2}
    foreach output [list $out_true $out_complement] {
        set wire [string tolower $output]
        lappend names ${wire}_start ${wire}_middle ${wire}_end
        foreach edge {1 2} {
            lappend names ${wire}_t20_$edge ${wire}_t80_$edge
        }
    }
    set values [figures $text $names $key]
    dict with values {}

    # settled: the levels before each edge and at the end are the static ones
    set true_pin [lindex [dict get $arc pair] 0]
    set sides [dict create]
    foreach side [dict get $arc sides] {
        dict set sides [lindex $side 0 0] [lindex $side 1]
    }
    foreach {when bit} {start 0 middle 1 end 0} {
        set state [dict merge $sides [dict create $true_pin $bit]]
        set index [state_index $states $state]
        foreach output [list $out_true $out_complement] {
            set wire [string tolower $output]
            set level [dict get $static level_${index}_$wire]
            set seen [set ${wire}_$when]
            if {abs($seen - $level) > $settle_share * $swing} {
                error "characterise: $key: $output is at $seen V at the $when of its window, not settled at $level V"
            }
        }
    }

    set leakage_0 [dict get $static power_[state_index $states [dict merge $sides [dict create $true_pin 0]]]]
    set leakage_1 [dict get $static power_[state_index $states [dict merge $sides [dict create $true_pin 1]]]]
    set true_wire [string tolower $out_true]
    set complement_wire [string tolower $out_complement]
    set point [dict create \
        delay_1 [expr {$out_1 - $in_1}] \
        delay_2 [expr {$out_2 - $in_2}] \
        true_transition_1 [expr {abs([set ${true_wire}_t80_1] - [set ${true_wire}_t20_1])}] \
        true_transition_2 [expr {abs([set ${true_wire}_t80_2] - [set ${true_wire}_t20_2])}] \
        complement_transition_1 [expr {abs([set ${complement_wire}_t80_1] - [set ${complement_wire}_t20_1])}] \
        complement_transition_2 [expr {abs([set ${complement_wire}_t80_2] - [set ${complement_wire}_t20_2])}] \
        energy_1 [expr {-$vdd * $supply_1 - $leakage_1 * $window_1 - $load * 1e-12 * $vdd * $vdd}] \
        energy_2 [expr {-$vdd * $supply_2 - $leakage_0 * $window_2 - $load * 1e-12 * $vdd * $vdd}] \
        true_capacitance_1 [expr {abs($charge_true_1) / $swing}] \
        true_capacitance_2 [expr {abs($charge_true_2) / $swing}] \
        complement_capacitance_1 [expr {abs($charge_complement_1) / $swing}] \
        complement_capacitance_2 [expr {abs($charge_complement_2) / $swing}] \
    ]
    dict for {name value} $point {
        if {[string match delay_* $name] && $value <= 0} {
            error "characterise: $key: $name is $value s, not positive"
        }
    }
    return $point
}

# The output transitions of a grid that lie past its largest slew, which
# STA would have to extrapolate when this cell drives another.
proc mcml::characterise::uncovered {points} {
    set largest [lindex [dict keys $points] end]
    set past {}
    dict for {slew row} $points {
        dict for {load point} $row {
            foreach figure {true_transition_1 true_transition_2 complement_transition_1 complement_transition_2} {
                set value [expr {[dict get $point $figure] * 1e9}]
                if {$value > $largest} {
                    lappend past [format "%s is %.4f ns at %s ns and %s pF" $figure $value $slew $load]
                }
            }
        }
    }
    return $past
}

proc mcml::characterise::state_index {states state} {
    set index 0
    foreach candidate $states {
        set same 1
        dict for {pin bit} $state {
            if {[dict get $candidate $pin] != $bit} {
                set same 0
                break
            }
        }
        if {$same} {
            return $index
        }
        incr index
    }
    error "characterise: no static state $state"
}
