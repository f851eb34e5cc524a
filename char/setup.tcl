# ===========================================================================
# setup.tcl: corners, index grid, cell descriptions and extracted netlists
# ===========================================================================

namespace eval char {
    # Index grid of every delay, slew and energy table: input slews in ns
    # and loads in pF, the kit's own grid up to 60 fF
    variable slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    variable loads {0.0005 0.00130294 0.0033953 0.00884774 0.0230561 0.0600815}

    # Load grid of a clock driver, which drives a whole column: the same
    # steps carried on to 0.4 pF, from the model point up
    variable clock_loads {0.0033953 0.00884774 0.0230561 0.0600815 0.156 0.406}

    # Thresholds in fractions of VDD
    variable delay_level 0.5
    variable slew_low    0.2
    variable slew_high   0.8

    # Grid point of the Verilog delays, the datasheet and the comparisons
    variable model_slew 0.0531329
    variable model_load 0.0033953

    # Edge of every input that is not the related pin, 20 % to 80 %
    variable side_slew 0.05

    # Time between steps of a sequence, in ns
    variable settle 1.0

    variable kit_lib  "libs.tech/combined/sky130.lib.spice"
    variable cell     ""
    variable cells    [dict create]
}

# ---------------------------------------------------------------------------
# Corners of the locked limits file
# ---------------------------------------------------------------------------

# Every [[corner]] table of a TOML file, as a list of dicts with name,
# process, vdd and temp. Any other line inside a corner table is refused.
proc char::read_corners {path} {
    if {![file isfile $path]} {
        error "no corner file $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in

    set corners {}
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line {}]]
        if {$text eq ""} {
            continue
        }
        if {[string match {\[*} $text]} {
            if {$current ne ""} {
                lappend corners [char::finish_corner $path $current]
            }
            set current [expr {$text eq {[[corner]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $text -> key value]} {
            error "$path:$number: unparsed line in a corner: $text"
        }
        if {[regexp {^"([^"]*)"$} $value -> inner]} {
            set value $inner
        } elseif {![string is double -strict $value]} {
            error "$path:$number: $key is neither a string nor a number: $value"
        }
        dict set current $key $value
    }
    if {$current ne ""} {
        lappend corners [char::finish_corner $path $current]
    }
    if {![llength $corners]} {
        error "$path holds no \[\[corner\]\]"
    }
    return $corners
}

# The corner NAME of a limits file
proc char::find_corner {path name} {
    foreach corner [char::read_corners $path] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "$path has no corner $name"
}

proc char::finish_corner {path corner} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path:[dict get $corner line]: corner has no $key"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "$path:[dict get $corner line]: $key is not a number"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "$path:[dict get $corner line]: process '[dict get $corner process]' is not a kit corner"
    }
    if {[dict get $corner vdd] <= 0} {
        error "$path:[dict get $corner line]: vdd is not positive"
    }
    dict remove $corner line
}

# ---------------------------------------------------------------------------
# Cell descriptions
# ---------------------------------------------------------------------------

proc char::describe {name body} {
    variable cells
    variable cell $name
    dict set cells $name [dict create clock "" outputs {} arcs {} clock_arcs {} \
        leakage {} inputs {} static {} invert 0 grid data]
    uplevel #0 $body
    set cell ""
    char::check_cell $name
}

# physical NAME: a slice with no signal pin, which gets area only
proc char::physical {name} {
    variable cells
    dict set cells $name [dict create physical 1]
}

proc char::is_physical {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "no description of cell $name"
    }
    dict exists $cells $name physical
}

proc char::cell_set {key value} {
    variable cells
    variable cell
    dict set cells $cell $key $value
}

proc char::cell_get {name key} {
    variable cells
    if {![dict exists $cells $name]} {
        error "no description of cell $name"
    }
    dict get $cells $name $key
}

