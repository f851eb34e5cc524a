# ---------------------------------------------------------------------------
# test_summary.tcl: tests of the datasheet tables of make summary
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source char/summary.tcl

set scratch [file normalize [makeDirectory summary_scratch]]
set stage_lib tests/cases/summary_stage.lib
set cells_lib tests/cases/summary_cells.lib
set slices_lef tests/cases/summary_slices.lef
set slices_spice tests/cases/summary_slices.spice
set slice_model tests/cases/summary_model.tcl

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Text of PATH with the first occurrence of each FROM replaced by its TO
proc edited {path args} {
    set text [slurp $path]
    foreach {from to} $args {
        set at [string first $from $text]
        if {$at < 0} {
            error "no '$from' in $path"
        }
        set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    }
    return $text
}

# The made-up library, parsed, with the first FROM of its text replaced
# by TO
proc stage_library {{from ""} {to ""}} {
    if {$from eq ""} {
        return [char::parse_liberty [slurp $::stage_lib]]
    }
    char::parse_liberty [edited $::stage_lib $from $to]
}

# The made-up slices as the only corner tt, with the edits of edited
proc cells_tt {args} {
    dict create tt [char::parse_liberty [edited $::cells_lib {*}$args]]
}

# The made-up slices at tt, and with the edits of edited at ss
proc cells_tt_ss {args} {
    dict create tt [char::parse_liberty [slurp $::cells_lib]] \
        ss [char::parse_liberty [edited $::cells_lib {*}$args]]
}

proc rise_table {library cell output related} {
    lindex [char::rise_tables $library $cell $output $related] 0
}

# The made-up cases take the wire and the register at 5 fF each
set wire_setup {
    set saved [list $char::stage_wire $char::stage_register]
    set char::stage_wire 0.005
    set char::stage_register 0.005
}
set wire_cleanup {
    lassign $saved char::stage_wire char::stage_register
}

# CK of case_a drives CI of case_b, whose CO drives 2 fF
set two_arcs {
    {case_a CK Y  {case_b CI} 0}
    {case_b CI CO {}          0.002}
}

# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

# Halfway up the slews and a quarter along the loads from the first point:
# 0.110 on the first row, 0.135 on the second, 0.1225 between
test summary-lookup-1 {bilinear value between four grid points, by hand} {
    set library [stage_library]
    format %.6f [char::interpolate $library [rise_table $library case_a Y CK] 0.03 0.002]
} 0.122500

test summary-lookup-2 {a grid point and the far corner give the table values} {
    set library [stage_library]
    set table [rise_table $library case_a Y CK]
    list [format %.6f [char::interpolate $library $table 0.05 0.005]] \
        [format %.6f [char::interpolate $library $table 0.1 0.01]] \
        [format %.6f [char::interpolate $library $table 0.01 0.001]]
} {0.180000 0.330000 0.100000}

test summary-lookup-3 {a slew just past the grid's last fails} -body {
    set library [stage_library]
    char::interpolate $library [rise_table $library case_a Y CK] 0.1001 0.005
} -returnCodes error -result {Liberty: 0.1001 is off the grid of cell_rise, input slew (0.01, 0.05, 0.1)}

test summary-lookup-4 {a load just past the grid's last fails} -body {
    set library [stage_library]
    char::interpolate $library [rise_table $library case_a Y CK] 0.05 0.0100001
} -returnCodes error -result {Liberty: 0.0100001 is off the grid of cell_rise, load (0.001, 0.005, 0.01)}

test summary-lookup-5 {a slew just under the grid's first fails} -body {
    set library [stage_library]
    char::interpolate $library [rise_table $library case_a Y CK] 0.0099 0.005
} -returnCodes error -result {Liberty: 0.0099 is off the grid of cell_rise, input slew (0.01, 0.05, 0.1)}

test summary-lookup-6 {an axis that does not rise fails} -body {
    set library [stage_library {index_2 ("0.001, 0.005, 0.01")} {index_2 ("0.001, 0.01, 0.005")}]
    char::interpolate $library [rise_table $library case_a Y CK] 0.05 0.005
} -returnCodes error -result {Liberty: cell_rise, load has an axis that does not rise: 0.001, 0.01, 0.005}

test summary-lookup-7 {a table with more rows than slews fails} -body {
    set library [stage_library {index_1 ("0.01, 0.05, 0.1")} {index_1 ("0.05")}]
    char::interpolate $library [rise_table $library case_a Y CK] 0.05 0.005
} -returnCodes error -result {Liberty: table has 3 rows for 1 slews}

# ---------------------------------------------------------------------------
# Arcs, loads and a garbled Liberty
# ---------------------------------------------------------------------------

# The falling arc of case_a is named first and carries larger values, so
# a reader that took it would give 0.58 here
test summary-arc-1 {the rising arc is taken where the falling one is named apart} {
    set library [stage_library]
    lassign [char::rise_tables $library case_a Y CK] delay slew
    list [char::interpolate $library $delay 0.05 0.005] [char::interpolate $library $slew 0.05 0.005]
} {0.18 0.05}

