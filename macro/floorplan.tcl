# ---------------------------------------------------------------------------
# floorplan.tcl: reads a floorplan and computes slice placements
# ---------------------------------------------------------------------------

namespace eval fp {
    # Latch-up: every device within 15 um of a tie (LU.2, LU.3), so tie
    # slices stand at most 28 um apart and a row's ends at most 14 um from one.
    variable tie_gap  28.0
    variable tie_edge 14.0
    variable grid     0.005
}

# ---------------------------------------------------------------------------
# Lengths on the 0.005 um grid, as whole grid steps
# ---------------------------------------------------------------------------

proc fp::steps {value what} {
    variable grid
    if {![string is double -strict $value] || $value < 0} {
        error "$what: \"$value\" is not a length in um"
    }
    set count [expr {round($value / $grid)}]
    if {abs($count * $grid - $value) > 1e-9} {
        error "$what: $value um is not on the $grid um grid"
    }
    return $count
}

proc fp::um {count} {
    variable grid
    format %.3f [expr {$count * $grid}]
}

# ---------------------------------------------------------------------------
# Floorplan description
# ---------------------------------------------------------------------------

proc fp::read_plan {path} {
    if {![file readable $path]} {
        error "floorplan $path can't be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set plan [dict create rows {} twocut {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line}]} {
            error "$path:$number: can't be read as words"
        }
        set words [lassign $line keyword]
        switch -- $keyword {
            design - netlist {
                if {[llength $words] != 1} {
                    error "$path:$number: $keyword takes one value"
                }
                dict set plan $keyword [lindex $words 0]
            }
            margin {
                if {[llength $words] != 2} {
                    error "$path:$number: margin takes x and y"
                }
                dict set plan margin [list \
                    [steps [lindex $words 0] "$path:$number margin"] \
                    [steps [lindex $words 1] "$path:$number margin"]]
            }
            twocut {
                if {[llength $words] == 0} {
                    error "$path:$number: twocut takes one or more net patterns"
                }
                dict lappend plan twocut {*}$words
            }
            row {
                if {[llength $words] == 0} {
                    error "$path:$number: empty row"
                }
                set slices {}
                foreach word $words {
                    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*):([A-Za-z_][A-Za-z0-9_]*)$} \
                            $word -> instance master]} {
                        lappend slices [list $instance $master]
                    } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
                        lappend slices [list "" $word]
                    } else {
                        error "$path:$number: \"$word\" is neither MASTER nor NAME:MASTER"
                    }
                }
                dict lappend plan rows $slices
            }
            default {
                error "$path:$number: unknown keyword \"$keyword\""
            }
        }
    }

    foreach key {design netlist margin} {
        if {![dict exists $plan $key]} {
            error "floorplan $path has no $key"
        }
    }
    if {[llength [dict get $plan rows]] == 0} {
        error "floorplan $path has no row"
    }
    return $plan
}

# ---------------------------------------------------------------------------
# Slice sizes and classes from LEF
# ---------------------------------------------------------------------------

# Returns a dict of master -> {width height class}, in grid steps
proc fp::read_lef {paths} {
    set masters [dict create]
    foreach path $paths {
        if {![file readable $path]} {
            error "LEF $path can't be read"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel

        set macro ""
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[regexp {^MACRO\s+(\S+)$} $line -> macro]} {
                dict set masters $macro [dict create class "" width "" height ""]
            } elseif {$macro eq ""} {
                continue
            } elseif {[regexp {^CLASS\s+([^;]*?)\s*;$} $line -> class]} {
                dict set masters $macro class $class
            } elseif {[regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $line -> width height]} {
                dict set masters $macro width  [steps $width  "$path $macro SIZE"]
                dict set masters $macro height [steps $height "$path $macro SIZE"]
            } elseif {[regexp "^END\\s+$macro\$" $line]} {
                foreach key {class width height} {
                    if {[dict get $masters $macro $key] eq ""} {
                        error "LEF $path: macro $macro has no [string toupper $key]"
                    }
                }
                set macro ""
            }
        }
        if {$macro ne ""} {
            error "LEF $path: macro $macro is not closed"
        }
    }
    return $masters
}

# ---------------------------------------------------------------------------
# Ties drawn inside logic slices, from the slice models of layout/build.tcl
# ---------------------------------------------------------------------------

