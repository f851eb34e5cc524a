# ===========================================================================
# tables.tcl: measured tables from the ngspice logs
# ===========================================================================

# Reads the point lines of a delay task into a dict with keys delay,
# slew and energy, each a list of rows over the slews and LOADS (default
# the data grid), in ns and pJ. The
# energy is what the supplies gave, less leakage and, for a rising
# output, the charge of the load.
proc char::delay_table {folder tag sense vdd {loads ""}} {
    variable slews
    if {$loads eq ""} {
        set loads $char::loads
    }
    set rows [char::log_lines $folder point $tag]
    set expected [expr {[llength $slews] * [llength $loads]}]
    if {[llength $rows] != $expected} {
        error "$folder $tag: [llength $rows] grid points in the log, not $expected"
    }
    set seen [dict create]
    foreach row $rows {
        if {[llength $row] != 6} {
            error "$folder $tag: unparsed point line: $row"
        }
        lassign $row i j delay slew energy level
        foreach value [list $i $j] {
            if {![string is integer -strict $value]} {
                error "$folder $tag: unparsed point line: $row"
            }
        }
        foreach value [list $delay $slew $energy $level] {
            if {![string is double -strict $value]} {
                error "$folder $tag: point $i $j: measure failed: $row"
            }
        }
        set load [lindex $loads $j]
        set final [expr {$sense eq "rise" ? $vdd : 0.0}]
        if {abs($level - $final) > 0.1 * $vdd} {
            error "$folder $tag: point $i $j: output ends at $level V, not at the rail"
        }
        if {$delay <= 0 || $slew <= 0} {
            error "$folder $tag: point $i $j: delay $delay or slew $slew is not positive"
        }
        if {$sense eq "rise"} {
            set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
        }
        dict set seen "$i $j" [list [expr {$delay * 1e9}] [expr {$slew * 1e9}] \
            [expr {$energy * 1e12}]]
    }

    set table [dict create delay {} slew {} energy {}]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set row [dict create delay {} slew {} energy {}]
        for {set j 0} {$j < [llength $loads]} {incr j} {
            if {![dict exists $seen "$i $j"]} {
                error "$folder $tag: no result for point $i $j"
            }
            lassign [dict get $seen "$i $j"] delay slew energy
            dict lappend row delay $delay
            dict lappend row slew $slew
            dict lappend row energy $energy
        }
        foreach key {delay slew energy} {
            dict lappend table $key [dict get $row $key]
        }
    }
    return $table
}

# The slowest of several side states at each grid point: its delay, with
# the slew and energy of that same state
proc char::slowest {tables} {
    if {![llength $tables]} {
        error "no side state to choose from"
    }
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        set merged [dict create delay {} slew {} energy {}]
        foreach old_delay [dict get $result delay] old_slew [dict get $result slew] \
                old_energy [dict get $result energy] new_delay [dict get $table delay] \
                new_slew [dict get $table slew] new_energy [dict get $table energy] {
            set row [dict create delay {} slew {} energy {}]
            foreach a $old_delay b $old_slew c $old_energy x $new_delay y $new_slew z $new_energy {
                if {$x > $a} {
                    lassign [list $x $y $z] a b c
                }
                dict lappend row delay $a
                dict lappend row slew $b
                dict lappend row energy $c
            }
            foreach key {delay slew energy} {
                dict lappend merged $key [dict get $row $key]
            }
        }
        set result $merged
    }
    return $result
}

# A table with OWN pJ taken from every energy
proc char::less_energy {table own} {
    set rows {}
    foreach row [dict get $table energy] {
        lappend rows [lmap value $row {expr {$value - $own}}]
    }
    dict set table energy $rows
    return $table
}

# An output slew beyond the last input slew of the grid would send the
# next cell's lookup off its table, so the grid's load range is refused
proc char::check_slew_range {name table} {
    variable slews
    set limit [lindex $slews end]
    set i 0
    foreach row [dict get $table slew] {
        set j 0
        foreach slew $row {
            if {$slew > $limit} {
                error "$name: output slew [format %.4g $slew] ns at point $i $j is past the grid's last slew $limit ns"
            }
            incr j
        }
        incr i
    }
}