test summary-arc-2 {a missing cell fails} -body {
    char::rise_tables [stage_library] case_c Y CK
} -returnCodes error -result {Liberty: no cell (case_c) in library (summary_stage)}

test summary-arc-3 {a missing pin fails} -body {
    char::rise_tables [stage_library] case_b CX CI
} -returnCodes error -result {Liberty: no pin (CX) in cell (case_b)}

test summary-arc-4 {a missing arc fails} -body {
    char::rise_tables [stage_library] case_b CO CK
} -returnCodes error -result {Liberty: case_b has no rising arc from CK to CO}

test summary-arc-5 {an arc with only its falling table fails} -body {
    char::rise_tables [stage_library {timing_type : combinational_rise;
        cell_rise} {timing_type : combinational_rise;
        cell_fall}] case_a Y CK
} -returnCodes error -result {Liberty: case_a has no rising arc from CK to Y}

test summary-arc-6 {a missing slew table fails} -body {
    char::rise_tables [stage_library rise_transition fall_transition] case_a Y CK
} -returnCodes error -result {Liberty: case_a CK to Y has 0 rise_transition tables}

test summary-arc-7 {two rising arcs of one pin pair fail} -body {
    char::rise_tables [stage_library {timing_type : combinational_fall;
        cell_fall} {timing_type : combinational_fall;
        cell_rise}] case_a Y CK
} -returnCodes error -result {Liberty: case_a has 2 rising arcs from CK to Y}

test summary-arc-8 {a driven pin with no rise capacitance fails} -setup $wire_setup -body {
    char::arc_load [stage_library {rise_capacitance : 0.001;} {}] {case_b CI} 0
} -cleanup $wire_cleanup -returnCodes error -result {Liberty: pin (CI) has no rise_capacitance}

test summary-arc-9 {a Liberty with an attribute left open fails} -body {
    stage_library {related_pin : "CK";} {related_pin : "CK"}
} -returnCodes error -result {Liberty: attribute related_pin: unparsed value}

test summary-arc-10 {a Liberty cut short fails} -body {
    char::parse_liberty [string range [slurp $stage_lib] 0 end-3]
} -returnCodes error -result {Liberty: group library (summary_stage) is not closed}

test summary-arc-11 {a table value that is not a number fails} -body {
    set library [stage_library {"0.120, 0.180, 0.260"} {"0.120, O.180, 0.260"}]
    char::interpolate $library [rise_table $library case_a Y CK] 0.03 0.002
} -returnCodes error -result {Liberty: cell_rise value 'O.180' is not a number}

test summary-arc-12 {a load of rise capacitances, wire and register in pF} -setup $wire_setup -body {
    set library [stage_library]
    list [char::arc_load $library {case_b CI case_a CK} 0] [char::arc_load $library {} register]
} -cleanup $wire_cleanup -result {0.008 0.01}

# ---------------------------------------------------------------------------
# Path
# ---------------------------------------------------------------------------

# case_a at 30 ps and 6 fF: halfway between the first two slews and a
# fifth along from 5 fF, 0.152 and 0.196 on the rows, 0.174 ns; its slew
# 0.046 and 0.056, 0.051 ns. case_b at 51 ps and 7 fF: 2 % along from
# 50 ps and 40 % along from 5 fF, 0.099 and 0.126, 0.09954 ns; its slew
# 0.048 and 0.058, 0.0482 ns.
test summary-path-1 {two arcs against a hand sum} -setup $wire_setup -body {
    lassign [char::stage_figure [stage_library] $two_arcs 0.03] total rows
    list [format %.5f $total] [lmap row $rows {
        lmap value [lrange $row 1 end] {format %.5f $value}
    }]
} -cleanup $wire_cleanup -result {0.27354 {{0.00600 0.03000 0.17400 0.05100} {0.00700 0.05100 0.09954 0.04820}}}

test summary-path-2 {a slew that leaves the grid on the way fails} -setup $wire_setup -body {
    char::stage_figure [stage_library] $two_arcs 0.2
} -cleanup $wire_cleanup -returnCodes error -result {Liberty: 0.2 is off the grid of case_a CK to Y cell_rise, input slew (0.01, 0.05, 0.1)}

test summary-path-3 {a load past the grid fails} -setup $wire_setup -body {
    char::stage_figure [stage_library] {{case_b CI CO {} 0.0051}} 0.03
} -cleanup $wire_cleanup -returnCodes error -result {Liberty: 0.0101 is off the grid of case_b CI to CO cell_rise, load (0.001, 0.005, 0.01)}

