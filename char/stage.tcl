# ===========================================================================
# stage.tcl: stage-1 evaluation time from the Liberty tables
# ===========================================================================

namespace eval char {
    # comparison clock, and the half period in which a stage evaluates
    variable stage_period 5.0

    # Every net of the path gets this wire load on top of its pin loads.
    # It is about 23 um of met3 at the 0.215 fF/um of the sky130hd RC
    # table, until the routed macro gives real figures.
    variable stage_wire 0.005

    # register input on each sum rail, as the benches load it
    variable stage_register 0.005

    # Evaluation of stage 1, rising edges only: CK from CLK falling, MFY,
    # four carries in a ripple and a sum. It is one gate longer than either
    # real path (to c4 or to S3), so that it bounds both. Each arc is {cell
    # related output driven-pins fixed-load}, and the fixed load "column"
    # is the whole CK column with its wire.
    variable stage_path {
        {dp_clkdrv CLK CK {} column}
        {dp_mf    CK MFY {dp_carry MFY dp_sum MFY} 0}
        {dp_carry CI CO  {dp_carry CI  dp_sum CI}  0}
        {dp_carry CI CO  {dp_carry CI  dp_sum CI}  0}
        {dp_carry CI CO  {dp_carry CI  dp_sum CI}  0}
        {dp_carry CI CO  {dp_carry CI  dp_sum CI}  0}
        {dp_sum   CI S   {}                        register}
    }

    # the same path on the complement rails
    variable stage_path_n {
        {dp_clkdrv CLK CK {} column}
        {dp_mf    CK   MFY_N {dp_carry MFY_N dp_sum MFY_N} 0}
        {dp_carry CI_N CO_N  {dp_carry CI_N  dp_sum CI_N}  0}
        {dp_carry CI_N CO_N  {dp_carry CI_N  dp_sum CI_N}  0}
        {dp_carry CI_N CO_N  {dp_carry CI_N  dp_sum CI_N}  0}
        {dp_carry CI_N CO_N  {dp_carry CI_N  dp_sum CI_N}  0}
        {dp_sum   CI_N S_N   {}                            register}
    }
}

# ---------------------------------------------------------------------------
# Table lookup
# ---------------------------------------------------------------------------

# Lower index and weight of VALUE between two points of GRID. A value
# outside the grid fails, because the tables are never extrapolated.
proc char::bracket {grid value what} {
    if {[llength $grid] < 2} {
        error "Liberty: $what has [llength $grid] points on an axis, too few to interpolate"
    }
    set previous ""
    foreach point $grid {
        if {![string is double -strict $point] || ($previous ne "" && $point <= $previous)} {
            error "Liberty: $what has an axis that does not rise: [join $grid {, }]"
        }
        set previous $point
    }
    if {![string is double -strict $value]} {
        error "Liberty: '$value' is not a number for $what"
    }
    if {$value < [lindex $grid 0] || $value > [lindex $grid end]} {
        error "Liberty: [format %.9g $value] is off the grid of $what ([join $grid {, }])"
    }
    set lower 0
    while {$lower < [llength $grid] - 2 && [lindex $grid [expr {$lower + 1}]] < $value} {
        incr lower
    }
    set low  [lindex $grid $lower]
    set high [lindex $grid [expr {$lower + 1}]]
    list $lower [expr {($value - $low) / ($high - $low)}]
}

