# Liberty and Verilog views from the characteriser's results

namespace eval mcml::liberty {
    # the grid point whose delays go into the Verilog specify blocks, by
    # index: 100 ps and 25 fF
    variable specify_point {1 2}
}

proc mcml::liberty::number {value} {
    return [format %.5f $value]
}

proc mcml::liberty::row {values} {
    set text {}
    foreach value $values {
        lappend text [number $value]
    }
    return "\"[join $text {, }]\""
}

# A table of one figure of a grid, slews by loads; 'scale' turns SI into library units.
proc mcml::liberty::table {kind template points figure scale indent} {
    set rows {}
    dict for {slew row} $points {
        set values {}
        dict for {load point} $row {
            lappend values [expr {[dict get $point $figure] * $scale}]
        }
        lappend rows [row $values]
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind ($template) \{"]
    lappend lines "$pad  index_1 ([row [dict keys $points]]);"
    lappend lines "$pad  index_2 ([row [dict keys [lindex [dict values $points] 0]]]);"
    lappend lines "$pad  values ( \\"
    set last [expr {[llength $rows] - 1}]
    set index 0
    foreach text $rows {
        lappend lines "$pad    $text[expr {$index < $last ? ", \\" : " \\"}]"
        incr index
    }
    lappend lines "$pad  );" "$pad\}"
    return $lines
}

# Which edge of the run moves an output wire up: edge 1 is the input pair
# rising, edge 2 it falling.
proc mcml::liberty::rising_edge {arc wire} {
    set follows [dict get $arc follows]
    set true_output [expr {$wire eq [lindex [dict get $arc output_pair] 0]}]
    return [expr {$follows == $true_output ? 1 : 2}]
}

proc mcml::liberty::timing {arc points input output} {
    set rise [rising_edge $arc $output]
    set fall [expr {3 - $rise}]
    set side [expr {$output eq [lindex [dict get $arc output_pair] 0] ? "true" : "complement"}]
    set positive [expr {[rising_edge $arc $output] == ($input eq [lindex [dict get $arc pair] 0] ? 1 : 2)}]
    set lines [list "      timing () \{" \
        "        related_pin : \"$input\";" \
        "        timing_sense : [expr {$positive ? "positive_unate" : "negative_unate"}];" \
        "        timing_type : combinational;"]
    lappend lines {*}[table cell_rise delay_template $points delay_$rise 1e9 8]
    lappend lines {*}[table rise_transition delay_template $points ${side}_transition_$rise 1e9 8]
    lappend lines {*}[table cell_fall delay_template $points delay_$fall 1e9 8]
    lappend lines {*}[table fall_transition delay_template $points ${side}_transition_$fall 1e9 8]
    lappend lines "      \}"
    return $lines
}

# MCML draws the same current in every state, so the supplies give no energy
# per edge beyond the static power. A power tool charges C·VDD²/2 to each
# output wire per edge, so the internal energy is negative by that much and
# the tool's total comes out at the static power.
proc mcml::liberty::internal_power {arc points input output} {
    set rise [rising_edge $arc $output]
    set fall [expr {3 - $rise}]
    set lines [list "      internal_power () \{" "        related_pin : \"$input\";"]
    lappend lines {*}[table rise_power energy_template $points energy_$rise 1e12 8]
    lappend lines {*}[table fall_power energy_template $points energy_$fall 1e12 8]
    lappend lines "      \}"
    return $lines
}

proc mcml::liberty::condition {state pairs} {
    set terms {}
    foreach pair $pairs {
        lassign $pair true complement
        if {[dict get $state $true]} {
            lappend terms $true !$complement
        } else {
            lappend terms !$true $complement
        }
    }
    return [join $terms &]
}

proc mcml::liberty::header {corner slews loads} {
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set lines [list \
        "library (sg13g2_mcml_$name) \{" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1mA\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  leakage_power_unit : \"1nW\";" \
        "  capacitive_load_unit (1, pf);" \
        "  nom_process : 1;" \
        "  nom_voltage : $vdd;" \
        "  nom_temperature : $temp;" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    voltage : $vdd;" \
        "    temperature : $temp;" \
        "  \}" \
        "  default_operating_conditions : $name;" \
        "  voltage_map (VDD, $vdd);" \
        "  voltage_map (VSS, 0);"]
    foreach edge {rise fall} {
        lappend lines "  input_threshold_pct_$edge : 50;" "  output_threshold_pct_$edge : 50;" \
            "  slew_lower_threshold_pct_$edge : 20;" "  slew_upper_threshold_pct_$edge : 80;"
    }
    lappend lines "  slew_derate_from_library : 1;" \
        "  default_max_transition : [number [lindex $slews end]];"
    foreach {template variable} {delay_template input_net_transition energy_template input_transition_time} {
        set kind [expr {$template eq "delay_template" ? "lu_table_template" : "power_lut_template"}]
        lappend lines "  $kind ($template) \{" \
            "    variable_1 : $variable;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 ([row $slews]);" \
            "    index_2 ([row $loads]);" \
            "  \}"
    }
    return $lines
}

# cells: list of dicts (name area pairs outputs); results: cell -> corner results
proc mcml::liberty::write {corner cells results source} {
    set name [dict get $corner name]
    set first [lindex $cells 0]
    set sample [lindex [dict values [dict get $results [dict get $first name] $name arcs]] 0]
    set points [dict get $sample points]
    set lines [list "/* sg13g2_mcml at $name, generated by mcml::liberty from $source; do not edit */"]
    lappend lines {*}[header $corner [dict keys $points] [dict keys [lindex [dict values $points] 0]]]

    foreach cell $cells {
        set cell_name [dict get $cell name]
        set result [dict get $results $cell_name $name]
        set pairs [dict get $cell pairs]
        set states [mcml::characterise::states $pairs]
        set static [dict get $result static]
        set arcs [dict values [dict get $result arcs]]

        lappend lines "  cell ($cell_name) \{" "    area : [dict get $cell area];"
        set total 0.0
        set index 0
        set leakage {}
        foreach state $states {
            set power [expr {[dict get $static power_$index] * 1e9}]
            set total [expr {$total + $power}]
            lappend leakage "    leakage_power () \{" \
                "      when : \"[condition $state $pairs]\";" \
                "      value : [number $power];" "    \}"
            incr index
        }
        lappend lines "    cell_leakage_power : [number [expr {$total / [llength $states]}]];" {*}$leakage
        lappend lines "    pg_pin (VDD) \{" "      voltage_name : VDD;" "      pg_type : primary_power;" "    \}" \
            "    pg_pin (VSS) \{" "      voltage_name : VSS;" "      pg_type : primary_ground;" "    \}"

        # input pins: charge over swing on the first grid point of their first arc
        foreach pair $pairs {
            set item [first_arc $arcs $pair]
            set corner_point [first_point [dict get $item points]]
            foreach pin $pair side {true complement} {
                set up [expr {$side eq "true" ? 1 : 2}]
                set rise [expr {[dict get $corner_point ${side}_capacitance_$up] * 1e12}]
                set fall [expr {[dict get $corner_point ${side}_capacitance_[expr {3 - $up}]] * 1e12}]
                lappend lines "    pin ($pin) \{" "      direction : input;" \
                    "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
                    "      capacitance : [number [expr {($rise + $fall) / 2.0}]];" \
                    "      rise_capacitance : [number $rise];" \
                    "      fall_capacitance : [number $fall];" "    \}"
            }
        }

        # bias pins: an input with its capacitance, averaged over the states, and no arc
        if {[dict exists $cell bias]} {
            foreach port [dict get $cell bias] {
                set total 0.0
                for {set index 0} {$index < [llength $states]} {incr index} {
                    set total [expr {$total + [dict get $static bias_${index}_[string tolower $port]]}]
                }
                lappend lines "    pin ($port) \{" "      direction : input;" \
                    "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
                    "      capacitance : [number [expr {$total / [llength $states] * 1e12}]];" "    \}"
            }
        }

        # output pins
        set loads [dict keys [lindex [dict values [dict get [lindex $arcs 0] points]] 0]]
        foreach output [dict get $cell outputs] {
            lassign $output out_true out_complement function
            foreach wire [list $out_true $out_complement] {
                set text [expr {$wire eq $out_true ? $function : "!($function)"}]
                lappend lines "    pin ($wire) \{" "      direction : output;" \
                    "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
                    "      function : \"$text\";" "      max_capacitance : [number [lindex $loads end]];"
                foreach item $arcs {
                    set arc [dict get $item arc]
                    if {[dict get $arc output_pair] ne [list $out_true $out_complement]} {
                        continue
                    }
                    foreach input [dict get $arc pair] {
                        lappend lines {*}[timing $arc [dict get $item points] $input $wire]
                    }
                    if {$wire eq $out_true} {
                        lappend lines {*}[internal_power $arc [dict get $item points] [lindex [dict get $arc pair] 0] $wire]
                    }
                }
                lappend lines "    \}"
            }
        }
        lappend lines "  \}"
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc mcml::liberty::first_arc {arcs pair} {
    foreach item $arcs {
        if {[dict get $item arc pair] eq $pair} {
            return $item
        }
    }
    error "liberty: no arc starts at [join $pair /]"
}

proc mcml::liberty::first_point {points} {
    return [lindex [dict values [lindex [dict values $points] 0]] 0]
}

proc mcml::liberty::point {points index} {
    lassign $index slew load
    return [lindex [dict values [lindex [dict values $points] $slew]] $load]
}

# A Verilog model of a cell: x on every output while any input pair has two
# equal wires, and the path delays of one grid point of one corner. Bias
# pins are inputs with no function and no path, as in the LEF and Liberty.
proc mcml::liberty::verilog {cell result source} {
    variable specify_point
    set name [dict get $cell name]
    set pairs [dict get $cell pairs]
    set inputs [concat {*}$pairs]
    if {[dict exists $cell bias]} {
        lappend inputs {*}[dict get $cell bias]
    }
    set outputs {}
    foreach output [dict get $cell outputs] {
        lappend outputs {*}[lrange $output 0 1]
    }
    set valid {}
    foreach pair $pairs {
        lappend valid "([lindex $pair 0] ^ [lindex $pair 1])"
    }
    set lines [list "// $name, generated by mcml::liberty from $source; do not edit" \
        "`timescale 1ns / 1ps" "`celldefine" \
        "module $name ([join [concat $inputs $outputs] {, }]);" \
        "  input [join $inputs {, }];" "  output [join $outputs {, }];" "" \
        "  wire valid = [join $valid { & }];" ""]
    foreach output [dict get $cell outputs] {
        lassign $output out_true out_complement function
        set expression [string map {! ~} $function]
        lappend lines "  assign $out_true = valid ? ($expression) : 1'bx;" \
            "  assign $out_complement = valid ? ~($expression) : 1'bx;"
    }
    lappend lines "" "  specify"
    foreach item [dict values [dict get $result arcs]] {
        set arc [dict get $item arc]
        set point [point [dict get $item points] $specify_point]
        foreach wire [dict get $arc output_pair] {
            set rise [rising_edge $arc $wire]
            set fall [expr {3 - $rise}]
            foreach input [dict get $arc pair] {
                lappend lines "    ($input => $wire) = ([format %.3f [expr {[dict get $point delay_$rise] * 1e9}]], [format %.3f [expr {[dict get $point delay_$fall] * 1e9}]]);"
            }
        }
    }
    lappend lines "  endspecify" "endmodule" "`endcelldefine"
    return "[join $lines \n]\n"
}

# Cell area from the SIZE of its LEF abstract.
proc mcml::liberty::area {lef} {
    if {![file readable $lef]} {
        error "liberty: cannot read $lef"
    }
    set channel [open $lef r]
    set text [read $channel]
    close $channel
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]
        || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "liberty: $lef has no SIZE"
    }
    return [format %.4f [expr {$width * $height}]]
}