test summary-path-4 {the printed table gives the total and the margin} -setup $wire_setup -body {
    lrange [char::stage_lines [stage_library] case $two_arcs 0.03] end-1 end
} -cleanup $wire_cleanup -result [list \
    [format "  %-24s %9s %9s %9.1f" total "" "" 273.5] \
    [format "  %-24s %9s %9s %9.1f  %s" "margin to 2500 ps" "" "" 2226.5 fits]]

test summary-path-5 {a total past half the period does not fit} -setup {
    eval $wire_setup
    set period $char::stage_period
    set char::stage_period 0.5
} -body {
    lindex [char::stage_lines [stage_library] case $two_arcs 0.03] end
} -cleanup {
    set char::stage_period $period
    eval $wire_cleanup
} -result [format "  %-24s %9s %9s %9.1f  %s" "margin to 250 ps" "" "" -23.5 "does not fit"]

# ---------------------------------------------------------------------------
# Stage figure of the committed Liberty, by hand
# ---------------------------------------------------------------------------

# Tables read from the Liberty text line by line, apart from the parser:
# "cell pin related kind" -> rows, "cell pin related kind axes" -> the
# slews and loads of its template, and "cell pin" -> rise capacitance
proc hand_tables {text} {
    set templates [dict create]
    foreach {-> name slews loads} [regexp -all -inline \
            {(?:lu_table_template|power_lut_template) \((\S+)\) \{\s*variable_1[^;]*;\s*variable_2[^;]*;\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);} \
            $text] {
        if {[dict exists $templates $name]} {
            error "hand: template $name is defined twice"
        }
        dict set templates $name [list [split [string map {" " ""} $slews] ,] \
            [split [string map {" " ""} $loads] ,]]
    }
    if {![dict size $templates]} {
        error "hand: the Liberty has no template"
    }
    set tables [dict create]
    set cell ""
    set pin ""
    set related ""
    set kind ""
    foreach line [split $text \n] {
        if {$kind ne ""} {
            append values $line
            if {[string match {*);*} $line]} {
                set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {
                    split [string map {" " "" \" ""} $row] ,
                }]
                dict set tables "$cell $pin $related $kind" $rows
                dict set tables "$cell $pin $related $kind axes" [dict get $templates $template]
                set kind ""
            }
        } elseif {[regexp {^\s*cell \((\S+)\)} $line -> cell]} {
            set pin ""
        } elseif {[regexp {^\s*pin \((\S+)\)} $line -> pin]
                || [regexp {^\s*timing \(\)} $line]} {
            set related ""
        } elseif {[regexp {^\s*rise_capacitance : (\S+);} $line -> value]} {
            dict set tables "$cell $pin" $value
        } elseif {[regexp {^\s*related_pin : "(\S+)";} $line -> related]} {
        } elseif {[regexp {^\s*(cell_rise|rise_transition|cell_fall|fall_transition) \((\S+)\)} $line \
                -> kind template]} {
            if {![dict exists $templates $template]} {
                error "hand: table $kind of $cell $pin uses the unknown template $template"
            }
            set values ""
        }
    }
    return $tables
}

# Linear along the loads on the two slew rows around SLEW, then along
# the slews
proc hand_value {tables key slew load} {
    lassign [dict get $tables "$key axes"] slews loads
    set rows [dict get $tables $key]
    set on_rows {}
    for {set i 0} {$i < [llength $slews] - 1} {incr i} {
        if {$slew >= [lindex $slews $i] && $slew <= [lindex $slews $i+1]} {
            break
        }
    }
    for {set j 0} {$j < [llength $loads] - 1} {incr j} {
        if {$load >= [lindex $loads $j] && $load <= [lindex $loads $j+1]} {
            break
        }
    }
    if {$i == [llength $slews] - 1 || $j == [llength $loads] - 1} {
        error "hand: $slew ns or $load pF is off the grid"
    }
    foreach row [list $i [expr {$i + 1}]] {
        set low [lindex $rows $row $j]
        set high [lindex $rows $row $j+1]
        lappend on_rows [expr {$low + ($high - $low) * ($load - [lindex $loads $j])
            / ([lindex $loads $j+1] - [lindex $loads $j])}]
    }
    lassign $on_rows low high
    expr {$low + ($high - $low) * ($slew - [lindex $slews $i])
        / ([lindex $slews $i+1] - [lindex $slews $i])}
}