# Task kinds of the clock arcs, output rise then fall: the side inputs
# rise with CK and fall before it, or in a cell with static inputs they
# are set before CK rises and held while it falls. In an inverting cell
# the output rises as the clock falls.
proc char::clock_kinds {name} {
    if {[char::cell_get $name invert]} {
        return {invert_rise invert_fall}
    }
    if {[llength [char::cell_get $name static]]} {
        return {static_rise static_fall}
    }
    return {clock_rise clock_fall}
}

# Load grid of a cell's tables, and the names of its delay and energy
# templates
proc char::cell_loads {name} {
    variable loads
    variable clock_loads
    expr {[char::cell_get $name grid] eq "clock" ? $clock_loads : $loads}
}

proc char::cell_templates {name} {
    expr {[char::cell_get $name grid] eq "clock"
        ? {clock_delay_grid clock_energy_grid} : {delay_grid energy_grid}}
}

# Output pins of a described cell, in order
proc char::output_pins {name} {
    lmap entry [char::cell_get $name outputs] {lindex $entry 0}
}

proc char::cell_append {key value} {
    variable cells
    variable cell
    set list [dict get $cells $cell $key]
    lappend list $value
    dict set cells $cell $key $list
}

# input NAME ...: the signal inputs, in port order
proc char::inputs {args} {
    char::cell_set inputs $args
}

# clock_input NAME: evaluation while high, precharge while low
proc char::clock_input {pin} {
    char::cell_set clock $pin
}

# static_inputs NAME ...: inputs that move only while the clock is low and
# are held through evaluation, such as those of a footed gate
proc char::static_inputs {args} {
    char::cell_set static $args
}

# inverting: a static driver whose outputs are the clock's complement,
# timed on the clock driver's load grid
proc char::inverting {} {
    char::cell_set invert 1
    char::cell_set grid clock
}

proc char::output {pin function} {
    char::cell_append outputs [list $pin $function]
}

# arc OUTPUT RELATED SIDES: RELATED rising makes OUTPUT rise during
# evaluation; each side state lists the inputs that are already high
proc char::arc {output related sides} {
    char::cell_append arcs [list $output $related $sides]
}

# clock_arc OUTPUT SIDES: CK rising with each side state's inputs makes
# OUTPUT rise; CK falling after they fell makes it fall. In a cell with
# static inputs, the side inputs are set before CK rises and held while
# it falls, and a side state may be empty.
proc char::clock_arc {output sides} {
    char::cell_append clock_arcs [list $output $sides]
}

# leakage HIGH: a static state, the inputs that are high
proc char::leakage {high} {
    char::cell_append leakage $high
}