# Value of one table group at SLEW and LOAD, bilinear between the four
# grid points around them
proc char::interpolate {library table slew load {what ""}} {
    if {$what eq ""} {
        set what [lindex $table 0]
    }
    lassign [char::table_values $library $table] slews loads rows
    lassign [char::bracket $slews $slew "$what, input slew"] i s
    lassign [char::bracket $loads $load "$what, load"] j l
    set near     [lindex $rows $i $j]
    set near_far [lindex $rows $i [expr {$j + 1}]]
    set far_near [lindex $rows [expr {$i + 1}] $j]
    set far      [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    expr {(1 - $s) * (1 - $l) * $near + (1 - $s) * $l * $near_far
        + $s * (1 - $l) * $far_near + $s * $l * $far}
}

# ---------------------------------------------------------------------------
# Arcs and loads
# ---------------------------------------------------------------------------

# Delay and slew tables of the arc from RELATED to OUTPUT of CELL in which
# OUTPUT makes EDGE, rise or fall. Exactly one timing group of the pair may
# carry a table of that edge, so that an arc named apart is never taken
# for it.
proc char::edge_tables {library cell output related edge} {
    if {$edge ni {rise fall}} {
        error "edge '$edge' is neither rise nor fall"
    }
    set word [expr {$edge eq "rise" ? "rising" : "falling"}]
    set pin [char::find_group [char::find_group $library cell $cell] pin $output]
    set found {}
    foreach timing [char::children $pin timing] {
        if {[char::attribute $timing related_pin] eq $related
                && [llength [char::children $timing cell_$edge]]} {
            lappend found $timing
        }
    }
    if {![llength $found]} {
        error "Liberty: $cell has no $word arc from $related to $output"
    }
    if {[llength $found] > 1} {
        error "Liberty: $cell has [llength $found] $word arcs from $related to $output"
    }
    set timing [lindex $found 0]
    set tables {}
    foreach kind [list cell_$edge ${edge}_transition] {
        set groups [char::children $timing $kind]
        if {[llength $groups] != 1} {
            error "Liberty: $cell $related to $output has [llength $groups] $kind tables"
        }
        lappend tables [lindex $groups 0]
    }
    return $tables
}

proc char::rise_tables {library cell output related} {
    char::edge_tables $library $cell $output $related rise
}

# Capacitance in pF of an input pin for an EDGE, rise or fall. Every pin
# of the stage path rises in evaluation, so it loads its driver with its
# rise capacitance; the clocks of the clock order fall.
proc char::input_capacitance {library cell pin edge} {
    if {$edge ni {rise fall}} {
        error "edge '$edge' is neither rise nor fall"
    }
    set value [char::attribute [char::find_group [char::find_group $library cell $cell] pin $pin] \
        ${edge}_capacitance]
    if {![string is double -strict $value] || $value <= 0} {
        error "Liberty: ${edge}_capacitance '$value' of $cell $pin is not a positive number"
    }
    return $value
}

# Load of one arc in pF: the pins that it drives, its fixed load (a number
# or "register") and the wire, or the CK column with its own wire
proc char::arc_load {library driven fixed} {
    variable stage_wire
    variable stage_register
    variable order_ck
    if {$fixed eq "column"} {
        return [char::column_load $library $order_ck rise]
    }
    if {$fixed eq "register"} {
        set fixed $stage_register
    }
    set load [expr {$fixed + $stage_wire}]
    foreach {cell pin} $driven {
        set load [expr {$load + [char::input_capacitance $library $cell $pin rise]}]
    }
    return $load
}

# ---------------------------------------------------------------------------
# Path
# ---------------------------------------------------------------------------

# Arcs of PATH in turn, each driven by the output slew of the one before
# and the first by SLEW. Returns the total delay and one row per arc of
# {name load input-slew delay output-slew}, all in ns and pF.
proc char::stage_figure {library path slew} {
    set total 0.0
    set rows {}
    foreach arc $path {
        lassign $arc cell related output driven fixed
        set name "$cell $related to $output"
        lassign [char::rise_tables $library $cell $output $related] delay_table slew_table
        set load [char::arc_load $library $driven $fixed]
        set delay [char::interpolate $library $delay_table $slew $load "$name cell_rise"]
        set next [char::interpolate $library $slew_table $slew $load "$name rise_transition"]
        lappend rows [list $name $load $slew $delay $next]
        set total [expr {$total + $delay}]
        set slew $next
    }
    list $total $rows
}

# Printed table of one corner's stage figure, in ps and fF
proc char::stage_lines {library corner path slew} {
    variable stage_period
    lassign [char::stage_figure $library $path $slew] total rows
    set half [expr {500 * $stage_period}]
    set lines [list [format "  %-24s %9s %9s %9s %9s" "arc at $corner" "load fF" "in ps" "delay ps" "out ps"]]
    foreach row $rows {
        lassign $row name load input delay output
        lappend lines [format "  %-24s %9.2f %9.1f %9.1f %9.1f" $name [expr {1000 * $load}] \
            [expr {1000 * $input}] [expr {1000 * $delay}] [expr {1000 * $output}]]
    }
    set margin [expr {$half - 1000 * $total}]
    lappend lines [format "  %-24s %9s %9s %9.1f" total "" "" [expr {1000 * $total}]]
    lappend lines [format "  %-24s %9s %9s %9.1f  %s" "margin to [format %.0f $half] ps" "" "" $margin \
        [expr {$margin >= 0 ? "fits" : "does not fit"}]]
    return $lines
}

# Printed stage figure of both corners, the true rails in full and the
# complement rails as a total
proc char::stage_report {libraries} {
    variable stage_period
    variable stage_path
    variable stage_path_n
    variable stage_wire
    variable stage_register
    variable model_slew
    set half [expr {500 * $stage_period}]
    set lines [list \
        [format "Stage 1 evaluation at %.0f MHz, rising edges, against half a period of %.0f ps" \
            [expr {1000 / $stage_period}] $half] \
        [format "  CLK falls with the grid's %.0f ps slew, and CK drives its whole column, as in the clock bench." \
            [expr {1000 * $model_slew}]] \
        [format "  Each other load is the rise capacitance of the driven pins plus %.1f fF of wire, and S drives %.1f fF of register." \
            [expr {1000 * $stage_wire}] [expr {1000 * $stage_register}]] \
        "  The register setup is not in the figure."]
    foreach corner {tt ss} {
        if {![dict exists $libraries $corner]} {
            error "no Liberty of corner $corner for the stage figure"
        }
        set library [dict get $libraries $corner]
        lappend lines {*}[char::stage_lines $library $corner $stage_path $model_slew]
        set total [lindex [char::stage_figure $library $stage_path_n $model_slew] 0]
        set margin [expr {$half - 1000 * $total}]
        lappend lines [format "  complement rails at %s (MFY_N, CI_N to CO_N, CI_N to S_N): %.1f ps, margin %.1f ps, %s" \
            $corner [expr {1000 * $total}] $margin [expr {$margin >= 0 ? "fits" : "does not fit"}]]
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Clock order
# ---------------------------------------------------------------------------

# The clock bench sets the CLK edge and the column wire of the sum
if {[info commands bench::clock_order] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] benches decks.tcl]
}

namespace eval char {
    # CLK edge of the clock bench as a 20 % to 80 % slew in ns
    variable order_clock_slew [expr {($slew_high - $slew_low) * $bench::clock_edge * 1e9}]

    # Wire of each clock in the bench, in pF: the run to the top row and a
    # section for each bit row
    variable order_wire [expr {($bench::run_c + [llength $bench::clock_rows] * $bench::row_c) * 1e12}]

    # Pins on each column, {cell pin count}
    variable order_ck  {{dp_mf CK 8} {dp_dualrail CK 1}}
    variable order_ckd {{dp_carry CK 8} {dp_sum CK 8}}

    # The footed outputs of a bit row, each with the pins that it drives
    variable order_footed {
        {dp_mf       MFZ   {dp_carry MFZ}}
        {dp_mf       MFZ_N {dp_carry MFZ_N}}
        {dp_mf       MFY   {dp_carry MFY dp_sum MFY}}
        {dp_mf       MFY_N {dp_carry MFY_N dp_sum MFY_N}}
        {dp_dualrail Q     {dp_carry CI dp_sum CI}}
        {dp_dualrail Q_N   {dp_carry CI_N dp_sum CI_N}}
    }
}

# Load in pF of a column of {cell pin count} with the bench's wire, for a
# clock edge that rises or falls
proc char::column_load {library column edge} {
    variable order_wire
    set load $order_wire
    foreach entry $column {
        lassign $entry cell pin count
        set load [expr {$load + $count * [char::input_capacitance $library $cell $pin $edge]}]
    }
    return $load
}

# The clock bench's order from the Liberty: CLK to CKD fall, less CLK to CK
# fall and the slowest footed output's fall after CK, each at the slew and
# load of its net. Returns a dict of the loads in pF and the times in ns.
proc char::clock_order {library} {
    variable order_clock_slew
    variable order_ck
    variable order_ckd
    variable order_footed
    set ck_load  [char::column_load $library $order_ck fall]
    set ckd_load [char::column_load $library $order_ckd fall]

    lassign [char::edge_tables $library dp_clkdrv CK CLK fall] delay slew
    set ck_delay [char::interpolate $library $delay $order_clock_slew $ck_load "dp_clkdrv CLK to CK cell_fall"]
    set ck_slew  [char::interpolate $library $slew $order_clock_slew $ck_load "dp_clkdrv CLK to CK fall_transition"]
    lassign [char::edge_tables $library dp_clkdrv CKD CLK fall] delay slew
    set ckd_delay [char::interpolate $library $delay $order_clock_slew $ckd_load "dp_clkdrv CLK to CKD cell_fall"]
    set ckd_slew  [char::interpolate $library $slew $order_clock_slew $ckd_load "dp_clkdrv CLK to CKD fall_transition"]

    set footed_delay 0.0
    set footed_pin ""
    foreach entry $order_footed {
        lassign $entry cell output driven
        set load 0.0
        foreach {other pin} $driven {
            set load [expr {$load + [char::input_capacitance $library $other $pin fall]}]
        }
        set delay [char::interpolate $library [lindex [char::edge_tables $library $cell $output CK fall] 0] \
            $ck_slew $load "$cell CK to $output cell_fall"]
        if {$delay > $footed_delay} {
            set footed_delay $delay
            set footed_pin "$cell $output"
        }
    }
    dict create ck_load $ck_load ckd_load $ckd_load ck_delay $ck_delay ck_slew $ck_slew \
        ckd_delay $ckd_delay ckd_slew $ckd_slew footed $footed_pin footed_delay $footed_delay \
        mf_fall [expr {$ck_delay + $footed_delay}] \
        order [expr {$ckd_delay - $ck_delay - $footed_delay}]
}

# Printed clock loads, clock edges at those loads and the order of each
# corner, in fF and ps
proc char::order_lines {libraries} {
    variable order_clock_slew
    set lines [list [format "Clock columns of dp_clkdrv at a CLK slew of %.0f ps, in fF and ps" \
        [expr {1000 * $order_clock_slew}]]]
    lappend lines [format "  %-6s %-5s %8s %8s %8s %8s %8s" corner clock load rise rslew fall fslew]
    dict for {corner library} $libraries {
        set order [char::clock_order $library]
        foreach clock {CK CKD} key {ck_load ckd_load} {
            set load [dict get $order $key]
            set values {}
            foreach edge {rise fall} {
                lassign [char::edge_tables $library dp_clkdrv $clock CLK $edge] delay slew
                foreach table [list $delay $slew] {
                    lappend values [expr {1000 * [char::interpolate $library $table \
                        $order_clock_slew $load "dp_clkdrv CLK to $clock"]}]
                }
            }
            lappend lines [format "  %-6s %-5s %8.1f %8.1f %8.1f %8.1f %8.1f" $corner $clock \
                [expr {1000 * $load}] {*}$values]
        }
    }
    lappend lines "Clock order from the Liberty, in ps"
    lappend lines [format "  %-6s %-20s %8s %8s %8s" corner "slowest footed" "mf fall" "ckd fall" order]
    dict for {corner library} $libraries {
        set order [char::clock_order $library]
        lappend lines [format "  %-6s %-20s %8.1f %8.1f %8.1f" $corner [dict get $order footed] \
            [expr {1000 * [dict get $order mf_fall]}] [expr {1000 * [dict get $order ckd_delay]}] \
            [expr {1000 * [dict get $order order]}]]
    }
    return $lines
}