# Pin lines: capacitance in pF from the charge over VDD, and the energy of
# each edge in pJ with every other input low. Where a side line gives a
# larger charge for an edge, that edge's capacitance is the larger, so
# that a driver is timed against the load that it can meet.
proc char::pin_table {folder tag inputs vdd} {
    set result [dict create]
    foreach row [char::log_lines $folder pin $tag] {
        if {[llength $row] != 5} {
            error "$folder $tag: unparsed pin line: $row"
        }
        lassign $row pin rise_charge fall_charge rise_energy fall_energy
        foreach value [list $rise_charge $fall_charge $rise_energy $fall_energy] {
            if {![string is double -strict $value]} {
                error "$folder $tag: pin $pin: measure failed: $row"
            }
        }
        lassign [char::pin_capacitance $rise_charge $fall_charge $vdd] rise fall
        if {$rise <= 0 || $fall <= 0} {
            error "$folder $tag: pin $pin: charge has the wrong sign: $row"
        }
        dict set result $pin [dict create rise_capacitance $rise fall_capacitance $fall \
            rise_energy [expr {$rise_energy * 1e12}] fall_energy [expr {$fall_energy * 1e12}]]
    }
    set sides {}
    if {![catch {char::log_lines $folder side $tag} rows]} {
        set sides $rows
    } elseif {![string match "*no 'side $tag' line*" $rows]} {
        error $rows
    }
    foreach row $sides {
        if {[llength $row] != 3} {
            error "$folder $tag: unparsed side line: $row"
        }
        lassign $row pin rise_charge fall_charge
        if {![dict exists $result $pin]} {
            error "$folder $tag: side line for pin $pin, which has no pin line"
        }
        foreach value [list $rise_charge $fall_charge] {
            if {![string is double -strict $value]} {
                error "$folder $tag: pin $pin: measure failed: $row"
            }
        }
        lassign [char::pin_capacitance $rise_charge $fall_charge $vdd] rise fall
        foreach edge {rise fall} {
            set key ${edge}_capacitance
            dict set result $pin $key [char::greater [dict get $result $pin $key] [set $edge]]
        }
    }
    foreach pin $inputs {
        if {![dict exists $result $pin]} {
            error "$folder $tag: no result for pin $pin"
        }
        set info [dict get $result $pin]
        dict set result $pin capacitance [expr {([dict get $info rise_capacitance] \
            + [dict get $info fall_capacitance]) / 2}]
    }
    return $result
}

# Capacitance in pF of a rising and a falling edge from the charges in C
# that the input source gave; the source current is negative while it
# charges the pin
proc char::pin_capacitance {rise_charge fall_charge vdd} {
    list [expr {-$rise_charge / $vdd * 1e12}] [expr {$fall_charge / $vdd * 1e12}]
}

proc char::greater {a b} {
    expr {$b > $a ? $b : $a}
}

# State lines: leakage power in nW of each state, in order. Each output
# must sit within a tenth of VDD of the rail that its function gives.
proc char::leakage_table {folder tag cell vdd} {
    set states [char::cell_get $cell leakage]
    set outputs [char::cell_get $cell outputs]
    set rows [char::log_lines $folder state $tag]
    if {[llength $rows] != [llength $states]} {
        error "$folder $tag: [llength $rows] leakage states in the log, not [llength $states]"
    }
    set result {}
    set index 0
    foreach row $rows state $states {
        if {[llength $row] != 2 + [llength $outputs]} {
            error "$folder $tag: unparsed state line: $row"
        }
        set levels [lassign $row number current]
        if {$number ne $index} {
            error "$folder $tag: state $number where $index was due"
        }
        foreach value [concat [list $current] $levels] {
            if {![string is double -strict $value]} {
                error "$folder $tag: state $index: measure failed: $row"
            }
        }
        if {$current <= 0} {
            error "$folder $tag: state $index draws no supply current ($current A)"
        }
        foreach entry $outputs level $levels {
            lassign $entry output function
            set due [expr {[char::function_value $function $state] ? $vdd : 0.0}]
            if {abs($level - $due) > 0.1 * $vdd} {
                error "$folder $tag: state $index ([join $state]): $output at $level V, not $due V"
            }
        }
        lappend result [expr {$current * $vdd * 1e9}]
        incr index
    }
    return $result
}

# Value, 0 or 1, of a function in Verilog operators with the pins in HIGH
# high and every other name low
proc char::function_value {function high} {
    if {![regexp {^[A-Za-z0-9_ &|!^()~]+$} $function]} {
        error "function '$function' holds an operator other than & | ^ ! ~"
    }
    set names [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]]
    set map {}
    foreach name $names {
        lappend map $name [expr {$name in $high ? 1 : 0}]
    }
    set text [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $function {[dict get $map &]}]
    set text [string map {~ !} [subst $text]]
    expr "($text) ? 1 : 0"
}