# Stage 1 by hand, in ps: dp_clkdrv CLK to CK at 53.1329 ps into eight
# dp_mf, a dp_dualrail and 37.204 fF of column wire, dp_mf CK to MFY into
# MFY of dp_carry and dp_sum, four dp_carry CI to CO into CI of dp_carry
# and dp_sum, dp_sum CI to S into the register, 5 fF of wire on each net
# after the column. FIRST names the table of the clock arc of dp_mf.
proc hand_stage {path {first cell_rise}} {
    set tables [hand_tables [slurp $path]]
    set wire 0.005
    set slew 0.0531329
    set total 0.0
    set column [expr {8 * [dict get $tables "dp_mf CK"] + [dict get $tables "dp_dualrail CK"] + 0.036648}]
    set arcs [list [list dp_clkdrv CK CLK cell_rise $column]]
    lappend arcs [list dp_mf MFY CK $first \
        [expr {[dict get $tables "dp_carry MFY"] + [dict get $tables "dp_sum MFY"] + $wire}]]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend arcs [list dp_carry CO CI cell_rise \
            [expr {[dict get $tables "dp_carry CI"] + [dict get $tables "dp_sum CI"] + $wire}]]
    }
    lappend arcs [list dp_sum S CI cell_rise [expr {0.005 + $wire}]]
    foreach arc $arcs {
        lassign $arc cell pin related kind load
        set total [expr {$total + [hand_value $tables "$cell $pin $related $kind" $slew $load]}]
        set slew [hand_value $tables "$cell $pin $related rise_transition" $slew $load]
    }
    expr {1000 * $total}
}

# Total that the summary prints for CORNER
proc printed_total {corner} {
    set libraries [dict create]
    foreach name {tt ss} {
        dict set libraries $name [char::parse_liberty [slurp lib/datapath_$name.lib]]
    }
    set lines [char::stage_report $libraries]
    set at [lsearch -glob $lines "  arc at $corner *"]
    set found [lsearch -inline -glob [lrange $lines $at end] "  total *"]
    if {$at < 0 || ![regexp {^\s+total\s+(\S+)$} $found -> total]} {
        error "no total of $corner in the stage report"
    }
    return $total
}

# The report prints 0.1 ps, so 0.1 ps holds rounding and nothing more
test summary-hand-1 {the stage total of the committed Liberty against a hand sum, tt and ss} {
    lmap corner {tt ss} {
        set hand [hand_stage lib/datapath_$corner.lib]
        set printed [printed_total $corner]
        puts [format "stage 1 at %s: printed %.1f ps, by hand %.2f ps" $corner $printed $hand]
        expr {abs($printed - $hand) <= 0.1}
    }
} {1 1}

test summary-hand-2 {a hand sum with the precharge table of the clock arc misses by far} {
    lmap corner {tt ss} {
        expr {abs([printed_total $corner] - [hand_stage lib/datapath_$corner.lib cell_fall]) > 10}
    }
} {1 1}

test summary-hand-3 {the printed tt total is well apart from twice or half of the hand sum} {
    set hand [hand_stage lib/datapath_tt.lib]
    set printed [printed_total tt]
    list [expr {abs($printed - 2 * $hand) > 10}] [expr {abs($printed - $hand / 2) > 10}]
} {1 1}

# ---------------------------------------------------------------------------
# Tables of one slice
# ---------------------------------------------------------------------------

# Edit that renames the group HEAD whose next line starts with NEXT
proc renamed {head next to} {
    list "$head \{\n$next" "$to \{\n$next"
}