proc char::check_cell {name} {
    set inputs [char::cell_get $name inputs]
    set clock  [char::cell_get $name clock]
    set outputs {}
    foreach entry [char::cell_get $name outputs] {
        lappend outputs [lindex $entry 0]
    }
    if {[llength $outputs] && $clock ni $inputs} {
        error "$name: clock '$clock' is not an input"
    }
    set static [char::cell_get $name static]
    foreach pin $static {
        if {$pin ni $inputs || $pin eq $clock} {
            error "$name: static input '$pin' is not a data input"
        }
    }
    foreach arc [char::cell_get $name arcs] {
        lassign $arc output related sides
        if {$output ni $outputs} {
            error "$name: arc to '$output', which is not an output"
        }
        if {$related ni $inputs || $related eq $clock} {
            error "$name: arc from '$related', which is not a data input"
        }
        if {$related in $static} {
            error "$name: arc from static input '$related', which never moves in evaluation"
        }
        if {![llength $sides]} {
            error "$name: arc $related to $output has no side state"
        }
        foreach side $sides {
            foreach pin $side {
                if {$pin ni $inputs || $pin eq $clock || $pin eq $related} {
                    error "$name: side input '$pin' of arc $related to $output"
                }
            }
        }
    }
    set invert [char::cell_get $name invert]
    if {$invert && ([llength $inputs] != 1 || [llength [char::cell_get $name arcs]])} {
        error "$name: an inverting cell has its clock as the only input and no data arc"
    }
    foreach arc [char::cell_get $name clock_arcs] {
        lassign $arc output sides
        if {$output ni $outputs} {
            error "$name: clock arc to '$output', which is not an output"
        }
        if {$invert && $sides ne "{}"} {
            error "$name: clock arc to $output of an inverting cell has a side state"
        }
        foreach side $sides {
            if {!$invert && ![llength $static] && ![llength $side]} {
                error "$name: clock arc to $output with no input to evaluate"
            }
            foreach pin $side {
                if {$pin ni $inputs || $pin eq $clock
                        || ([llength $static] && $pin ni $static)} {
                    error "$name: side input '$pin' of the clock arc to $output"
                }
            }
        }
    }
    foreach state [char::cell_get $name leakage] {
        foreach pin $state {
            if {$pin ni $inputs} {
                error "$name: leakage state names '$pin', which is not an input"
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Extracted netlists
# ---------------------------------------------------------------------------

# Port list of the subcircuit NAME in an extracted netlist. The netlist
# must hold that subcircuit whole, with devices, and nothing unread.
proc char::read_netlist {path name} {
    if {![file isfile $path]} {
        error "no extracted netlist $path"
    }
    set in [open $path]
    set text [read $in]
    close $in

    set ports ""
    set open 0
    set closed 0
    set devices 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            if {$open || $closed} {
                error "$path:$number: a second .subckt"
            }
            if {[lindex $line 1] ne $name} {
                error "$path:$number: subcircuit [lindex $line 1], not $name"
            }
            set ports [lrange $line 2 end]
            set open 1
        } elseif {$word eq ".ends"} {
            if {!$open} {
                error "$path:$number: .ends with no .subckt"
            }
            set open 0
            set closed 1
        } elseif {!$open} {
            error "$path:$number: line outside the subcircuit: $line"
        } elseif {[string match {x*} $word]} {
            if {[llength $line] < 6 || ![string match sky130_fd_pr__* [lindex $line 5]]} {
                error "$path:$number: unparsed device: $line"
            }
            incr devices
        } elseif {[string match {c*} $word]} {
            if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
                error "$path:$number: unparsed capacitor: $line"
            }
        } else {
            error "$path:$number: unparsed line: $line"
        }
    }
    if {!$closed} {
        error "$path: subcircuit $name is not closed"
    }
    if {$devices == 0} {
        error "$path: subcircuit $name holds no device"
    }
    return $ports
}

# Supply ports of a port list, in the order VPWR VGND VPB VNB. A slice
# that ties its wells inside has no VPB and VNB.
proc char::supply_ports {ports} {
    set supplies {}
    foreach pin {VPWR VGND VPB VNB} {
        if {$pin in $ports} {
            lappend supplies $pin
        }
    }
    return $supplies
}

# Text of the file at PATH; WHAT names it when the file is missing
proc char::slurp {path what} {
    if {![file isfile $path]} {
        error "no $what $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Width and height of MACRO in a LEF file that may hold many macros
proc char::lef_size {path macro} {
    set inside 0
    set found 0
    set sizes {}
    foreach line [split [char::slurp $path LEF] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "MACRO"} {
            set inside [expr {[lindex $words 1] eq $macro}]
            incr found $inside
        } elseif {$inside && [lindex $words 0] eq "SIZE"} {
            if {[llength $words] != 5 || [lindex $words 2] ne "BY" || [lindex $words 4] ne ";"
                    || ![string is double -strict [lindex $words 1]]
                    || ![string is double -strict [lindex $words 3]]} {
                error "$path: unparsed SIZE of $macro: [string trim $line]"
            }
            lappend sizes [list [lindex $words 1] [lindex $words 3]]
        } elseif {$inside && $words eq [list END $macro]} {
            set inside 0
        }
    }
    if {$found != 1} {
        error "$path holds $found macros $macro"
    }
    if {[llength $sizes] != 1} {
        error "$path: macro $macro has [llength $sizes] SIZE statements"
    }
    lindex $sizes 0
}

# Area of CELL from the SIZE statement of its LEF, in um2
proc char::lef_area {path cell} {
    lassign [char::lef_size $path $cell] width height
    format %.4f [expr {$width * $height}]
}
