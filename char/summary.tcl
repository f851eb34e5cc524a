# ===========================================================================
# summary.tcl: datasheet tables of the committed Liberty
# ===========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char setup.tcl]
source [file join $root char liberty.tcl]
source [file join $root char stage.tcl]

namespace eval char {
    variable kit_cell   sky130_fd_sc_hd__fa_1
    variable kit_corner tt_025C_1v80

    # slices of one bit of the adder, taps and ends left out, and the
    # slices of the clock row
    variable bit_slices   {dp_mf dp_carry dp_sum}
    variable clock_slices {dp_dualrail dp_clkdrv}
}

# ---------------------------------------------------------------------------
# Area and devices
# ---------------------------------------------------------------------------

# Transistors of subcircuit CELL in a SPICE netlist that may hold many.
# Any other line inside the subcircuit fails.
proc char::device_count {path cell} {
    set lines {}
    foreach line [split [char::slurp $path netlist] \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set found 0
    set devices 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "$path: .subckt inside $cell"
            }
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
        } elseif {!$inside} {
            continue
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$first eq "" || [string index $first 0] eq "*"} {
            continue
        } elseif {[string index $first 0] in {x m}
                && [regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
            incr devices
        } else {
            error "$path: unparsed line in $cell: [string trim $line]"
        }
    }
    if {$inside} {
        error "$path: subcircuit $cell is not closed"
    }
    if {$found != 1} {
        error "$path holds $found subcircuits $cell"
    }
    if {!$devices} {
        error "$path: subcircuit $cell holds no transistor"
    }
    return $devices
}

# Drawn width and the packed width of each device row, from the slice
# model that layout/build.tcl writes
proc char::strip_rows {path} {
    set model [char::slurp $path "slice model"]
    if {[catch {dict size $model}]} {
        error "slice model $path is not a dict"
    }
    foreach key {width rows} {
        if {![dict exists $model $key]} {
            error "slice model $path has no $key"
        }
    }
    set rows [dict get $model rows]
    set figures [dict create width [dict get $model width]]
    foreach row {p n} {
        if {[catch {dict get $rows $row} value]} {
            error "slice model $path has no $row row"
        }
        dict set figures $row $value
    }
    dict for {key value} $figures {
        if {![string is double -strict $value] || $value <= 0} {
            error "slice model $path: $key '$value' is not a positive number"
        }
    }
    return $figures
}

# Figures of one slice from its LEF, schematic and model. The model must
# describe the committed LEF, so the two widths must agree.
proc char::slice_figures {lef spice model cell} {
    lassign [char::lef_size $lef $cell] width height
    set rows [char::strip_rows $model]
    if {abs([dict get $rows width] - $width) > 0.0005} {
        error "$model: width [dict get $rows width] um, but $lef gives $width um"
    }
    dict create width $width height $height area [expr {$width * $height}] \
        devices [char::device_count $spice $cell] p [dict get $rows p] n [dict get $rows n]
}

proc char::kit_path {args} {
    file join $::env(PDK_ROOT) $::env(PDK) libs.ref sky130_fd_sc_hd {*}$args
}

# Figures of the kit cell, which has no strip model
proc char::kit_figures {cell} {
    lassign [char::lef_size [char::kit_path lef sky130_fd_sc_hd.lef] $cell] width height
    dict create width $width height $height area [expr {$width * $height}] \
        devices [char::device_count [char::kit_path spice sky130_fd_sc_hd.spice] $cell]
}

proc char::area_row {format cell figures} {
    set values [list $cell]
    foreach key {width height area devices p n} style {%.3f %.3f %.2f %d %.3f %.3f} {
        set value [dict get $figures $key]
        if {$value ne "-"} {
            set value [format $style $value]
        }
        lappend values $value
    }
    format $format {*}$values
}

# Printed table of the slices of one bit and the kit's full adder
proc char::area_lines {root} {
    variable bit_slices
    variable kit_cell
    set format "  %-24s %10s %10s %10s %8s %10s %10s"
    set lines [list "Area and devices of one bit, taps and ends left out" \
        [format $format cell "width um" "height um" "area um2" devices "p row um" "n row um"]]
    set area 0.0
    set devices 0
    foreach cell $bit_slices {
        set figures [char::slice_figures [file join $root lef $cell.lef] \
            [file join $root cells $cell.spice] [file join $root build model $cell.tcl] $cell]
        lappend lines [char::area_row $format $cell $figures]
        set area [expr {$area + [dict get $figures area]}]
        incr devices [dict get $figures devices]
    }
    lappend lines [string trimright [format $format "one bit" "" "" [format %.2f $area] $devices "" ""]]
    set kit [char::kit_figures $kit_cell]
    lappend lines [char::area_row $format $kit_cell [dict merge {p - n -} $kit]]
    lappend lines "  A row width is what its strips need when packed. fa_1 is the kit's own layout, with no strip model." \
        [format "  One bit takes %.1f times the area and %.1f times the devices of %s." \
            [expr {$area / [dict get $kit area]}] [expr {double($devices) / [dict get $kit devices]}] $kit_cell]
    return $lines
}