# first lines of the two tables of the arc from D to S
set d_delay {          values ("0.1450}
set d_slew  {          values ("0.0750}

# ss of case_sum: D to S at 162 ps, the D slew table's largest value cut
# to 120 ps so that the largest is the CK table's 160 ps, D at 1.49 fF and
# the second state at 1.375 nW
set sum_at_ss {
    {"0.1450, 0.2250"} {"0.1620, 0.2250"}
    {"0.0950, 0.5200"} {"0.0950, 0.1200"}
    {capacitance : 0.00141;} {capacitance : 0.00149;}
    {value : 1.25;} {value : 1.375;}
}

# CK arcs only, rise and fall, and two static inputs without arcs. The
# largest slew (470 ps) is in the second of four tables.
test summary-slice-tables-1 {a gate with clock arcs only, by hand} {
    join [char::slice_lines [cells_tt] tt case_gate] \n
} {Arcs of case_gate at 53 ps input slew and 3.4 fF, in ps
  arc            corner edge      delay     slew
  CK to Z        tt     rise      210.0     80.0
  CK to Z        tt     fall      120.0     40.0
  CK to Z_N      tt     rise      230.0     85.0
  CK to Z_N      tt     fall      130.0     45.0
Largest output slew of case_gate at tt: 470 ps
Input capacitance of case_gate, in fF
  pin            tt
  A            1.20
  B            1.37
  CK           4.52
Leakage of case_gate, in nW
  !A & !B & !CK                                           0.750
  A & B & CK                                              2.125}

# The data arc rises only. The largest slew is in the last table at tt
# and in the first at ss.
test summary-slice-tables-2 {a sum with a data arc, two corners, by hand} {
    join [char::slice_lines [cells_tt_ss {*}$sum_at_ss] {tt ss} case_sum] \n
} {Arcs of case_sum at 53 ps input slew and 3.4 fF, in ps
  arc            corner edge      delay     slew
  CK to S        tt     rise      160.0     70.0
  CK to S        tt     fall      110.0     35.0
  CK to S        ss     rise      160.0     70.0
  CK to S        ss     fall      110.0     35.0
  D to S         tt     rise      145.0     75.0
  D to S         ss     rise      162.0     75.0
Largest output slew of case_sum at tt: 520 ps
Largest output slew of case_sum at ss: 160 ps
Input capacitance of case_sum, in fF
  pin            tt      ss
  D            1.41    1.49
  CK           3.88    3.88
Leakage of case_sum, in nW
  !D & !CK                                                0.500   0.500
  D & CK                                                  1.250   1.375}

test summary-slice-tables-3 {a missing cell fails} -body {
    char::slice_lines [cells_tt] tt case_none
} -returnCodes error -result {Liberty: no cell (case_none) in library (summary_cells)}

test summary-slice-tables-4 {a cell with no arc fails} -body {
    char::slice_lines [cells_tt] tt case_tap
} -returnCodes error -result {Liberty: case_tap has no arc}

test summary-slice-tables-5 {an output with no timing group fails} -body {
    char::slice_lines [cells_tt "pin (S) \{" "pin (T) \{ direction : output; \}\n    pin (S) \{"] tt case_sum
} -returnCodes error -result {Liberty: case_sum output T has no timing group}

test summary-slice-tables-6 {a timing group with no delay table fails} -body {
    char::slice_lines [cells_tt {*}[renamed {cell_rise (grid2)} $d_delay {rise_power (grid2)}] \
        {*}[renamed {rise_transition (grid2)} $d_slew {rise_power (grid2)}]] tt case_sum
} -returnCodes error -result {Liberty: case_sum D to S has no delay table}

test summary-slice-tables-7 {a delay table without its slew table fails} -body {
    char::slice_lines [cells_tt {*}[renamed {rise_transition (grid2)} $d_slew {rise_power (grid2)}]] \
        tt case_sum
} -returnCodes error -result {Liberty: case_sum D to S has 1 cell_rise and 0 rise_transition tables}

test summary-slice-tables-8 {a related pin that the cell lacks fails} -body {
    char::slice_lines [cells_tt {related_pin : "D";} {related_pin : "DX";}] tt case_sum
} -returnCodes error -result {Liberty: no pin (DX) in cell (case_sum)}

test summary-slice-tables-9 {a timing group with no related pin fails} -body {
    char::slice_lines [cells_tt {related_pin : "D";} {}] tt case_sum
} -returnCodes error -result {Liberty: timing () has no related_pin}

test summary-slice-tables-10 {two rising arcs of one pin pair fail} -body {
    char::slice_lines [cells_tt {related_pin : "D";} {related_pin : "CK";}] tt case_sum
} -returnCodes error -result {Liberty: case_sum has two rise arcs from CK to S}

test summary-slice-tables-11 {a delay that is not a number fails} -body {
    char::slice_lines [cells_tt {"0.1450, 0.2250"} {"O.1450, 0.2250"}] tt case_sum
} -returnCodes error -result {Liberty: cell_rise value 'O.1450' is not a number}

test summary-slice-tables-12 {a slew that is not a number, away from the model point, fails} -body {
    char::slice_lines [cells_tt {"0.0950, 0.5200"} {"0.0950, 0.52OO"}] tt case_sum
} -returnCodes error -result {Liberty: rise_transition value '0.52OO' is not a number}

test summary-slice-tables-13 {a table with a row missing fails} -body {
    char::slice_lines [cells_tt {"0.0750, 0.1400", } {}] tt case_sum
} -returnCodes error -result {Liberty: table has 1 rows for 2 slews}

test summary-slice-tables-14 {a grid without the model point fails} -body {
    char::slice_lines [cells_tt {index_1 ("0.0531329, 0.2")} {index_1 ("0.0531, 0.2")}] tt case_gate
} -returnCodes error -result {Liberty: slew 0.0531329 or load 0.0033953 is not on the grid of case_gate CK to Z}

test summary-slice-tables-15 {a capacitance that is not a number fails} -body {
    char::slice_lines [cells_tt {capacitance : 0.001374;} {capacitance : 0.0O1374;}] tt case_gate
} -returnCodes error -result {Liberty: capacitance '0.0O1374' of case_gate B at tt is not a positive number}

test summary-slice-tables-16 {a capacitance of zero fails} -body {
    char::slice_lines [cells_tt {capacitance : 0.001374;} {capacitance : 0;}] tt case_gate
} -returnCodes error -result {Liberty: capacitance '0' of case_gate B at tt is not a positive number}

test summary-slice-tables-17 {a missing capacitance fails} -body {
    char::slice_lines [cells_tt {capacitance : 0.001374;} {}] tt case_gate
} -returnCodes error -result {Liberty: pin (B) has no capacitance}

test summary-slice-tables-18 {a leakage that is not a number fails} -body {
    char::slice_lines [cells_tt {value : 2.125;} {value : 2.l25;}] tt case_gate
} -returnCodes error -result {Liberty: leakage '2.l25' of case_gate is not a number}

test summary-slice-tables-19 {a cell with no leakage state fails} -body {
    char::slice_lines [cells_tt {*}[renamed {leakage_power ()} {      when : "!D} {leakage_state ()}] \
        {*}[renamed {leakage_power ()} {      when : "D} {leakage_state ()}]] tt case_sum
} -returnCodes error -result {Liberty: case_sum has no leakage_power group}

test summary-slice-tables-20 {a data arc that falls at ss but rises at tt fails} -body {
    char::slice_lines [cells_tt_ss {*}[renamed {cell_rise (grid2)} $d_delay {cell_fall (grid2)}] \
        {*}[renamed {rise_transition (grid2)} $d_slew {fall_transition (grid2)}]] {tt ss} case_sum
} -returnCodes error -result {Liberty: the arcs of case_sum at ss differ from those at tt}

test summary-slice-tables-21 {an input at tt that is internal at ss fails} -body {
    char::slice_lines [cells_tt_ss "direction : input;\n      capacitance : 0.001374;" \
        "direction : internal;\n      capacitance : 0.001374;"] {tt ss} case_gate
} -returnCodes error -result {Liberty: the input pins of case_gate at ss differ from those at tt}

test summary-slice-tables-22 {a leakage state named apart at ss fails} -body {
    char::slice_lines [cells_tt_ss {when : "D & CK";} {when : "D & !CK";}] {tt ss} case_sum
} -returnCodes error -result {Liberty: the leakage states of case_sum at ss differ from those at tt}

# The datasheet's dp_carry tables list the arcs in this order
test summary-slice-tables-23 {the arcs and inputs of the committed slices at tt} {
    set library [char::parse_liberty [slurp lib/datapath_tt.lib]]
    lmap cell {dp_mf dp_carry dp_sum} {
        list $cell [dict map {key tables} [char::arc_tables $library $cell] {dict keys $tables}] \
            [char::input_pins $library $cell]
    }
} {{dp_mf {{MFZ CK} {rise fall} {MFZ_N CK} {rise fall} {MFY CK} {rise fall} {MFY_N CK} {rise fall}} {A B CK}} {dp_carry {{CO CK} {rise fall} {CO MFZ} rise {CO CI} rise {CO MFY} rise {CO_N CK} {rise fall} {CO_N MFZ_N} rise {CO_N CI_N} rise {CO_N MFY_N} rise} {MFZ MFZ_N MFY MFY_N CI CI_N CK}} {dp_sum {{S CK} {rise fall} {S MFY} rise {S MFY_N} rise {S CI} rise {S CI_N} rise {S_N CK} {rise fall} {S_N MFY} rise {S_N MFY_N} rise {S_N CI} rise {S_N CI_N} rise} {MFY MFY_N CI CI_N CK}}}

# ---------------------------------------------------------------------------
# Slices of one bit
# ---------------------------------------------------------------------------

# A tree whose only Liberty is the made-up slices at tt. It has no LEF and
# no dp_mf, so the area and stage tables fail after the slices print.
set tree [file join $scratch tree]
file mkdir [file join $tree lib]
file copy -force $cells_lib [file join $tree lib datapath_tt.lib]

set slices_setup {
    set saved_slices [list $char::bit_slices $char::clock_slices]
    set char::clock_slices {}
}
set slices_cleanup {
    lassign $saved_slices char::bit_slices char::clock_slices
}

test summary-slices-1 {every slice prints its tables in turn, and the kit line follows} -setup $slices_setup -body {
    set char::bit_slices {case_gate case_sum}
    char::summary $tree tt
} -cleanup $slices_cleanup -returnCodes error -match glob -output {Arcs of case_gate at 53 ps*
Leakage of case_gate, in nW
*A & B & CK *
Arcs of case_sum at 53 ps*
  D to S         tt     rise      145.0     75.0
Largest output slew of case_sum at tt: 520 ps
*
Leakage of case_sum, in nW
*
Kit full adder at its tt_025C_1v80 point, in ps
  sky130_fd_sc_hd__fa_1 CIN to COUT    157.5    361.3
} -result {no LEF */tree/lef/case_gate.lef
summary: Liberty: no cell (dp_clkdrv) in library (summary_cells)
summary: Liberty: no cell (dp_mf) in library (summary_cells)}

test summary-slices-2 {a slice missing from the Liberty fails, and the others still print} -setup $slices_setup -body {
    set char::bit_slices {case_gate case_none case_sum}
    char::summary $tree tt
} -cleanup $slices_cleanup -returnCodes error -match glob -output {Arcs of case_gate at 53 ps*
Leakage of case_gate, in nW
*
Arcs of case_sum at 53 ps*
Leakage of case_sum, in nW
*
Kit full adder at its tt_025C_1v80 point, in ps
*} -result {Liberty: no cell (case_none) in library (summary_cells)
summary: no LEF */tree/lef/case_gate.lef
summary: Liberty: no cell (dp_clkdrv) in library (summary_cells)
summary: Liberty: no cell (dp_mf) in library (summary_cells)}

test summary-slices-3 {a corner with no Liberty fails before any table} -body {
    char::summary $tree {tt ss}
} -returnCodes error -match glob -output {} -result {no Liberty */tree/lib/datapath_ss.lib}

test summary-slices-4 {the slices of one bit and of the clock row in the order of the datasheet} {
    list $char::bit_slices $char::clock_slices
} {{dp_mf dp_carry dp_sum} {dp_dualrail dp_clkdrv}}

# ---------------------------------------------------------------------------
# Sizes, devices and strip rows
# ---------------------------------------------------------------------------

test summary-lef-1 {the size of one macro among several, matched by whole name} {
    char::lef_size $slices_lef case_slice
} {5.52 4.08}

test summary-lef-2 {a missing macro fails} -body {
    char::lef_size $slices_lef case_none
} -returnCodes error -result {tests/cases/summary_slices.lef holds 0 macros case_none}

test summary-lef-3 {a macro with no SIZE fails} -body {
    char::lef_size $slices_lef case_nosize
} -returnCodes error -result {tests/cases/summary_slices.lef: macro case_nosize has 0 SIZE statements}

test summary-lef-4 {a SIZE without BY fails} -body {
    char::lef_size $slices_lef case_badsize
} -returnCodes error -result {tests/cases/summary_slices.lef: unparsed SIZE of case_badsize: SIZE 5.52 4.08 ;}

test summary-lef-5 {a missing LEF fails} -body {
    char::lef_size [file join $scratch none.lef] case_slice
} -returnCodes error -match glob -result {no LEF */none.lef}

test summary-spice-1 {transistors of one subcircuit, with a continued line, a comment and a blank} {
    list [char::device_count $slices_spice case_slice] [char::device_count $slices_spice case_slice_wide]
} {6 1}

test summary-spice-2 {a missing subcircuit fails} -body {
    char::device_count $slices_spice case_none
} -returnCodes error -result {tests/cases/summary_slices.spice holds 0 subcircuits case_none}

test summary-spice-3 {a subcircuit with no transistor fails} -body {
    char::device_count $slices_spice case_empty
} -returnCodes error -result {tests/cases/summary_slices.spice: subcircuit case_empty holds no transistor}

test summary-spice-4 {a resistor in the subcircuit fails} -body {
    set path [spit resistor.spice [string map {"XMN_F N1" "R1 N1 VGND 100\nXMN_F N1"} [slurp $slices_spice]]]
    char::device_count $path case_slice
} -returnCodes error -match glob -result {*: unparsed line in case_slice: R1 N1 VGND 100}

test summary-spice-5 {a subcircuit with no .ends fails} -body {
    set path [spit no_ends.spice [string map {".ends case_empty" ""} [slurp $slices_spice]]]
    char::device_count $path case_empty
} -returnCodes error -match glob -result {*: subcircuit case_empty is not closed}

test summary-spice-6 {a missing netlist fails} -body {
    char::device_count [file join $scratch none.spice] case_slice
} -returnCodes error -match glob -result {no netlist */none.spice}

test summary-model-1 {the drawn width and packed rows of a model} {
    char::strip_rows $slice_model
} {width 5.520 p 3.150 n 4.280}

test summary-model-2 {a missing model fails} -body {
    char::strip_rows [file join $scratch none.tcl]
} -returnCodes error -match glob -result {no slice model */none.tcl}

test summary-model-3 {a model with no rows fails} -body {
    char::strip_rows [spit no_rows.tcl [regsub { rows \{.*\}} [slurp $slice_model] {}]]
} -returnCodes error -match glob -result {slice model */no_rows.tcl has no rows}

test summary-model-4 {a model with no width fails} -body {
    char::strip_rows [spit no_width.tcl [string map {"width 5.520 " ""} [slurp $slice_model]]]
} -returnCodes error -match glob -result {slice model */no_width.tcl has no width}

test summary-model-5 {a model with no n row fails} -body {
    char::strip_rows [spit no_n.tcl [string map {" n 4.280" ""} [slurp $slice_model]]]
} -returnCodes error -match glob -result {slice model */no_n.tcl has no n row}

test summary-model-6 {a garbled model fails} -body {
    char::strip_rows [spit garbled.tcl "cellname case_slice width \{5.520"]
} -returnCodes error -match glob -result {slice model */garbled.tcl is not a dict}

test summary-model-7 {an empty row width fails} -body {
    char::strip_rows [spit empty_p.tcl [string map {"p 3.150" "p {}"} [slurp $slice_model]]]
} -returnCodes error -match glob -result {slice model */empty_p.tcl: p '' is not a positive number}

test summary-slice-1 {a slice's figures from its LEF, netlist and model} {
    set figures [char::slice_figures $slices_lef $slices_spice $slice_model case_slice]
    dict set figures area [format %.4f [dict get $figures area]]
    return $figures
} {width 5.52 height 4.08 area 22.5216 devices 6 p 3.150 n 4.280}

test summary-slice-2 {a model wider than the LEF fails} -body {
    char::slice_figures $slices_lef $slices_spice $slice_model case_slice_wide
} -returnCodes error -result {tests/cases/summary_model.tcl: width 5.520 um, but tests/cases/summary_slices.lef gives 9.20 um}

test summary-slice-3 {the committed dp_carry is 16.56 um by 4.08 um with 24 devices} {
    list {*}[char::lef_size lef/dp_carry.lef dp_carry] [char::device_count cells/dp_carry.spice dp_carry]
} {16.560 4.080 24}

test summary-slice-4 {the area table of a tree with no LEF of dp_mf fails} -body {
    char::area_lines $scratch
} -returnCodes error -match glob -result {no LEF */summary_scratch/lef/dp_mf.lef}

# ---------------------------------------------------------------------------
# The kit's full adder
# ---------------------------------------------------------------------------

# The kit's own Liberty gives fa_1 an area of 20.0192 um2
test summary-kit-1 {fa_1 from the kit's LEF and netlist: 20.02 um2 and 28 devices, as its Liberty} {
    set figures [char::kit_figures sky130_fd_sc_hd__fa_1]
    set text [char::slurp [char::kit_path lib sky130_fd_sc_hd__tt_025C_1v80.lib] Liberty]
    set kit [char::parse_liberty [char::cut_cell $text sky130_fd_sc_hd__fa_1]]
    set area [char::attribute [char::find_group $kit cell sky130_fd_sc_hd__fa_1] area]
    list [format %.2f [dict get $figures area]] [dict get $figures devices] \
        [expr {abs([dict get $figures area] - $area) < 0.0005}]
} {20.02 28 1}

test summary-kit-2 {a cell name that the kit lacks fails} -body {
    char::kit_figures sky130_fd_sc_hd__nokit
} -returnCodes error -match glob -result {*sky130_fd_sc_hd.lef holds 0 macros sky130_fd_sc_hd__nokit}

# ---------------------------------------------------------------------------
# Clock order from the Liberty
# ---------------------------------------------------------------------------

set order_tt [char::parse_liberty [slurp lib/datapath_tt.lib]]
set order_setup {
    set saved_footed $char::order_footed
}
set order_cleanup {
    set char::order_footed $saved_footed
}

test summary-order-1 {the order is the CKD fall less the CK fall and the slowest footed fall} {
    set order [char::clock_order $order_tt]
    expr {abs([dict get $order order] - ([dict get $order ckd_delay] - [dict get $order ck_delay]
        - [dict get $order footed_delay])) < 1e-9
        && abs([dict get $order mf_fall] - [dict get $order ck_delay] - [dict get $order footed_delay]) < 1e-9}
} 1

test summary-order-2 {the footed output with the largest load is the slowest, taken last} -setup $order_setup -body {
    set char::order_footed {
        {dp_mf MFZ {dp_carry MFZ}}
        {dp_mf MFY {dp_carry MFY dp_sum MFY dp_carry MFY dp_sum MFY dp_carry MFY dp_sum MFY}}
    }
    dict get [char::clock_order $order_tt] footed
} -cleanup $order_cleanup -result {dp_mf MFY}

test summary-order-3 {the footed output with the largest load is the slowest, taken first} -setup $order_setup -body {
    set char::order_footed {
        {dp_mf MFY {dp_carry MFY dp_sum MFY dp_carry MFY dp_sum MFY dp_carry MFY dp_sum MFY}}
        {dp_mf MFZ {dp_carry MFZ}}
    }
    dict get [char::clock_order $order_tt] footed
} -cleanup $order_cleanup -result {dp_mf MFY}

test summary-order-4 {a library without the clock driver fails} -body {
    char::clock_order [char::parse_liberty [string map {"cell (dp_clkdrv)" "cell (dp_other)"} \
        [slurp lib/datapath_tt.lib]]]
} -returnCodes error -result {Liberty: no cell (dp_clkdrv) in library (datapath_tt)}

test summary-order-5 {the CKD load is eight dp_carry and eight dp_sum CK pins and the wire} {
    set library $order_tt
    set hand [expr {0.036648 + 8 * [char::input_capacitance $library dp_carry CK fall]
        + 8 * [char::input_capacitance $library dp_sum CK fall]}]
    expr {abs([dict get [char::clock_order $library] ckd_load] - $hand) < 1e-9}
} 1

test summary-order-6 {a clock edge that is neither rise nor fall fails} -body {
    char::column_load $order_tt $char::order_ck up
} -returnCodes error -result {edge 'up' is neither rise nor fall}

cleanupTests
