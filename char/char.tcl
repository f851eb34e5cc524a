# ===========================================================================
# char.tcl: characterises the datapath slices into Liberty
# ===========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char setup.tcl]
source [file join $root char decks.tcl]
source [file join $root char jobs.tcl]
source [file join $root char tables.tcl]
source [file join $root char liberty.tcl]

# ---------------------------------------------------------------------------
# Tasks of one cell at one corner
# ---------------------------------------------------------------------------

# Tasks of one cell at one corner: one ngspice run for each output, with
# every arc to it, and one for pin capacitance and leakage, so that the
# models are loaded a few times only. Returns a dict of task name to
# {folder deck}.
proc char::cell_tasks {cell corner netlist work} {
    set ports [char::read_netlist $netlist $cell]
    foreach pin [concat [char::cell_get $cell inputs] VPWR VGND] {
        if {$pin ni $ports} {
            error "$netlist: $cell has no port $pin"
        }
    }
    set name [dict get $corner name]
    set clock [char::cell_get $cell clock]
    set tasks [dict create]
    foreach entry [char::cell_get $cell outputs] {
        set output [lindex $entry 0]
        set sections {}
        foreach arc [char::cell_get $cell arcs] {
            lassign $arc to related sides
            if {$to ne $output} {
                continue
            }
            set index 0
            foreach side $sides {
                lappend sections [char::delay_lines ${related}_$output.$index data \
                    $cell $corner $output $related $side]
                incr index
            }
        }
        foreach arc [char::cell_get $cell clock_arcs] {
            lassign $arc to sides
            if {$to ne $output} {
                continue
            }
            foreach kind [char::clock_kinds $cell] {
                set index 0
                foreach side $sides {
                    lappend sections [char::delay_lines ${kind}_$output.$index $kind \
                        $cell $corner $output $clock $side]
                    incr index
                }
            }
        }
        set task "$cell/$name/$output"
        dict set tasks $task [list [file join $work $task] \
            [char::deck "* $cell arcs to $output at $name" $cell $corner $netlist $ports $sections]]
    }
    set task "$cell/$name/static"
    dict set tasks $task [list [file join $work $task] \
        [char::deck "* $cell pins and leakage at $name" $cell $corner $netlist $ports \
            [list [char::pin_lines pins $cell $corner] [char::leakage_lines leakage $cell $corner]]]]
    return $tasks
}

# Tables of one cell at one corner from its finished tasks
proc char::cell_result {cell corner work} {
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set folder [file join $work $cell $name]
    set result [dict create arcs {} clock_arcs {}]
    foreach arc [char::cell_get $cell arcs] {
        lassign $arc output related sides
        set tables {}
        for {set index 0} {$index < [llength $sides]} {incr index} {
            lappend tables [char::delay_table [file join $folder $output] \
                ${related}_$output.$index rise $vdd [char::cell_loads $cell]]
        }
        set table [char::slowest $tables]
        char::check_slew_range "$cell $related to $output at $name" $table
        dict set result arcs "$output $related" $table
    }
    foreach arc [char::cell_get $cell clock_arcs] {
        lassign $arc output sides
        foreach kind [char::clock_kinds $cell] sense {rise fall} {
            set tables {}
            for {set index 0} {$index < [llength $sides]} {incr index} {
                lappend tables [char::delay_table [file join $folder $output] \
                    ${kind}_$output.$index $sense $vdd [char::cell_loads $cell]]
            }
            set table [char::slowest $tables]
            char::check_slew_range "$cell clock $sense to $output at $name" $table
            dict set result clock_arcs $output $sense $table
        }
    }
    set static [file join $folder static]
    set clock [char::cell_get $cell clock]
    set pins [char::pin_table $static pins [char::cell_get $cell inputs] $vdd]
    dict set result leakage [char::leakage_table $static leakage $cell $vdd]

    # Each arc carries what the supplies gave beyond the related input's
    # own energy at that edge
    foreach pin [char::energy_to_arcs $cell] {
        dict set pins $pin rise_energy 0.0
        if {$pin eq $clock} {
            dict set pins $pin fall_energy 0.0
        }
    }
    dict for {key table} [dict get $result arcs] {
        set own [dict get $pins [lindex $key 1] rise_energy]
        dict set result arcs $key [char::less_energy $table $own]
    }
    dict for {output both} [dict get $result clock_arcs] {
        foreach sense {rise fall} {
            set own [dict get $pins $clock ${sense}_energy]
            dict set result clock_arcs $output $sense \
                [char::less_energy [dict get $both $sense] $own]
        }
    }
    dict set result pins $pins
    return $result
}