# ---------------------------------------------------------------------------
# Kit full adder
# ---------------------------------------------------------------------------

# The group of one cell cut from a whole library's text, inside a library
# group of its own with the templates that it names
proc char::cut_cell {text cell} {
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        set start [string first "cell ($cell)" $text]
    }
    if {$start < 0} {
        error "no cell $cell in the library"
    }
    set open [string first "\{" $text $start]
    set depth 0
    set length [string length $text]
    for {set index $open} {$index < $length} {incr index} {
        switch -- [string index $text $index] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    break
                }
            }
        }
    }
    if {$depth != 0} {
        error "cell $cell is not closed"
    }
    set body [string range $text $start $index]
    set templates [regexp -all -inline {lu_table_template\s*\(\s*"?[A-Za-z0-9_]+"?\s*\)\s*\{[^\}]*\}} $text]
    return "library (cut) \{\n[join $templates \n]\n$body\n\}\n"
}

# Delay of one arc at the model point, in ps, from a Liberty file
proc char::point_ps {path cell output related kind} {
    variable model_slew
    variable model_load
    if {![file isfile $path]} {
        error "no Liberty $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set library [char::parse_liberty [char::cut_cell $text $cell]]
    format %.1f [expr {1000 * [char::table_point $library $cell $output $related $kind \
        $model_slew $model_load]}]
}

proc char::kit_lines {} {
    variable kit_cell
    variable kit_corner
    set kit [char::kit_path lib sky130_fd_sc_hd__$kit_corner.lib]
    list "Kit full adder at its $kit_corner point, in ps" \
        [format "  %-32s %8s %8s" "$kit_cell CIN to COUT" \
            [char::point_ps $kit $kit_cell COUT CIN cell_rise] \
            [char::point_ps $kit $kit_cell COUT CIN cell_fall]]
}

# ---------------------------------------------------------------------------
# Arcs, loads and leakage of one slice
# ---------------------------------------------------------------------------

# Arcs of CELL in the order of its Liberty group, as a dict from
# "output related" to a dict from each edge that has a delay table to
# {delay-table slew-table}. A timing group with no delay table, or a delay
# table without its slew table, fails.
proc char::arc_tables {library cell} {
    set group [char::find_group $library cell $cell]
    set arcs [dict create]
    foreach pin [char::children $group pin] {
        if {[char::attribute $pin direction] ne "output"} {
            continue
        }
        set output [lindex $pin 1 0]
        set timings [char::children $pin timing]
        if {![llength $timings]} {
            error "Liberty: $cell output $output has no timing group"
        }
        foreach timing $timings {
            set related [char::attribute $timing related_pin]

            # the related pin must be a pin of the cell
            char::find_group $group pin $related

            set edges 0
            foreach edge {rise fall} {
                set delays [char::children $timing cell_$edge]
                set slews [char::children $timing ${edge}_transition]
                if {![llength $delays] && ![llength $slews]} {
                    continue
                }
                if {[llength $delays] != 1 || [llength $slews] != 1} {
                    error "Liberty: $cell $related to $output has [llength $delays] cell_$edge\
                        and [llength $slews] ${edge}_transition tables"
                }
                if {[dict exists $arcs "$output $related" $edge]} {
                    error "Liberty: $cell has two $edge arcs from $related to $output"
                }
                dict set arcs "$output $related" $edge [list [lindex $delays 0] [lindex $slews 0]]
                incr edges
            }
            if {!$edges} {
                error "Liberty: $cell $related to $output has no delay table"
            }
        }
    }
    if {![dict size $arcs]} {
        error "Liberty: $cell has no arc"
    }
    return $arcs
}

# Input pins of CELL in the order of its Liberty group
proc char::input_pins {library cell} {
    set pins {}
    foreach pin [char::children [char::find_group $library cell $cell] pin] {
        if {[char::attribute $pin direction] eq "input"} {
            lappend pins [lindex $pin 1 0]
        }
    }
    if {![llength $pins]} {
        error "Liberty: $cell has no input pin"
    }
    return $pins
}

# Leakage states of CELL, each {when value}
proc char::leakage_states {library cell} {
    set states {}
    foreach group [char::children [char::find_group $library cell $cell] leakage_power] {
        set value [char::attribute $group value]
        if {![string is double -strict $value]} {
            error "Liberty: leakage '$value' of $cell is not a number"
        }
        lappend states [list [char::attribute $group when] $value]
    }
    if {![llength $states]} {
        error "Liberty: $cell has no leakage_power group"
    }
    return $states
}

# The tables of one slice are only comparable when every corner names the
# same arcs, pins and states
proc char::same_at_corners {cell what figures} {
    set first [lindex [dict keys $figures] 0]
    dict for {corner figure} $figures {
        if {$figure ne [dict get $figures $first]} {
            error "Liberty: the $what of $cell at $corner differ from those at $first"
        }
    }
}

# Printed arc, slew, capacitance and leakage tables of one slice at the
# model point of every corner
proc char::slice_lines {libraries corners cell} {
    variable model_slew
    variable model_load
    set arcs [dict create]
    set edges [dict create]
    set pins [dict create]
    set states [dict create]
    set whens [dict create]
    foreach corner $corners {
        set library [dict get $libraries $corner]
        dict set arcs $corner [char::arc_tables $library $cell]
        dict set edges $corner [dict map {key tables} [dict get $arcs $corner] {lsort [dict keys $tables]}]
        dict set pins $corner [char::input_pins $library $cell]
        dict set states $corner [char::leakage_states $library $cell]
        dict set whens $corner [lmap state [dict get $states $corner] {lindex $state 0}]
    }
    char::same_at_corners $cell arcs $edges
    char::same_at_corners $cell "input pins" $pins
    char::same_at_corners $cell "leakage states" $whens
    set first [lindex $corners 0]

    # arcs at the model point
    set lines [list [format "Arcs of %s at %.0f ps input slew and %.1f fF, in ps" \
        $cell [expr {$model_slew * 1000}] [expr {$model_load * 1000}]]]
    lappend lines [format "  %-14s %-6s %-6s %8s %8s" arc corner edge delay slew]
    foreach key [dict keys [dict get $arcs $first]] {
        lassign $key output related
        foreach corner $corners {
            set library [dict get $libraries $corner]
            foreach edge {rise fall} {
                if {![dict exists $arcs $corner $key $edge]} {
                    continue
                }
                set values [lmap table [dict get $arcs $corner $key $edge] {
                    expr {1000 * [char::table_lookup $library $table $model_slew $model_load \
                        "$cell $related to $output"]}
                }]
                lappend lines [format "  %-14s %-6s %-6s %8.1f %8.1f" "$related to $output" \
                    $corner $edge {*}$values]
            }
        }
    }

    # largest slew anywhere on the grid
    foreach corner $corners {
        set largest ""
        dict for {key tables} [dict get $arcs $corner] {
            dict for {edge pair} $tables {
                foreach row [lindex [char::table_values [dict get $libraries $corner] [lindex $pair 1]] 2] {
                    foreach value $row {
                        if {$largest eq "" || $value > $largest} {
                            set largest $value
                        }
                    }
                }
            }
        }
        lappend lines [format "Largest output slew of %s at %s: %.0f ps" $cell $corner [expr {1000 * $largest}]]
    }

    lappend lines "Input capacitance of $cell, in fF"
    lappend lines [format "  %-8s %s" pin [join [lmap corner $corners {format %8s $corner}] ""]]
    foreach name [dict get $pins $first] {
        set values {}
        foreach corner $corners {
            set pin [char::find_group [char::find_group [dict get $libraries $corner] cell $cell] pin $name]
            set value [char::attribute $pin capacitance]
            if {![string is double -strict $value] || $value <= 0} {
                error "Liberty: capacitance '$value' of $cell $name at $corner is not a positive number"
            }
            lappend values [format %8.2f [expr {1000 * $value}]]
        }
        lappend lines [format "  %-8s %s" $name [join $values ""]]
    }

    lappend lines "Leakage of $cell, in nW"
    set index 0
    foreach when [dict get $whens $first] {
        set values [lmap corner $corners {
            format %8.3f [lindex [dict get $states $corner] $index 1]
        }]
        lappend lines [format "  %-52s %s" $when [join $values ""]]
        incr index
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

# Tables of every slice of one bit, the kit's full adder, the area and
# the stage-1 figure. Each table prints whole or not at all, and every
# one is tried before the run fails.
proc char::summary {root corners} {
    variable bit_slices
    variable clock_slices
    set libraries [dict create]
    foreach corner $corners {
        dict set libraries $corner [char::parse_liberty \
            [char::slurp [file join $root lib datapath_$corner.lib] Liberty]]
    }

    set tables [lmap cell [concat $bit_slices $clock_slices] {list char::slice_lines $libraries $corners $cell}]
    lappend tables char::kit_lines [list char::area_lines $root] [list char::stage_report $libraries] \
        [list char::order_lines $libraries]
    set failures {}
    foreach script $tables {
        if {[catch $script lines]} {
            lappend failures $lines
        } else {
            puts [join $lines \n]
        }
    }
    if {[llength $failures]} {
        error [join $failures "\nsummary: "]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {char::summary $root {tt ss ff}} message]} {
        puts stderr "summary: $message"
        exit 1
    }
}
