# ===========================================================================
# decks.tcl: ngspice decks of the characterisation tasks
# ===========================================================================

# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

# Full-swing ramp time of an edge whose 20 % to 80 % slew is SLEW
proc char::ramp {slew} {
    variable slew_low
    variable slew_high
    expr {$slew / ($slew_high - $slew_low)}
}

# PWL points, in seconds and volts, of a pin that starts low and takes
# EDGES, a list of {time_ns level ramp_ns} with level 0 or 1
proc char::pwl {edges vdd} {
    set points [list 0 0]
    set level 0
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time next ramp
        if {$next == $level} {
            error "edge at $time ns does not change the level"
        }
        lappend points [format %.6g [expr {$time * 1e-9}]] [expr {$level * $vdd}]
        lappend points [format %.6g [expr {($time + $ramp) * 1e-9}]] [expr {$next * $vdd}]
        set level $next
    }
    lappend points 1 [expr {$level * $vdd}]
    return $points
}

proc char::source_name {pin} {
    return "v[string tolower $pin]"
}

# ---------------------------------------------------------------------------
# Deck frame
# ---------------------------------------------------------------------------

# Title, models, netlist, supplies, the cell and one source on each input
proc char::deck_head {title corner netlist cell ports inputs outputs} {
    variable kit_lib
    set vdd [dict get $corner vdd]
    set lines [list $title]
    lappend lines ".lib \"$::env(PDK_ROOT)/$::env(PDK)/$kit_lib\" [dict get $corner process]"
    lappend lines ".include \"[file normalize $netlist]\""
    lappend lines ".option seed=1"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-13"
    lappend lines ""
    lappend lines "vvpwr vpwr 0 $vdd" "vvpb vpb 0 $vdd" "vvgnd vgnd 0 0" "vvnb vnb 0 0"
    lappend lines "xdut [string tolower $ports] $cell"
    foreach pin $inputs {
        lappend lines "[char::source_name $pin] [string tolower $pin] 0 pwl(0 0 1 0)"
    }
    foreach pin $outputs {
        lappend lines "cload_[string tolower $pin] [string tolower $pin] 0 1f"
    }
    lappend lines "" ".control" "set num_threads=1"
    return $lines
}

# A whole deck for CELL at CORNER from the lines of several sections
proc char::deck {title cell corner netlist ports sections} {
    set inputs [char::cell_get $cell inputs]
    set outputs [char::output_pins $cell]
    set lines [char::deck_head $title $corner $netlist $cell $ports $inputs $outputs]
    foreach section $sections {
        lappend lines {*}$section
    }
    char::check_vector_names $lines $ports
    char::deck_tail $lines
}

# A measure or let vector named as a port replaces that node's voltage in
# ngspice, so that every later measure of the node reads one number. Such
# a name is refused.
proc char::check_vector_names {lines ports} {
    set nodes [string tolower $ports]
    foreach line $lines {
        if {![regexp {^\s*(?:meas\s+\S+|let)\s+([^\s=]+)} $line -> name]} {
            continue
        }
        set at [lsearch -exact $nodes [string tolower $name]]
        if {$at >= 0} {
            error "deck vector '$name' has the name of port [lindex $ports $at]"
        }
    }
}

proc char::deck_tail {lines} {
    lappend lines "quit" ".endc" ".end"
    join $lines \n
}

# Lines that set every input's waveform; EDGES maps pin to its edge list
proc char::set_waveforms {inputs edges vdd} {
    set lines {}
    foreach pin $inputs {
        set list [expr {[dict exists $edges $pin] ? [dict get $edges $pin] : {}}]
        lappend lines "alter @[char::source_name $pin]\[pwl\] = \[ [char::pwl $list $vdd] \]"
    }
    return $lines
}

