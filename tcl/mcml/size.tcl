# The sizing loop of Section 3.6 of the thesis, against ngspice (doc/sizing.rst)

namespace eval mcml::size {
    # the required delay over the floor at 2*Lmin, at the slower of the two
    # slow corners, until the latch's stage delay is known
    variable margin 0.25

    # pair lengths from 2*Lmin toward Lmin
    variable lengths {0.26 0.24 0.22 0.20 0.18 0.16 0.14 0.13}

    # densities tried across the library's pair range, fastest first
    variable density_steps 6

    # Load segments, most current first. Tail and lower devices take whole
    # fingers of the replica's widths, since 2.4 um tail fingers lost 6% of
    # the tail current at ss, -40 C, so only counts that give whole fingers
    # are on the grid.
    variable segments {1 2 3 4 6 8 12 24}

    # points per sizing
    variable steps 60

    # delay deck's half period, in estimated delays and in steps
    variable window_delays 40
    variable window_steps 400
}

# Conditions

# A condition's name from its corner and temperature, as in sizes/stage_delay.tcl.
proc mcml::size::condition_name {corner temp} {
    regsub {_[^_]+$} [dict get $corner name] "" stem
    set temp [expr {$temp == round($temp) ? int(round($temp)) : $temp}]
    return [format "%s_%sC" $stem [string map {- m} $temp]]
}

# Every locked corner, and each corner's process and supply at every
# temperature of a spec row's 'at'.
proc mcml::size::conditions {config} {
    set corners [mcml::characterise::corners $config]
    set temps {}
    if {[dict exists $config spec]} {
        foreach row [dict get $config spec] {
            if {[dict exists $row at temp]} {
                foreach temp [dict get $row at temp] {
                    if {![string is double -strict $temp]} {
                        error "size: spec row [dict get $row name] has a temperature '$temp' that is not a number"
                    }
                    if {$temp ni $temps} {
                        lappend temps $temp
                    }
                }
            }
        }
    }
    set result [dict create]
    foreach corner $corners {
        set name [condition_name $corner [dict get $corner temp]]
        if {[dict exists $result $name]} {
            error "size: two locked corners make the condition $name"
        }
        dict set corner name $name
        dict set corner locked 1
        dict set result $name $corner
    }
    foreach corner $corners {
        foreach temp $temps {
            set name [condition_name $corner $temp]
            if {![dict exists $result $name]} {
                dict set corner name $name
                dict set corner temp $temp
                dict set corner locked 0
                dict set result $name $corner
            }
        }
    }
    return [dict values $result]
}

# Limits from the specification's rows
proc mcml::size::limits {config} {
    set rows [dict create]
    if {[dict exists $config spec]} {
        foreach row [dict get $config spec] {
            dict set rows [dict get $row name] $row
        }
    }
    set limits [dict create]
    foreach {key row} {nm0 nm0 nm1 nm1 cmrr cmrr headroom headroom_buf_tail swing swing_buf} {
        if {![dict exists $rows $row min]} {
            error "size: the specification has no row '$row' with a min"
        }
        set value [dict get $rows $row min]
        if {![string is double -strict $value]} {
            error "size: the min of '$row' is not a number"
        }
        dict set limits $key $value
    }
    return $limits
}

# Candidate sizes

# Fingers of at most 'largest' um. Each is a multiple of 10 nm, since a
# finger on the 5 nm grid alone broke the extracted device's match.
proc mcml::size::fingers {width largest length {even 0}} {
    set count [expr {int(ceil($width / $largest - 1e-9))}]
    if {$even && $count % 2} {
        incr count
    }
    set finger [expr {round($width / $count * 100.0) / 100.0}]
    mcml::check_mos "a device of $width um" $finger $length
    return [dict create nf $count w $finger l $length]
}

# Whole fingers of the replica's width
proc mcml::size::whole {width finger length what} {
    set count [expr {round($width / $finger)}]
    if {$count < 1 || abs($count * $finger - $width) > 0.001 * $width} {
        error "size: $what is [format %.4g $width] um wide, not a whole number of the replica's $finger um fingers"
    }
    mcml::check_mos $what $finger $length
    return [dict create nf $count w $finger l $length]
}

