# ===========================================================================
# liberty.tcl: Liberty writer and reader of the datapath library
# ===========================================================================

# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------

proc char::number {value} {
    format %.6g $value
}

proc char::values_lines {indent rows} {
    set quoted {}
    foreach row $rows {
        set words {}
        foreach value $row {
            lappend words [char::number $value]
        }
        lappend quoted "\"[join $words {, }]\""
    }
    set pad [string repeat " " $indent]
    return "${pad}values ([join $quoted ", \\\n$pad        "]);"
}

proc char::table_group {indent kind template rows} {
    set pad [string repeat " " $indent]
    return [join [list "$pad$kind ($template) \{" \
        [char::values_lines [expr {$indent + 2}] $rows] "$pad\}"] \n]
}

proc char::scalar_group {indent kind value} {
    set pad [string repeat " " $indent]
    return "$pad$kind (scalar) \{ values (\"[char::number $value]\"); \}"
}

# Operating-condition name in the kit's style, such as ss_100C_1v60
proc char::condition_name {corner} {
    set temp [dict get $corner temp]
    if {$temp < 0} {
        set temp "n[format %g [expr {-$temp}]]"
    } else {
        set temp [format %03g $temp]
    }
    set volts [string map {. v} [format %.2f [dict get $corner vdd]]]
    return "[dict get $corner process]_${temp}C_$volts"
}

# Condition of a static state: the listed inputs high, the others low
proc char::state_when {inputs high} {
    set terms {}
    foreach pin $inputs {
        lappend terms [expr {$pin in $high ? $pin : "!$pin"}]
    }
    join $terms " & "
}

# pg_pin groups of the supply ports that a cell has
proc char::pg_pins {indent {supplies {VPWR VGND VPB VNB}}} {
    set pad [string repeat " " $indent]
    set lines {}
    foreach {pin type} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
        if {$pin in $supplies} {
            lappend lines "${pad}pg_pin ($pin) \{ pg_type : $type; voltage_name : $pin; \}"
        }
    }
    join $lines \n
}