# Supply energy in joules from FROM to TO ns, less the mean current of the
# 250 ps before BASE ns, which is the leakage of the state before the edge
proc char::energy_measures {name from to base vdd} {
    set lines {}
    set t0 [format %.6g [expr {$from * 1e-9}]]
    set t1 [format %.6g [expr {$to * 1e-9}]]
    set ta [format %.6g [expr {($base - 0.25) * 1e-9}]]
    set tb [format %.6g [expr {$base * 1e-9}]]
    lappend lines "let isupply = -i(vvpwr) - i(vvpb)"
    lappend lines "meas tran ${name}_q integ isupply from=$t0 to=$t1"
    lappend lines "meas tran ${name}_i avg isupply from=$ta to=$tb"
    lappend lines "let ${name} = $vdd * (${name}_q - ${name}_i * ($t1 - $t0))"
    return $lines
}

# ---------------------------------------------------------------------------
# Delay tasks
# ---------------------------------------------------------------------------

# Time after the measured edge, long enough for LOAD at the slowest
# corner; an output that has not reached its rail by then fails
proc char::tail_ns {load} {
    expr {1.0 + 60.0 * $load}
}

# Transient to STOP ns. Against 0.5 ps steps, steps of at most 5 ps moved
# no delay by more than 0.6 ps and no slew by more than 1 %, where 20 ps
# steps put the fastest slews 4 % high. Above 10 fF the fastest output
# slew is 76 ps (ff, 23 fF), which 20 ps steps put 2 % high against 1 ps
# steps, with no delay moved by more than 0.5 ps.
proc char::tran_line {stop {load 0}} {
    set step [expr {$load > 0.01 ? "20p" : "5p"}]
    return "tran 1p [format %.6g [expr {$stop * 1e-9}]] 0 $step"
}