# Sizes of one point; density in uA/um of one side
proc mcml::size::candidate {library sizing length density segments} {
    set replica [dict get $library replica]
    set load [dict get $replica load]
    set current [expr {[dict get $replica current] * [dict get $load segments] / double($segments)}]
    set microamps [expr {$current * 1e6}]
    set largest [dict get $sizing fingers]
    if {![dict exists $largest pair]} {
        error "size: the cell's sizing table gives no widest pair finger"
    }

    set devices [dict create]
    dict set devices [dict get $sizing pair] \
        [fingers [expr {$microamps / $density}] [dict get $largest pair] $length 1]
    foreach name [dict get $sizing lower] {
        dict set devices $name [whole [expr {$microamps / [dict get $library lower density]}] \
            [dict get $mcml::replica_fingers lower] [dict get $library pair length] "the $name device"]
    }
    dict set devices tail [whole [expr {$microamps / [dict get $library tail density]}] \
        [dict get $mcml::replica_fingers tail] [dict get $library tail length] "the tail"]

    set sizes [dict create file "the point L $length um, $density uA/um, $segments segments" \
        current $current devices $devices provisional "" \
        load [dict create kind rppd w [dict get $load w] l [dict get $load l] segments $segments]]
    mcml::sizes::check_tail $sizes $library
    foreach name [dict get $sizing lower] {
        mcml::sizes::check_lower $sizes $name $library
    }
    return $sizes
}

# Wiring

# Wiring capacitance of each net, whatever the other end of each capacitor
proc mcml::size::wiring {path} {
    if {![file readable $path]} {
        error "size: cannot read the extracted netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [dict create]
    set found 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*c} $line]} {
            continue
        }
        if {[llength $line] < 4} {
            error "size: $path: a capacitor line without a value: '$line'"
        }
        lassign $line name a b value
        set farads [number_of $value]
        if {$farads eq ""} {
            error "size: $path: capacitor $name has the value '$value', not a number"
        }
        foreach net [list [string tolower $a] [string tolower $b]] {
            dict set result $net [expr {[dict exists $result $net] ? [dict get $result $net] + $farads : $farads}]
        }
        incr found
    }
    if {!$found} {
        error "size: $path has no wiring capacitance"
    }
    return $result
}

# A SPICE number, or "" if it is none
proc mcml::size::number_of {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        return ""
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# Schematic with the layout's wiring lumped to VSS
proc mcml::size::subckt {cell sizes wiring} {
    set ports [${cell}::ports]
    set devices [${cell}::devices $sizes]
    set nets {}
    foreach device $devices {
        foreach net [lindex $device 2] {
            if {$net ni $nets && $net ni {VDD VSS VN}} {
                lappend nets $net
            }
        }
    }
    set text [mcml::schematic $cell $ports $devices]
    set caps {}
    foreach net $nets {
        set key [string tolower $net]
        if {[dict exists $wiring $key]} {
            lappend caps "Cwire_$net $net VSS [format %.6g [dict get $wiring $key]]"
        }
    }
    if {[llength $caps]} {
        set text [string map [list ".ENDS $cell" "[join $caps \n]\n.ENDS $cell"] $text]
    }
    return $text
}

# Measuring a point

# Bench text with $ROOT includes resolved, as signoff does
proc mcml::size::bench_text {root path substitutions} {
    set channel [open [file join $root $path] r]
    set text [read $channel]
    close $channel
    set text [string map $substitutions $text]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+\$ROOT/(\S+)\s*$} $line -> file]} {
            set line ".include [file join $root $file]"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Operating point at every condition; NM, gain, CMRR and delay at the locked corners
proc mcml::size::decks {context sizes} {
    variable window_delays
    variable window_steps
    dict with context {}
    set subckt [subckt $cell $sizes $wiring]
    set pair [dict get $sizes devices [dict get $sizing pair]]
    # window from a generous delay estimate
    set width [expr {[dict get $pair nf] * [dict get $pair w]}]
    set estimate [expr {0.69 * $swing / [dict get $sizes current] * (4 * 3e-15 * $width + 20e-15)}]
    set half [expr {$window_delays * $estimate}]
    set timing [list @SWING@ $swing @HALF@ [format %.4g $half] @RAMP@ [format %.4g [expr {$half / 40}]] \
        @STEP@ [format %.4g [expr {$half / $window_steps}]]]
    set runs [dict create]
    foreach condition $conditions {
        set name [dict get $condition name]
        set head [mcml::characterise::header $condition "$cell at [dict get $sizes file], $name"]
        set benches [list operating [dict get $sizing operating]]
        if {[dict get $condition locked]} {
            foreach bench [dict get $sizing benches] {
                lappend benches $bench benches/$bench.sp
            }
            lappend benches delay [dict get $sizing delay]
        }
        foreach {bench path} $benches {
            dict set runs $name.$bench "$head\n$subckt\n[bench_text $root $path $timing]\n"
        }
    }
    return $runs
}

# name -> values of every 'name = value' line
proc mcml::size::printed {output run} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([a-z][a-z_0-9]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![mcml::sizes::finite $value]} {
                error "size: $run printed '$name = $value', not a number"
            }
            dict lappend values $name $value
        }
    }
    return $values
}