# Text of one corner's library. RESULTS maps each cell to a dict with
# area, and for a cell with logic: pins, leakage, arcs, clock_arcs and,
# where it lacks a well port, supplies.
proc char::liberty_text {library corner cells results} {
    variable slews
    variable loads
    variable delay_level
    variable slew_low
    variable slew_high

    set vdd [dict get $corner vdd]
    set condition [char::condition_name $corner]
    set lines {}
    lappend lines "/* $library.lib: datapath slices at [dict get $corner name]," \
        "   written by char/char.tcl from the extracted netlists; do not edit */" ""
    lappend lines "library ($library) \{"
    lappend lines "  technology (cmos);" "  delay_model : table_lookup;"
    lappend lines "  time_unit : \"1ns\";" "  voltage_unit : \"1V\";" "  current_unit : \"1mA\";"
    lappend lines "  pulling_resistance_unit : \"1kohm\";" "  leakage_power_unit : \"1nW\";"
    lappend lines "  capacitive_load_unit (1, pf);" ""
    lappend lines "  nom_process : 1;" "  nom_voltage : $vdd;" "  nom_temperature : [dict get $corner temp];"
    lappend lines "  operating_conditions ($condition) \{" \
        "    process : 1;" "    voltage : $vdd;" "    temperature : [dict get $corner temp];" "  \}"
    lappend lines "  default_operating_conditions : $condition;"
    lappend lines "  voltage_map (VPWR, $vdd);" "  voltage_map (VGND, 0);" \
        "  voltage_map (VPB, $vdd);" "  voltage_map (VNB, 0);" ""
    set half  [expr {100 * $delay_level}]
    set lower [expr {100 * $slew_low}]
    set upper [expr {100 * $slew_high}]
    foreach edge {rise fall} {
        lappend lines "  input_threshold_pct_$edge : [char::number $half];"
        lappend lines "  output_threshold_pct_$edge : [char::number $half];"
        lappend lines "  slew_lower_threshold_pct_$edge : [char::number $lower];"
        lappend lines "  slew_upper_threshold_pct_$edge : [char::number $upper];"
    }
    lappend lines "  slew_derate_from_library : 1;"
    lappend lines "  default_max_transition : [lindex $slews end];" ""

    # one pair of templates for each load grid that a cell uses
    set index_1 [join [lmap value $slews {char::number $value}] ", "]
    set grids [list $loads {delay_grid energy_grid}]
    foreach cell $cells {
        if {[dict exists [dict get $results $cell] pins]
                && [char::cell_templates $cell] ni $grids} {
            lappend grids [char::cell_loads $cell] [char::cell_templates $cell]
        }
    }
    foreach {grid names} $grids {
        lassign $names delay energy
        set index_2 [join [lmap value $grid {char::number $value}] ", "]
        lappend lines "  lu_table_template ($delay) \{" \
            "    variable_1 : input_net_transition;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 (\"$index_1\");" "    index_2 (\"$index_2\");" "  \}"
        lappend lines "  power_lut_template ($energy) \{" \
            "    variable_1 : input_transition_time;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 (\"$index_1\");" "    index_2 (\"$index_2\");" "  \}"
    }

    foreach cell $cells {
        lappend lines "" {*}[char::cell_lines $cell [dict get $results $cell]]
    }
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc char::cell_lines {cell result} {
    variable slews
    set lines [list "  cell ($cell) \{" "    area : [dict get $result area];"]
    if {[dict exists $result supplies]} {
        lappend lines [char::pg_pins 4 [dict get $result supplies]]
    } else {
        lappend lines [char::pg_pins 4]
    }
    if {![dict exists $result pins]} {
        # tap and end slices: no signal pin, never chosen by synthesis
        lappend lines "    dont_use : true;" "    dont_touch : true;" "  \}"
        return $lines
    }

    set inputs [char::cell_get $cell inputs]
    set leakage [dict get $result leakage]
    set sum 0.0
    foreach value $leakage {
        set sum [expr {$sum + $value}]
    }
    lappend lines "    cell_leakage_power : [char::number [expr {$sum / [llength $leakage]}]];"
    foreach state [char::cell_get $cell leakage] value $leakage {
        lappend lines "    leakage_power () \{" \
            "      when : \"[char::state_when $inputs $state]\";" \
            "      value : [char::number $value];" \
            "      related_pg_pin : VPWR;" "    \}"
    }

    foreach pin $inputs {
        set info [dict get $result pins $pin]
        lappend lines "    pin ($pin) \{" "      direction : input;"
        foreach key {capacitance rise_capacitance fall_capacitance} {
            lappend lines "      $key : [char::number [dict get $info $key]];"
        }
        lappend lines "      max_transition : [lindex $slews end];"
        lappend lines "      related_power_pin : VPWR;" "      related_ground_pin : VGND;"
        lappend lines "      internal_power () \{" \
            [char::scalar_group 8 rise_power [dict get $info rise_energy]] \
            [char::scalar_group 8 fall_power [dict get $info fall_energy]] "      \}"
        lappend lines "    \}"
    }

    set clock [char::cell_get $cell clock]
    set loads [char::cell_loads $cell]
    lassign [char::cell_templates $cell] delay_grid energy_grid
    set sense [expr {[char::cell_get $cell invert] ? "negative_unate" : "positive_unate"}]
    foreach entry [char::cell_get $cell outputs] {
        lassign $entry output function
        lappend lines "    pin ($output) \{" "      direction : output;" \
            "      function : \"$function\";" \
            "      max_capacitance : [lindex $loads end];" \
            "      max_transition : [lindex $slews end];" \
            "      related_power_pin : VPWR;" "      related_ground_pin : VGND;"

        # evaluation and precharge from the clock
        set rise [dict get $result clock_arcs $output rise]
        set fall [dict get $result clock_arcs $output fall]
        lappend lines "      timing () \{" "        related_pin : \"$clock\";" \
            "        timing_sense : $sense;" "        timing_type : combinational;" \
            [char::table_group 8 cell_rise $delay_grid [dict get $rise delay]] \
            [char::table_group 8 rise_transition $delay_grid [dict get $rise slew]] \
            [char::table_group 8 cell_fall $delay_grid [dict get $fall delay]] \
            [char::table_group 8 fall_transition $delay_grid [dict get $fall slew]] "      \}"
        lappend lines "      internal_power () \{" "        related_pin : \"$clock\";" \
            [char::table_group 8 rise_power $energy_grid [dict get $rise energy]] \
            [char::table_group 8 fall_power $energy_grid [dict get $fall energy]] "      \}"

        # data inputs rise during evaluation only
        foreach arc [char::cell_get $cell arcs] {
            lassign $arc to related
            if {$to ne $output} {
                continue
            }
            set table [dict get $result arcs "$output $related"]
            lappend lines "      timing () \{" "        related_pin : \"$related\";" \
                "        timing_sense : positive_unate;" "        timing_type : combinational_rise;" \
                [char::table_group 8 cell_rise $delay_grid [dict get $table delay]] \
                [char::table_group 8 rise_transition $delay_grid [dict get $table slew]] "      \}"
            lappend lines "      internal_power () \{" "        related_pin : \"$related\";" \
                [char::table_group 8 rise_power $energy_grid [dict get $table energy]] "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}

# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

# Liberty text as a tree of groups, each {type arguments attributes
# children}, where attributes is a dict of simple and complex attributes
proc char::parse_liberty {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    set tokens [regexp -all -inline {"[^"]*"|[A-Za-z0-9_.+\-!&|^*']+|[(){}:;,]} $text]
    if {[regsub -all {\s+} [join $tokens ""] ""] ne [regsub -all {\s+} $text ""]} {
        error "Liberty: a character outside every token"
    }
    set position 0
    set root [char::parse_group tokens position {} {}]
    if {$position != [llength $tokens]} {
        error "Liberty: text after the last group"
    }
    set children [lindex $root 3]
    if {[llength $children] != 1 || [lindex $children 0 0] ne "library"} {
        error "Liberty: not one library group"
    }
    return [lindex $children 0]
}

proc char::parse_group {tokens_name position_name type arguments} {
    upvar 1 $tokens_name tokens $position_name position
    set attributes [dict create]
    set children {}
    set count [llength $tokens]
    while {$position < $count} {
        set word [lindex $tokens $position]
        if {$word eq "\}"} {
            if {$type eq ""} {
                error "Liberty: unbalanced \}"
            }
            incr position
            return [list $type $arguments $attributes $children]
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
            error "Liberty: '$word' where a name was due"
        }
        set next [lindex $tokens [expr {$position + 1}]]
        if {$next eq ":"} {
            set value [lindex $tokens [expr {$position + 2}]]
            if {[lindex $tokens [expr {$position + 3}]] ne ";"
                    || $value eq "" || $value in {( ) \{ \} : ; ,}} {
                error "Liberty: attribute $word: unparsed value"
            }
            set position [expr {$position + 4}]
            dict set attributes $word [string trim $value \"]
        } elseif {$next eq "("} {
            set args {}
            set position [expr {$position + 2}]
            while {$position < $count && [lindex $tokens $position] ne ")"} {
                set token [lindex $tokens $position]
                if {$token ne ","} {
                    lappend args [string trim $token \"]
                }
                incr position
            }
            if {$position >= $count} {
                error "Liberty: $word (...) is not closed"
            }
            incr position
            set after [lindex $tokens $position]
            if {$after eq "\{"} {
                incr position
                lappend children [char::parse_group tokens position $word $args]
            } else {
                if {$after eq ";"} {
                    incr position
                }
                dict lappend attributes $word $args
            }
        } else {
            error "Liberty: unexpected '$word'"
        }
    }
    if {$type ne ""} {
        error "Liberty: group $type ([join $arguments]) is not closed"
    }
    return [list "" {} $attributes $children]
}

proc char::children {group type} {
    set found {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $type} {
            lappend found $child
        }
    }
    return $found
}

proc char::attribute {group name} {
    set attributes [lindex $group 2]
    if {![dict exists $attributes $name]} {
        error "Liberty: [lindex $group 0] ([join [lindex $group 1]]) has no $name"
    }
    dict get $attributes $name
}

proc char::find_group {group type name} {
    foreach child [char::children $group $type] {
        if {[lindex $child 1 0] eq $name} {
            return $child
        }
    }
    error "Liberty: no $type ($name) in [lindex $group 0] ([join [lindex $group 1]])"
}

# Template group NAME of a library, of delay or of power tables
proc char::template {library name} {
    set found {}
    foreach type {lu_table_template power_lut_template} {
        foreach child [char::children $library $type] {
            if {[lindex $child 1 0] eq $name} {
                lappend found $child
            }
        }
    }
    if {[llength $found] != 1} {
        error "Liberty: template $name is defined [llength $found] times"
    }
    lindex $found 0
}

# Numbers of a table group: index_1, index_2 and the rows of values
proc char::table_values {library table} {
    # a table's own indices override its template's
    set indices [dict create]
    foreach group [list [char::template $library [lindex $table 1 0]] $table] {
        foreach key {index_1 index_2} {
            if {[dict exists [lindex $group 2] $key]} {
                dict set indices $key [split [string map {" " ""} \
                    [lindex [dict get [lindex $group 2] $key] 0 0]] ,]
            }
        }
    }
    foreach key {index_1 index_2} {
        if {![dict exists $indices $key]} {
            error "Liberty: table [lindex $table 0] has no $key"
        }
    }
    set index_1 [dict get $indices index_1]
    set index_2 [dict get $indices index_2]
    set rows {}
    foreach row [lindex [char::attribute $table values] 0] {
        lappend rows [split [string map {" " ""} $row] ,]
    }
    if {[llength $rows] != [llength $index_1]} {
        error "Liberty: table has [llength $rows] rows for [llength $index_1] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            error "Liberty: table row has [llength $row] values for [llength $index_2] loads"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "Liberty: [lindex $table 0] value '$value' is not a number"
            }
        }
    }
    list $index_1 $index_2 $rows
}

# Value of the table KIND (cell_rise, cell_fall, ...) of the timing group
# from RELATED to OUTPUT of CELL, at grid point SLEW LOAD, which must be
# on the grid
proc char::table_point {library cell output related kind slew load} {
    set pin [char::find_group [char::find_group $library cell $cell] pin $output]
    foreach timing [char::children $pin timing] {
        if {[char::attribute $timing related_pin] ne $related} {
            continue
        }
        set tables [char::children $timing $kind]
        if {![llength $tables]} {
            error "Liberty: $cell $related to $output has no $kind"
        }
        return [char::table_lookup $library [lindex $tables 0] $slew $load \
            "$cell $related to $output"]
    }
    error "Liberty: $cell has no arc from $related to $output"
}

# Value of one table group at grid point SLEW LOAD, which must be on its
# grid, or the single value of a scalar table. WHAT names the table in an
# error, by default its template.
proc char::table_lookup {library table slew load {what ""}} {
    if {$what eq ""} {
        set what [lindex $table 1 0]
    }
    if {[lindex $table 1 0] eq "scalar"} {
        set values [lindex [char::attribute $table values] 0]
        if {[llength $values] != 1 || [llength [split [lindex $values 0] ,]] != 1
                || ![string is double -strict [string trim [lindex $values 0]]]} {
            error "Liberty: scalar [lindex $table 0] is not one number"
        }
        return [string trim [lindex $values 0]]
    }
    lassign [char::table_values $library $table] index_1 index_2 rows
    set i [lsearch -exact -real $index_1 $slew]
    set j [lsearch -exact -real $index_2 $load]
    if {$i < 0 || $j < 0} {
        error "Liberty: slew $slew or load $load is not on the grid of $what"
    }
    lindex $rows $i $j
}