# Data inputs whose rise alone makes an output rise while the clock is
# high. Each leaves that energy to the output's arc. A static input never
# rises with the clock high, so it has no arc and keeps its own. In a
# cell with static inputs, and in a clock driver, every clock edge
# switches an output, so the clock leaves the energy of both its edges
# to the clock arcs.
proc char::energy_to_arcs {cell} {
    set clock [char::cell_get $cell clock]
    set pins {}
    if {[char::cell_get $cell invert] || [llength [char::cell_get $cell static]]} {
        lappend pins $clock
    }
    foreach pin [char::cell_get $cell inputs] {
        if {$pin eq $clock || $pin in [char::cell_get $cell static]} {
            continue
        }
        foreach entry [char::cell_get $cell outputs] {
            if {[char::function_value [lindex $entry 1] [list $pin $clock]]} {
                lappend pins $pin
                break
            }
        }
    }
    return $pins
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc char::main {argv} {
    global root
    set options [dict create -corners "" -jobs "" -out build/lib -work build/char \
        -netlists build/extracted -lef lef -limits signoff/datapath.limits.toml \
        -config signoff/datapath.toml -extract 1 -cells ""]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "unknown option '$key'; options are [dict keys $options]"
        }
        dict set options $key $value
    }
    dict with options {}
    cd $root
    source char/cells.tcl

    set jobs [expr {${-jobs} eq "" ? [char::core_count] : ${-jobs}}]
    set corners {}
    foreach corner [char::read_corners ${-limits}] {
        if {${-corners} eq "" || [dict get $corner name] in ${-corners}} {
            lappend corners $corner
        }
    }
    if {![llength $corners]} {
        error "no corner of ${-limits} is named in '${-corners}'"
    }
    set cells [expr {${-cells} eq "" ? {dp_carry dp_sum dp_mf dp_dualrail dp_clkdrv dp_tap dp_end} : ${-cells}}]

    set start [clock milliseconds]
    if {${-extract}} {
        exec signoff extract ${-config} {*}$cells >@stdout 2>@stderr
    }

    set tasks [dict create]
    foreach cell $cells {
        if {[char::is_physical $cell]} {
            continue
        }
        set netlist [file join ${-netlists} $cell.spice]
        foreach corner $corners {
            set tasks [dict merge $tasks [char::cell_tasks $cell $corner $netlist ${-work}]]
        }
    }
    file delete -force {*}[lmap task [dict values $tasks] {lindex $task 0}]
    set status [char::run_decks $tasks $jobs]
    set failed {}
    dict for {task code} $status {
        if {$code != 0} {
            lappend failed "$task (exit $code)"
        }
    }
    if {[llength $failed]} {
        error "ngspice failed: [join $failed {, }]"
    }

    file mkdir ${-out}
    foreach corner $corners {
        set results [dict create]
        foreach cell $cells {
            if {[char::is_physical $cell]} {
                set result [dict create]
            } else {
                set result [char::cell_result $cell $corner ${-work}]
                dict set result supplies [char::supply_ports \
                    [char::read_netlist [file join ${-netlists} $cell.spice] $cell]]
            }
            dict set result area [char::lef_area [file join ${-lef} $cell.lef] $cell]
            dict set results $cell $result
        }
        set library "datapath_[dict get $corner name]"
        set out [open [file join ${-out} $library.lib] w]
        puts -nonewline $out [char::liberty_text $library $corner $cells $results]
        close $out
        puts "wrote [file join ${-out} $library.lib]"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "characterised %d cells at %d corners: %d ngspice runs on %d jobs in %.1f s" \
        [llength $cells] [llength $corners] [dict size $tasks] $jobs $seconds]
}

if {[info script] eq $::argv0} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