# Least value of each name, which must be there
proc mcml::size::least {values names run} {
    set result [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "size: $run printed no '$name'"
        }
        dict set result $name [tcl::mathfunc::min {*}[dict get $values $name]]
    }
    return $result
}

# Figures of each deck
proc mcml::size::bench_figures {bench} {
    switch -- $bench {
        operating {return {tail_mv series_mv follower_mv sink_mv pair_mv vth_mv swing_mv}}
        noise_margin {return {nm0_ratio nm1_ratio}}
        gain {return {av}}
        cmrr {return {ratio}}
        delay {return {delay_ps rise_ps fall_ps drift}}
    }
    error "size: no figures are known for the bench '$bench'"
}

# condition -> figure -> value of one point, from ngspice
proc mcml::size::measure {context point} {
    dict with context {}
    set sizes [candidate $library $sizing [dict get $point length] [dict get $point density] \
        [dict get $point segments]]
    set runs [decks $context $sizes]
    set tag [format "L%s_d%s_s%s" [dict get $point length] [dict get $point density] [dict get $point segments]]
    set outputs [mcml::characterise::run_all $runs [file join $folder $tag] $jobs]
    set result [dict create]
    foreach run [lsort [dict keys $runs]] {
        lassign [split $run .] name bench
        set values [least [printed [dict get $outputs $run] $run] [bench_figures $bench] $run]
        if {$bench eq "cmrr"} {
            set values [dict create cmrr [dict get $values ratio]]
        }
        foreach {key value} $values {
            dict set result $name $key $value
        }
    }
    return $result
}

# The measuring context of a cell under a configuration, with the wiring
# of its extracted layout where one exists
proc mcml::size::context {root config cell folder} {
    set configuration [mcml::characterise::configuration $config]
    set library [mcml::library]
    set extracted [file join $root build extracted $cell.spice]
    set wiring [dict create]
    if {[file exists $extracted]} {
        set wiring [wiring $extracted]
    }
    return [dict create cell $cell sizing [set ::${cell}::sizing] library $library \
        conditions [conditions $configuration] limits [limits $configuration] wiring $wiring \
        wired [file exists $extracted] swing [dict get $library swing] root $root \
        folder $folder jobs [mcml::characterise::jobs]]
}

# Judging

# Broken constraints as {figure condition value limit short}, 'short' in the
# figure's unit. Delay is judged only when 'required' is given.
proc mcml::size::judge {figures conditions limits swing {required ""}} {
    set broken {}
    foreach condition $conditions {
        set name [dict get $condition name]
        if {![dict exists $figures $name]} {
            error "size: no figures at $name"
        }
        set checks [list \
            tail_mv [dict get $limits headroom] min \
            series_mv [dict get $limits headroom] min \
            follower_mv [dict get $limits headroom] min \
            sink_mv [dict get $limits headroom] min \
            vth_mv [expr {1000.0 * $swing}] above \
            swing_mv [expr {1000.0 * [dict get $limits swing]}] min]
        if {[dict get $condition locked]} {
            lappend checks nm0_ratio [dict get $limits nm0] min nm1_ratio [dict get $limits nm1] min \
                cmrr [dict get $limits cmrr] min
            if {$required ne ""} {
                lappend checks delay_ps $required max
            }
        }
        foreach {figure limit sense} $checks {
            if {![dict exists $figures $name $figure]} {
                error "size: no '$figure' at $name"
            }
            set value [dict get $figures $name $figure]
            if {![mcml::sizes::finite $value]} {
                error "size: '$figure' at $name is '$value', not a number"
            }
            switch -- $sense {
                min {set short [expr {$limit - $value}]; set bad [expr {$value < $limit}]}
                above {set short [expr {$limit - $value}]; set bad [expr {$value <= $limit}]}
                max {set short [expr {$value - $limit}]; set bad [expr {$value > $limit}]}
            }
            if {$bad} {
                lappend broken [list $figure $name $value $limit $short]
            }
        }
    }
    return $broken
}