# Returns a dict of master -> tie centres in grid steps from the slice's
# left edge, for each model file that names ties
proc fp::read_models {paths} {
    set ties [dict create]
    foreach path $paths {
        if {![file readable $path]} {
            error "slice model $path can't be read"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[catch {dict size $text}] || ![dict exists $text cellname]} {
            error "slice model $path is not a dict with a cellname"
        }
        if {![dict exists $text ties]} {
            error "slice model $path has no ties"
        }
        set centres {}
        foreach centre [dict get $text ties] {
            lappend centres [steps $centre "$path tie"]
        }
        if {[llength $centres]} {
            dict set ties [dict get $text cellname] $centres
        }
    }
    return $ties
}

# Masters with the tie centres of TIES added to the logic slices among them
proc fp::add_ties {masters ties} {
    dict for {master centres} $ties {
        if {![dict exists $masters $master] || [is_tie $masters $master]} {
            continue
        }
        set width [dict get $masters $master width]
        foreach centre $centres {
            if {$centre <= 0 || $centre >= $width} {
                error "$master: tie at [um $centre] um lies outside its [um $width] um"
            }
        }
        dict set masters $master ties $centres
    }
    return $masters
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

proc fp::is_tie {masters master} {
    expr {[dict get $masters $master class] eq "CORE WELLTAP"}
}

# Checks the tie distances of one row, given as a list of {instance
# master}. Tie slices count at their centre, and a logic slice with ties
# drawn inside at each of them. Returns the widest gap in um, or raises an
# error.
proc fp::check_ties {masters row label} {
    variable tie_gap
    variable tie_edge

    set x 0
    set ties {}
    foreach slice $row {
        lassign $slice instance master
        set width [dict get $masters $master width]
        if {[is_tie $masters $master]} {
            lappend ties [expr {$x * 2 + $width}]
        } elseif {[dict exists $masters $master ties]} {
            foreach centre [dict get $masters $master ties] {
                lappend ties [expr {($x + $centre) * 2}]
            }
        }
        incr x $width
    }
    set length [expr {$x * 2}]
    if {$ties eq ""} {
        error "$label has no tie slice"
    }

    # Centres in half steps, so that an odd-width slice stays exact
    set gaps [list [list [lindex $ties 0] $tie_edge "its left end"]]
    foreach left [lrange $ties 0 end-1] right [lrange $ties 1 end] {
        lappend gaps [list [expr {$right - $left}] $tie_gap "ties at [um [expr {$left / 2.0}]] um and [um [expr {$right / 2.0}]] um"]
    }
    lappend gaps [list [expr {$length - [lindex $ties end]}] $tie_edge "its right end"]

    set widest 0
    foreach gap $gaps {
        lassign $gap span limit where
        set limit_half [expr {2 * [steps $limit limit]}]
        if {$span > $limit_half} {
            error "$label: [um [expr {$span / 2.0}]] um between $where, over the $limit um tie distance"
        }
        set widest [expr {max($widest, $span)}]
    }
    return [um [expr {$widest / 2.0}]]
}

# Returns a dict with the die size and one placement per slice:
# {name master x y orient}, in um, rows alternating N and FS.
proc fp::place {plan masters} {
    lassign [dict get $plan margin] margin_x margin_y

    set placements {}
    set names {}
    set height ""
    set widest 0
    set y $margin_y
    set number 0
    foreach row [dict get $plan rows] {
        set label "row $number"
        foreach slice $row {
            lassign $slice instance master
            if {![dict exists $masters $master]} {
                error "$label: no LEF for $master"
            }
            set slice_height [dict get $masters $master height]
            if {$height eq ""} {
                set height $slice_height
            } elseif {$slice_height != $height} {
                error "$label: $master is not one row high"
            }
        }
        check_ties $masters $row $label

        set orient [expr {$number % 2 ? "FS" : "N"}]
        set x $margin_x
        set column 0
        foreach slice $row {
            lassign $slice instance master
            if {$instance eq ""} {
                set instance "${master}_r${number}_c${column}"
            }
            if {$instance in $names} {
                error "$label: $instance is placed twice"
            }
            lappend names $instance
            lappend placements [list $instance $master [um $x] [um $y] $orient]
            incr x [dict get $masters $master width]
            incr column
        }
        set widest [expr {max($widest, $x - $margin_x)}]
        incr y $height
        incr number
    }

    dict create \
        width  [um [expr {$widest + 2 * $margin_x}]] \
        height [um [expr {$y + $margin_y}]] \
        core   [list [um $margin_x] [um $margin_y] [um [expr {$margin_x + $widest}]] [um [expr {$y}]]] \
        placements $placements
}