# Deck lines over the whole grid for one arc and one side state, with
# result lines "point TAG I J delay slew energy level". KIND is data
# (RELATED rises with SIDE high), clock_rise (CK and SIDE rise together),
# clock_fall (CK falls after SIDE rose and fell), static_rise (CK rises
# after SIDE was set), static_fall (CK falls with SIDE still held),
# invert_rise (the clock falls) or invert_fall (the clock rises).
proc char::delay_lines {tag kind cell corner output related side} {
    variable slews
    variable side_slew
    variable settle
    variable delay_level
    variable slew_low
    variable slew_high

    set inputs  [char::cell_get $cell inputs]
    set clock   [char::cell_get $cell clock]
    set outputs [char::output_pins $cell]
    set vdd [dict get $corner vdd]
    set lines [list "* $tag: $kind $related to $output, high: [join $side]"]

    set half [expr {$delay_level * $vdd}]
    set low  [expr {$slew_low * $vdd}]
    set high [expr {$slew_high * $vdd}]
    set out  [string tolower $output]
    set rel  [string tolower $related]
    set short [char::ramp $side_slew]
    set loads [char::cell_loads $cell]

    set i 0
    foreach slew $slews {
        set j 0
        foreach load $loads {
            set ramp [char::ramp $slew]
            set edges [dict create]
            switch -- $kind {
                data {
                    set t1 $settle
                    set t2 [expr {$t1 + $settle}]
                    set t3 [expr {$t2 + $settle}]
                    dict set edges $clock [list [list $t1 1 $short]]
                    foreach pin $side {
                        dict set edges $pin [list [list $t2 1 $short]]
                    }
                    dict set edges $related [list [list $t3 1 $ramp]]
                    set sense rise
                    set edge rise
                }
                clock_rise {
                    set t3 $settle
                    foreach pin [concat [list $clock] $side] {
                        dict set edges $pin [list [list $t3 1 $ramp]]
                    }
                    set sense rise
                    set edge rise
                }
                clock_fall {
                    # the output must have settled from its rise into the
                    # load before the precharge energy is taken
                    set t1 $settle
                    set t2 [expr {$t1 + $settle}]
                    set t4 [expr {$t2 + $settle + [char::tail_ns $load]}]
                    set t3 [expr {$t4 + $settle}]
                    foreach pin $side {
                        dict set edges $pin [list [list $t2 1 $short] [list $t4 0 $short]]
                    }
                    dict set edges $clock [list [list $t1 1 $short] [list $t3 0 $ramp]]
                    set sense fall
                    set edge fall
                }
                static_rise {
                    set t2 $settle
                    set t3 [expr {$t2 + $settle}]
                    foreach pin $side {
                        dict set edges $pin [list [list $t2 1 $short]]
                    }
                    dict set edges $clock [list [list $t3 1 $ramp]]
                    set sense rise
                    set edge rise
                }
                static_fall {
                    set t2 $settle
                    set t1 [expr {$t2 + $settle}]
                    set t3 [expr {$t1 + $settle + [char::tail_ns $load]}]
                    foreach pin $side {
                        dict set edges $pin [list [list $t2 1 $short]]
                    }
                    dict set edges $clock [list [list $t1 1 $short] [list $t3 0 $ramp]]
                    set sense fall
                    set edge fall
                }
                invert_rise {
                    set t1 $settle
                    set t3 [expr {$t1 + 2 * $settle + [char::tail_ns $load]}]
                    dict set edges $clock [list [list $t1 1 $short] [list $t3 0 $ramp]]
                    set sense rise
                    set edge fall
                }
                invert_fall {
                    set t3 $settle
                    dict set edges $clock [list [list $t3 1 $ramp]]
                    set sense fall
                    set edge rise
                }
                default {
                    error "unknown delay task kind '$kind'"
                }
            }
            set stop [expr {$t3 + $ramp + [char::tail_ns $load]}]

            # a clock driver's delayed fall comes a gate chain after the edge
            if {[string match invert_* $kind]} {
                set stop [expr {$stop + $settle}]
            }
            set td [format %.6g [expr {($t3 - 0.5 * $settle) * 1e-9}]]

            lappend lines "* point $i $j: slew $slew ns, load $load pF"
            lappend lines {*}[char::set_waveforms $inputs $edges $vdd]
            # Only the measured output takes the grid load. The others keep
            # their 1 fF, so that an output rising beside it, as both MF
            # terms of dp_mf do, adds no second load's charge to the arc.
            lappend lines "alter cload_$out = ${load}e-12"
            lappend lines [char::tran_line $stop $load]
            set first [expr {$sense eq "rise" ? $low : $high}]
            set last  [expr {$sense eq "rise" ? $high : $low}]
            lappend lines "meas tran delay trig v($rel) val=$half td=$td $edge=1 targ v($out) val=$half td=$td $sense=1"
            lappend lines "meas tran slew trig v($out) val=$first td=$td $sense=1 targ v($out) val=$last td=$td $sense=1"
            lappend lines {*}[char::energy_measures energy [expr {$t3 - 0.02}] $stop [expr {$t3 - 0.05}] $vdd]
            lappend lines "meas tran vend find v($out) at=[format %.6g [expr {($stop - 0.01) * 1e-9}]]"
            lappend lines "echo \"point $tag $i $j \$&delay \$&slew \$&energy \$&vend\""
            lappend lines "destroy all"
            incr j
        }
        incr i
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Pin task: capacitance and the energy of edges that switch no output
# ---------------------------------------------------------------------------

# Each input at the middle slew of the grid. CK rises and falls with every
# data input low. A data input rises and falls while CK is high, first
# with every other input low, then with the side inputs of its first arc
# high, where its rise switches the output. A static input rises and
# falls while CK is low, the only time it may move. Result lines "pin
# TAG PIN charge_rise charge_fall energy_rise energy_fall" and "side TAG
# PIN charge_rise charge_fall".
proc char::pin_lines {tag cell corner} {
    variable slews
    variable side_slew
    variable settle

    set inputs  [char::cell_get $cell inputs]
    set clock   [char::cell_get $cell clock]
    set outputs [char::output_pins $cell]
    set vdd [dict get $corner vdd]
    set lines [list "* $tag: pin capacitance and energy"]
    set slew [lindex $slews [expr {[llength $slews] / 2}]]
    set ramp [char::ramp $slew]
    set short [char::ramp $side_slew]
    set window [expr {$ramp + 0.5 * $settle}]
    if {[char::cell_get $cell invert]} {
        set window [expr {$window + $settle}]
    }

    set runs {}
    foreach pin $inputs {
        lappend runs [list pin $pin {}]
        if {$pin eq $clock} {
            continue
        }
        foreach arc [char::cell_get $cell arcs] {
            if {[lindex $arc 1] eq $pin && [llength [lindex $arc 2 0]]} {
                lappend runs [list side $pin [lindex $arc 2 0]]
                break
            }
        }
    }

    foreach run $runs {
        lassign $run key pin side
        set edges [dict create]
        set rise [expr {2 * $settle}]
        set fall [expr {$rise + 2 * $settle}]
        if {$pin eq $clock || $pin in [char::cell_get $cell static]} {
            dict set edges $pin [list [list $rise 1 $ramp] [list $fall 0 $ramp]]
        } else {
            set end [expr {$fall + 2 * $settle}]
            dict set edges $clock [list [list [expr {0.5 * $settle}] 1 $short] [list $end 0 $short]]
            foreach other $side {
                dict set edges $other [list [list $settle 1 $short] [list $end 0 $short]]
            }
            dict set edges $pin [list [list $rise 1 $ramp] [list $fall 0 $ramp]]
        }
        set stop [expr {$fall + $window + 0.1}]
        set src [char::source_name $pin]
        lappend lines "* $key $pin: rises at $rise ns, falls at $fall ns, high: [join $side]"
        lappend lines {*}[char::set_waveforms $inputs $edges $vdd]
        foreach output $outputs {
            lappend lines "alter cload_[string tolower $output] = 1e-15"
        }
        lappend lines [char::tran_line $stop]
        foreach {name time} [list r $rise f $fall] {
            set t0 [format %.6g [expr {($time - 0.02) * 1e-9}]]
            set t1 [format %.6g [expr {($time + $window) * 1e-9}]]
            lappend lines "meas tran q$name integ i($src) from=$t0 to=$t1"
            if {$key eq "pin"} {
                lappend lines {*}[char::energy_measures e$name [expr {$time - 0.02}] \
                    [expr {$time + $window}] [expr {$time - 0.05}] $vdd]
            }
        }
        if {$key eq "pin"} {
            lappend lines "echo \"pin $tag $pin \$&qr \$&qf \$&er \$&ef\""
        } else {
            lappend lines "echo \"side $tag $pin \$&qr \$&qf\""
        }
        lappend lines "destroy all"
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Leakage task
# ---------------------------------------------------------------------------

# Each state as a DC operating point, with the inputs at their levels.
# The result line gives the supply current and every output's voltage,
# which must show the state that the functions give.
proc char::leakage_lines {tag cell corner} {
    set inputs  [char::cell_get $cell inputs]
    set outputs [char::output_pins $cell]
    set vdd [dict get $corner vdd]
    set lines [list "* $tag: leakage states"]

    set index 0
    foreach state [char::cell_get $cell leakage] {
        lappend lines "* state $index: high [join $state]"
        foreach pin $inputs {
            set level [expr {$pin in $state ? $vdd : 0}]
            lappend lines "alter @[char::source_name $pin]\[pwl\] = \[ 0 $level 1 $level \]"
        }
        lappend lines "op"
        lappend lines "let leak = -i(vvpwr) - i(vvpb)"
        set values {}
        foreach output $outputs {
            set name "level_[string tolower $output]"
            lappend lines "let $name = v([string tolower $output])"
            lappend values "\$&$name"
        }
        lappend lines "echo \"state $tag $index \$&leak [join $values]\""
        lappend lines "destroy all"
        incr index
    }
    return $lines
}