# Largest shortfall of each constraint, the first of equals
proc mcml::size::worst {broken} {
    set result [dict create]
    foreach item $broken {
        set key [lindex $item 0]
        if {![dict exists $result $key] || [lindex $item 4] > [lindex [dict get $result $key] 4]} {
            dict set result $key $item
        }
    }
    return [dict values $result]
}

# Worst value of a figure over the locked conditions, as {value condition}
proc mcml::size::worst_of {figures conditions figure sense} {
    set best ""
    foreach condition $conditions {
        if {![dict get $condition locked]} {
            continue
        }
        set name [dict get $condition name]
        if {![dict exists $figures $name $figure]} {
            error "size: no '$figure' at $name"
        }
        set value [dict get $figures $name $figure]
        if {$best eq "" || ($sense eq "max" ? $value > [lindex $best 0] : $value < [lindex $best 0])} {
            set best [list $value $name]
        }
    }
    if {$best eq ""} {
        error "size: no locked condition"
    }
    return $best
}

# The search

proc mcml::size::point {length density segments} {
    return [dict create length $length density $density segments $segments]
}

proc mcml::size::measured {stateVar point} {
    upvar 1 $stateVar state
    set key [list [dict get $point length] [dict get $point density] [dict get $point segments]]
    if {[dict exists $state cache $key]} {
        return [dict get $state cache $key]
    }
    if {[dict get $state count] >= [dict get $state steps]} {
        error "size: the loop stopped after [dict get $state steps] points without a result"
    }
    dict incr state count
    set figures [{*}[dict get $state measure] $point]
    dict set state cache $key $figures
    return $figures
}

# Densities, fastest first
proc mcml::size::densities {library} {
    variable density_steps
    lassign [dict get $library pair density] low high
    set result {}
    for {set i 0} {$i < $density_steps} {incr i} {
        set value [expr {$density_steps == 1 ? $high : $high - ($high - $low) * $i / ($density_steps - 1.0)}]
        lappend result [expr {round($value * 1000.0) / 1000.0}]
    }
    return $result
}

# The first density whose point at the replica's current breaks nothing but
# delay, as {density ""}, or {"" broken} from the last one tried
proc mcml::size::fastest_density {stateVar length} {
    upvar 1 $stateVar state
    set broken {}
    foreach density [dict get $state densities] {
        set figures [measured state [point $length $density [dict get $state reference]]]
        set broken [judge $figures [dict get $state conditions] [dict get $state limits] [dict get $state swing]]
        if {![llength $broken]} {
            return [list $density {}]
        }
    }
    return [list "" $broken]
}

# Floor at each locked condition, t = floor + b/I_S through the two largest currents
proc mcml::size::floor_at {stateVar length density} {
    upvar 1 $stateVar state
    lassign [lrange [dict get $state segments] 0 1] first second
    set high [measured state [point $length $density $first]]
    set low [measured state [point $length $density $second]]
    # currents go as one over the segments
    set floors [dict create]
    foreach condition [dict get $state conditions] {
        if {![dict get $condition locked]} {
            continue
        }
        set name [dict get $condition name]
        set t1 [dict get $high $name delay_ps]
        set t2 [dict get $low $name delay_ps]
        set i1 [expr {1.0 / $first}]
        set i2 [expr {1.0 / $second}]
        dict set floors $name [expr {($i1 * $t1 - $i2 * $t2) / ($i1 - $i2)}]
    }
    return $floors
}

# Least current that meets every constraint, by bisection; segments or ""
proc mcml::size::least_current {stateVar length density required} {
    upvar 1 $stateVar state
    set grid [lreverse [dict get $state segments]]
    # least current first
    set low 0
    set high [expr {[llength $grid] - 1}]
    set top [measured state [point $length $density [lindex $grid $high]]]
    if {[llength [judge $top [dict get $state conditions] [dict get $state limits] [dict get $state swing] $required]]} {
        return ""
    }
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        set figures [measured state [point $length $density [lindex $grid $middle]]]
        if {[llength [judge $figures [dict get $state conditions] [dict get $state limits] [dict get $state swing] $required]]} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return [lindex $grid $low]
}

