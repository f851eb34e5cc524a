# ===========================================================================
# summary.tcl: datasheet tables of the committed Liberty
# ===========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char setup.tcl]
source [file join $root char liberty.tcl]

namespace eval char {
    variable kit_cell   sky130_fd_sc_hd__fa_1
    variable kit_corner tt_025C_1v80
}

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

# Delays and slews at the model point, pin capacitances and leakage of
# every corner, and the kit's full adder at its own tt point
proc char::summary {root corners} {
    variable model_slew
    variable model_load
    variable kit_cell
    variable kit_corner
    set libraries [dict create]
    foreach corner $corners {
        set path [file join $root lib datapath_$corner.lib]
        if {![file isfile $path]} {
            error "no Liberty $path"
        }
        set in [open $path]
        dict set libraries $corner [char::parse_liberty [read $in]]
        close $in
    }

    puts [format "Arcs of dp_carry at %.0f ps input slew and %.1f fF, in ps" \
        [expr {$model_slew * 1000}] [expr {$model_load * 1000}]]
    puts [format "  %-14s %-6s %-6s %8s %8s" arc corner edge delay slew]
    foreach {output related} {CO CK CO MFZ CO CI CO MFY CO_N CK CO_N MFZ_N CO_N CI_N CO_N MFY_N} {
        foreach corner $corners {
            set library [dict get $libraries $corner]
            foreach edge {rise fall} {
                if {[catch {char::table_point $library dp_carry $output $related cell_$edge \
                        $model_slew $model_load} delay]} {
                    continue
                }
                set slew [char::table_point $library dp_carry $output $related ${edge}_transition \
                    $model_slew $model_load]
                puts [format "  %-14s %-6s %-6s %8.1f %8.1f" "$related to $output" $corner $edge \
                    [expr {1000 * $delay}] [expr {1000 * $slew}]]
            }
        }
    }

    foreach corner $corners {
        set largest 0.0
        set pins [char::children [char::find_group [dict get $libraries $corner] cell dp_carry] pin]
        foreach pin $pins {
            foreach timing [char::children $pin timing] {
                foreach kind {rise_transition fall_transition} {
                    foreach table [char::children $timing $kind] {
                        foreach row [lindex [char::table_values [dict get $libraries $corner] $table] 2] {
                            foreach value $row {
                                set largest [expr {max($largest, $value)}]
                            }
                        }
                    }
                }
            }
        }
        puts [format "Largest output slew of dp_carry at %s: %.0f ps" $corner [expr {1000 * $largest}]]
    }

    puts "Input capacitance of dp_carry, in fF"
    puts [format "  %-8s %s" pin [join [lmap corner $corners {format %8s $corner}] ""]]
    set cell [char::find_group [dict get $libraries [lindex $corners 0]] cell dp_carry]
    foreach pin [char::children $cell pin] {
        set name [lindex $pin 1 0]
        if {[char::attribute $pin direction] ne "input"} {
            continue
        }
        set values {}
        foreach corner $corners {
            set group [char::find_group [char::find_group [dict get $libraries $corner] cell dp_carry] pin $name]
            lappend values [format %8.2f [expr {1000 * [char::attribute $group capacitance]}]]
        }
        puts [format "  %-8s %s" $name [join $values ""]]
    }

    puts "Leakage of dp_carry, in nW"
    set index 0
    foreach state [char::children $cell leakage_power] {
        set values {}
        foreach corner $corners {
            set group [lindex [char::children [char::find_group [dict get $libraries $corner] cell dp_carry] leakage_power] $index]
            lappend values [format %8.3f [char::attribute $group value]]
        }
        puts [format "  %-52s %s" [char::attribute $state when] [join $values ""]]
        incr index
    }

    set kit [file join $::env(PDK_ROOT) $::env(PDK) libs.ref sky130_fd_sc_hd lib \
        sky130_fd_sc_hd__$kit_corner.lib]
    puts "Kit full adder at its $kit_corner point, in ps"
    puts [format "  %-32s %8s %8s" "$kit_cell CIN to COUT" \
        [char::point_ps $kit $kit_cell COUT CIN cell_rise] \
        [char::point_ps $kit $kit_cell COUT CIN cell_fall]]
}

if {[info script] eq $::argv0} {
    if {[catch {char::summary $root {tt ss ff}} message]} {
        puts stderr "summary: $message"
        exit 1
    }
}