# 'measure' takes a point and returns its figures. Without 'required' (ps)
# the required delay is the floor at the first length plus the margin.
proc mcml::size::search {measure library conditions limits {required ""} {lengths ""} {segments ""} {densities ""}} {
    variable margin
    variable steps
    if {$lengths eq ""} {
        set lengths $mcml::size::lengths
    }
    if {$segments eq ""} {
        set segments $mcml::size::segments
    }
    if {$densities eq ""} {
        set densities [mcml::size::densities $library]
    }
    set reference [dict get $library replica load segments]
    if {$reference ni $segments} {
        error "size: the replica's $reference segments are not on the load grid '$segments'"
    }
    set state [dict create measure $measure cache {} count 0 steps $steps conditions $conditions lengths $lengths \
        limits $limits swing [dict get $library swing] segments $segments densities $densities \
        reference $reference]

    set result [dict create floors {} lengths {} shortened 0 required_from ""]
    set last_broken {}
    foreach length $lengths {
        lassign [fastest_density state $length] density broken
        if {$density eq ""} {
            set last_broken $broken
            dict set result lengths $length [dict create density "" broken [worst $broken]]
            continue
        }
        set floors [floor_at state $length $density]
        dict set result floors $length $floors
        dict set result lengths $length [dict create density $density]
        if {$required eq ""} {
            set slow [slow_floor $conditions $floors]
            set required [expr {[lindex $slow 0] * (1.0 + $margin)}]
            dict set result required_from [list floor [lindex $slow 0] condition [lindex $slow 1] \
                margin $margin length $length]
        }
        set chosen [least_current state $length $density $required]
        if {$chosen ne ""} {
            dict set result shortened [expr {$length != [lindex $lengths 0]}]
            return [finish $result state $length $density $chosen $required 0]
        }
    }
    if {$required eq ""} {
        # no length had a density that meets the other constraints
        error "size: no point meets the constraints other than delay: [describe [worst $last_broken]]"
    }
    # below the floor at every length: the fastest point that meets every
    # other constraint, at the shortest length that has a density meeting
    # them, from the most current down; failure if none does
    set broken $last_broken
    foreach length [lreverse $lengths] {
        set density [dict get $result lengths $length density]
        if {$density eq ""} {
            continue
        }
        foreach fastest $segments {
            set figures [measured state [point $length $density $fastest]]
            set broken [judge $figures $conditions $limits [dict get $library swing]]
            if {![llength $broken]} {
                dict set result shortened [expr {$length != [lindex $lengths 0]}]
                return [finish $result state $length $density $fastest $required 1]
            }
        }
        break
    }
    error "size: no point meets the constraints other than delay: [describe [worst $broken]]"
}

# Greatest floor of the locked ss corners, as {floor condition}
proc mcml::size::slow_floor {conditions floors} {
    set best ""
    foreach condition $conditions {
        if {![dict get $condition locked] || [dict get $condition process] ne "ss"} {
            continue
        }
        set name [dict get $condition name]
        set value [dict get $floors $name]
        if {$best eq "" || $value > [lindex $best 0]} {
            set best [list $value $name]
        }
    }
    if {$best eq ""} {
        error "size: no locked corner of the slow process to take the required delay from"
    }
    return $best
}

proc mcml::size::finish {result stateVar length density segments required short} {
    upvar 1 $stateVar state
    # floor at Lmin for the record
    set last [lindex [dict get $state lengths] end]
    if {![dict exists $result lengths $last]} {
        lassign [fastest_density state $last] fastest broken
        if {$fastest eq ""} {
            dict set result lengths $last [dict create density "" broken [worst $broken]]
        } else {
            dict set result lengths $last [dict create density $fastest]
            dict set result floors $last [floor_at state $last $fastest]
        }
    }
    set figures [measured state [point $length $density $segments]]
    set worst [worst_of $figures [dict get $state conditions] delay_ps max]
    dict set result point [point $length $density $segments]
    dict set result figures $figures
    dict set result required $required
    dict set result delay $worst
    dict set result shortfall [expr {$short ? max(0.0, [lindex $worst 0] - $required) : 0.0}]
    dict set result steps [dict get $state count]
    dict set result binding [binding $figures [dict get $state conditions] [dict get $state limits] \
        [dict get $state swing] $required]
    return $result
}

# Constraint with the least room, as a share of its limit
proc mcml::size::binding {figures conditions limits swing required} {
    set room ""
    foreach condition $conditions {
        set name [dict get $condition name]
        set checks [list tail_mv [dict get $limits headroom] min series_mv [dict get $limits headroom] min \
            follower_mv [dict get $limits headroom] min sink_mv [dict get $limits headroom] min \
            vth_mv [expr {1000.0 * $swing}] min swing_mv [expr {1000.0 * [dict get $limits swing]}] min]
        if {[dict get $condition locked]} {
            lappend checks nm0_ratio [dict get $limits nm0] ratio nm1_ratio [dict get $limits nm1] ratio \
                cmrr [dict get $limits cmrr] ratio delay_ps $required max
        }
        foreach {figure limit sense} $checks {
            set value [dict get $figures $name $figure]
            switch -- $sense {
                max {set share [expr {($limit - $value) / abs($limit)}]}
                default {set share [expr {($value - $limit) / abs($limit)}]}
            }
            if {$room eq "" || $share < [lindex $room 5]} {
                set room [list $figure $name $value $limit [expr {$sense eq "max" ? $limit - $value : $value - $limit}] $share]
            }
        }
    }
    return [lrange $room 0 4]
}

proc mcml::size::describe {broken} {
    set words {}
    foreach item [lsort -real -decreasing -index 4 $broken] {
        lassign $item figure name value limit short
        lappend words [format "%s %.4g at %s against %.4g, short by %.3g" $figure $value $name $limit $short]
    }
    return [join $words "; "]
}

# The sizes file

proc mcml::size::sizes_text {cell sizes result conditions source} {
    set lines [list "# generated by mcml::size ($source); do not edit"]
    lappend lines "# $cell sized by the loop of Section 3.6 of the thesis at the library swing (doc/sizing.rst)"
    set point [dict get $result point]
    set from [dict get $result required_from]
    if {$from ne ""} {
        lappend lines [format "required %.1f floor %.1f at %s margin %g" [dict get $result required] \
            [dict get $from floor] [dict get $from condition] [dict get $from margin]]
    } else {
        lappend lines [format "required %.1f given" [dict get $result required]]
    }
    lappend lines [format "pair_length %s shortened %s" [dict get $point length] \
        [expr {[dict get $result shortened] ? "yes" : "no"}]]
    lappend lines [format "shortfall %.1f" [dict get $result shortfall]]
    lassign [dict get $result binding] figure name value limit room
    lappend lines [format "binding %s %s %.4g %.4g" $figure $name $value $limit]
    lappend lines ""
    lappend lines "current [format %.6g [dict get $sizes current]]"
    foreach name [lsort [dict keys [dict get $sizes devices]]] {
        set device [dict get $sizes devices $name]
        lappend lines "device $name nf [dict get $device nf] w [dict get $device w] l [dict get $device l]"
    }
    set load [dict get $sizes load]
    lappend lines "load rppd w [dict get $load w] l [dict get $load l] segments [dict get $load segments]"
    lappend lines ""
    lappend lines "# the loop's figures at this point, on the schematic with the layout's wiring"
    foreach condition $conditions {
        set name [dict get $condition name]
        set words [list measured $name]
        dict for {key value} [dict get $result figures $name] {
            lappend words $key [format %.4g $value]
        }
        lappend lines [join $words]
    }
    lappend lines ""
    lappend lines "# delay floors in ps as the current grows, at the fastest density of each length"
    lappend lines "# measured, or the constraint that no density of the library's range meets"
    dict for {length measured} [dict get $result lengths] {
        if {[dict get $measured density] eq ""} {
            lassign [lindex [lsort -real -decreasing -index 4 [dict get $measured broken]] 0] figure name value limit
            lappend lines [format "floor %s none %s %s %.4g %.4g" $length $figure $name $value $limit]
            continue
        }
        set words [list floor $length density [dict get $measured density]]
        dict for {name value} [dict get $result floors $length] {
            lappend words $name [format %.1f $value]
        }
        lappend lines [join $words]
    }
    return "[join $lines \n]\n"
}
