# ---------------------------------------------------------------------------
# test_study.tcl: tests of the keeper study
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source benches/keeper_study.tcl
source char/liberty.tcl
source char/stage.tcl

set limits  tests/cases/study_limits.toml
set scratch [file normalize [makeDirectory study_scratch]]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set keepers [slurp tests/cases/study_keepers.spice]

# names of the device lines that differ between two netlists of equal length
proc changed {before after} {
    set names {}
    foreach old [split $before \n] new [split $after \n] {
        if {$old ne $new} {
            lappend names [lindex $old 0]
        }
    }
    return $names
}

# names of the device lines of BEFORE that AFTER no longer holds
proc removed {before after} {
    set kept [split $after \n]
    set names {}
    foreach line [split $before \n] {
        if {$line ni $kept} {
            lappend names [lindex $line 0]
        }
    }
    return $names
}

# ---------------------------------------------------------------------------
# Netlist variants
# ---------------------------------------------------------------------------

test study-variant-1 {no change leaves the netlist as it is} {
    expr {[study::variant $keepers {}] eq $keepers}
} 1

test study-variant-2 {a strong size changes the two strong keepers alone} {
    set result [study::variant $keepers {strong {0.84 0.15}}]
    list [changed $keepers $result] \
        [expr {$result eq [string map {"w=0.42 l=0.19" "w=0.84 l=0.15"} $keepers]}]
} {{X0 X1} 1}

test study-variant-3 {a weak size changes the two weak keepers alone} {
    set result [study::variant $keepers {weak {0.42 1.5}}]
    list [changed $keepers $result] \
        [expr {$result eq [string map {"w=0.42 l=0.75" "w=0.42 l=1.5"} $keepers]}]
} {{X4 X18} 1}

test study-variant-10 {a weak model changes the two weak keepers alone} {
    set result [study::variant $keepers {weak_model sky130_fd_pr__pfet_01v8}]
    list [changed $keepers $result] \
        [expr {$result eq [string map {pfet_01v8_hvt pfet_01v8} $keepers]}]
} {{X4 X18} 1}

test study-variant-4 {no strong keeper removes exactly the two strong keepers} {
    set result [study::variant $keepers {nostrong 1}]
    list [removed $keepers $result] [llength [split $result \n]] [llength [split $keepers \n]]
} {{X0 X1} 18 20}

test study-variant-5 {a cut moves the switches off za and zb and leaves the strong gates} {
    set result [study::variant $keepers {cut 1}]
    list [changed $keepers $result] [regexp -all -line -inline {^X(?:14|19|0|1) .* VPB} $result]
} {{X14 X19} {{X0 VPWR zb xb VPB} {X1 xa za VPWR VPB} {X14 y CO za_cut VPB} {X19 zb_cut CO_N y VPB}}}

test study-variant-6 {a switch with drain and source exchanged is still cut} {
    set swapped [string map {"X14 y CO za" "X14 za CO y"} $keepers]
    set result [study::variant $swapped {cut 1}]
    list [changed $swapped $result] [regexp -all -line -inline {^X1[49] \S+ \S+ \S+} $result]
} {{X14 X19} {{X14 za_cut CO y} {X19 zb_cut CO_N y}}}

test study-variant-7 {a netlist with one strong keeper fails} -body {
    regsub -line {^X1 .*\n} $keepers {} text
    study::variant $text {}
} -returnCodes error -result {expected two strong keeper devices in the netlist, found 1}

test study-variant-8 {a netlist with three strong keepers fails} -body {
    regexp -line {^X1 .*$} $keepers line
    study::variant "$keepers\n[string map {X1 X1b} $line]" {}
} -returnCodes error -result {expected two strong keeper devices in the netlist, found 3}

test study-variant-9 {an empty netlist fails} -body {
    study::variant "" {}
} -returnCodes error -match glob -result {expected two * keeper devices in the netlist, found 0}

# ---------------------------------------------------------------------------
# Limit rows
# ---------------------------------------------------------------------------

test study-params-1 {the hold row of the limits file gives temperature and noise} {
    study::row_params signoff/datapath.limits.toml hold_dp_carry_co
} {temp 125 noise 0.33}

test study-params-2 {the glitch row of the limits file gives peak and base} {
    study::row_params signoff/datapath.limits.toml glitch_dp_carry_co
} {glitch_peak 0.6 glitch_base_ps 200}

test study-params-3 {a made-up row is read} {
    study::row_params $limits hold_row
} {temp 85 noise 0.25}

test study-params-4 {a missing row fails} -body {
    study::row_params $limits no_such_row
} -returnCodes error -result {tests/cases/study_limits.toml: no row no_such_row}

# The next row's parameters must not be taken for a row that has none
test study-params-5 {a row without parameters before one with them fails} -body {
    study::row_params $limits plain_row
} -returnCodes error -result {tests/cases/study_limits.toml: row plain_row has no parameters}

test study-params-6 {a row without parameters at the end of the file fails} -body {
    study::row_params $limits last_row
} -returnCodes error -result {tests/cases/study_limits.toml: row last_row has no parameters}

test study-params-7 {a garbled value fails} -body {
    study::row_params $limits garbled_row
} -returnCodes error -result {tests/cases/study_limits.toml: row garbled_row: can't read ' noise = abc'}

test study-bound-1 {the hold row of MFZ_N of dp_mf gives its least value} {
    study::row_bound signoff/datapath.limits.toml hold_dp_mf_mfz_n min
} 0.9

test study-bound-2 {a made-up bound is read} {
    study::row_bound tests/cases/study_bounds.toml bound_row min
} 0.85

test study-bound-3 {a row without the bound fails} -body {
    study::row_bound tests/cases/study_bounds.toml no_bound min
} -returnCodes error -result {tests/cases/study_bounds.toml: row no_bound has no min}

test study-bound-4 {a garbled bound fails} -body {
    study::row_bound tests/cases/study_bounds.toml garbled_bound min
} -returnCodes error -result {tests/cases/study_bounds.toml: row garbled_bound: can't read min '0.9x'}

test study-bound-5 {a max is not taken for a min} -body {
    study::row_bound tests/cases/study_bounds.toml bound_row max
} -returnCodes error -result {tests/cases/study_bounds.toml: row bound_row has no max}

test study-verdict-1 {a figure at the bound passes and one just under it fails} {
    list [study::verdict 0.9 0.9] [study::verdict 0.89999 0.9] [study::verdict 0.90001 0.9]
} {pass fail pass}

test study-verdict-2 {a garbled figure fails} -body {
    study::verdict 0.9x 0.9
} -returnCodes error -result {can't judge '0.9x'}

test study-verdict-3 {a missing bound fails} -body {
    study::verdict 0.95 ""
} -returnCodes error -result {can't judge ''}

# ---------------------------------------------------------------------------
# Worst branch of dp_mf
# ---------------------------------------------------------------------------

set branch [slurp tests/cases/study_mf_branch.spice]
set pulldown_error {expected pull-down devices on xzn gated by a_n2 and b_n2, found gates}

test study-branch-1 {the edit moves the gates of exactly the two MFZ_N pull-down devices} {
    set result [study::mf_branch $branch]
    list [changed $branch $result] [regexp -all -line -inline {^X\S+ \S+ off \S+} $result] \
        [regexp -line -inline {^\.subckt .*$} $result]
} {{.subckt X14 X33} {{X14 nzn2 off xzn} {X33 xzn off nzn1}} {{.subckt dp_mf A B CK MFZ MFZ_N MFY MFY_N VPWR VGND OFF}}}

test study-branch-2 {a cut moves the switch off ZZN and leaves the strong gate on it} {
    set result [study::mf_branch $branch 1]
    list [changed $branch $result] [regexp -all -line -inline {^X(?:12|22) \S+ \S+ \S+} $result]
} {{.subckt X14 X22 X33} {{X12 xzn zzn VPWR} {X22 zzn_cut MFZ_N y2}}}

test study-branch-3 {a switch with drain and source exchanged is still cut} {
    set swapped [string map {"X22 zzn MFZ_N y2" "X22 y2 MFZ_N zzn"} $branch]
    regexp -line -inline {^X22 \S+ \S+ \S+} [study::mf_branch $swapped 1]
} {{X22 y2 MFZ_N zzn_cut}}

test study-branch-4 {a netlist without the B_N2 device fails} -body {
    regsub -line {^X14 .*\n} $branch {} text
    study::mf_branch $text
} -returnCodes error -result "$pulldown_error {a_n2}"

test study-branch-5 {a garbled pull-down line fails} -body {
    regsub -line {^(X33 xzn a_n2) .*$} $branch {\1} text
    study::mf_branch $text
} -returnCodes error -result "$pulldown_error {b_n2}"

test study-branch-6 {a third pull-down device on XZN fails} -body {
    regexp -line {^X33 .*$} $branch line
    study::mf_branch "$branch\n[string map {X33 X33b} $line]"
} -returnCodes error -result "$pulldown_error {a_n2 a_n2 b_n2}"

test study-branch-7 {the dp_carry netlist fails} -body {
    study::mf_branch $keepers
} -returnCodes error -result {expected one .subckt dp_mf line, found 0}

test study-branch-8 {an empty netlist fails} -body {
    study::mf_branch ""
} -returnCodes error -result {expected one .subckt dp_mf line, found 0}

test study-branch-9 {a cut without the switch fails} -body {
    regsub -line {^X22 .*\n} $branch {} text
    study::mf_branch $text 1
} -returnCodes error -result {expected one switch of MFZ_N, found 0}

test study-branch-10 {the strong keeper and pull-down sizes of MFZ_N are read} {
    lmap role {pulldown strong} {study::drawn_size $branch $role mf_role}
} {{0.84 0.15} {0.42 0.19}}

test study-branch-11 {the deck drives OFF at noise with A and B high and measures over the hold} {
    set corner [char::find_corner signoff/datapath.limits.toml ff]
    set deck [study::branch_deck $corner 125 [study::mf_branch $branch] {noise 0.33}]
    regexp -all -line -inline {^(?:\.param noise=|\.temp |Va |Vb |Voff |Vck |Xdut |\.meas ).*$} $deck
} {{.temp 125} {.param noise=0.33} {Va a 0 {vdd}} {Vb b 0 {vdd}} {Voff off 0 {noise*vdd}} {Vck ck 0 pwl(0 0 1000p 0 1050p {vdd})} {Xdut a b ck mfz mfz_n mfy mfy_n vpwr vgnd off dp_mf} {.meas tran xzn min v(xdut.xzn) from=1050p to=1001050p}}

# ---------------------------------------------------------------------------
# Spread of the mismatch samples
# ---------------------------------------------------------------------------

# mean 10 / 4, variance (2.25 + 0.25 + 0.25 + 2.25) / 3 = 5 / 3
test study-spread-1 {mean, sample deviation and least of 1 to 4} {
    lmap value [study::spread {1 2 3 4}] {format %.6f $value}
} {2.500000 1.290994 1.000000}

test study-spread-2 {two unequal values give the same least in both orders} {
    list [lmap value [study::spread {0.91 0.95}] {format %.4f $value}] \
        [lmap value [study::spread {0.95 0.91}] {format %.4f $value}]
} {{0.9300 0.0283 0.9100} {0.9300 0.0283 0.9100}}

test study-spread-3 {one value fails} -body {
    study::spread {0.93}
} -returnCodes error -result {a spread needs two values, got 1}

test study-spread-4 {no value fails} -body {
    study::spread {}
} -returnCodes error -result {a spread needs two values, got 0}

# ---------------------------------------------------------------------------
# End values and figures
# ---------------------------------------------------------------------------

# CO holds in states 1 to 3 (node xa), CO_N in states 4 to 6 (node xb)
proc end_results {xa xb} {
    set values [dict create]
    foreach value $xa index {1 2 3} {
        dict set values end_xa_$index $value
    }
    foreach value $xb index {4 5 6} {
        dict set values end_xb_$index $value
    }
    dict create hold $values
}

test study-end-1 {the least end value is taken when it comes first} {
    lmap value [study::end_values [end_results {1.62 1.70 1.75} {1.66 1.71 1.77}] hold 1.8] {format %.4f $value}
} {0.9000 0.9222}

test study-end-2 {the least end value is taken when it comes last} {
    lmap value [study::end_values [end_results {1.75 1.70 1.62} {1.77 1.71 1.66}] hold 1.8] {format %.4f $value}
} {0.9000 0.9222}

test study-end-3 {a missing end value fails} -body {
    set results [end_results {1.62 1.70 1.75} {1.66 1.71 1.77}]
    dict unset results hold end_xb_5
    study::end_values $results hold 1.8
} -returnCodes error -result {hold printed no end_xb_5}

test study-value-1 {a printed figure is returned} {
    study::value [dict create late {co_late 1.203e-10 co_n_late 1.288e-10}] late co_n_late
} 1.288e-10

test study-value-2 {a figure that was not printed fails} -body {
    study::value [dict create late {co_late 1.203e-10}] late co_n_late
} -returnCodes error -result {late printed no co_n_late}

# ---------------------------------------------------------------------------
# Late input against the Liberty
# ---------------------------------------------------------------------------

# the rows "tt drawn" of the hold tables start with a noise level, those of
# the late input table with two delays of one decimal place
set late_row {^(tt +drawn +)\d+\.\d( +\d+\.\d .*)$}

# Value in COLUMN of the row that starts with the words ROW, in the table
# under the title that starts with SECTION
proc report_figure {text section row column} {
    set lines [split $text \n]
    set titles [lsearch -all -glob $lines "$section*"]
    if {[llength $titles] != 1} {
        error "report: [llength $titles] sections '$section'"
    }
    set at [expr {[lindex $titles 0] + 1}]
    set header [lindex $lines $at]
    set index [lsearch -exact $header $column]
    if {$index < 0} {
        error "report: no column $column in '$section'"
    }
    set found {}
    foreach line [lrange $lines [expr {$at + 1}] end] {
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            break
        }
        if {[llength $line] != [llength $header]} {
            error "report: unparsed row '$line'"
        }
        if {[lrange $line 0 [expr {[llength $row] - 1}]] eq $row} {
            lappend found [lindex $line $index]
        }
    }
    if {[llength $found] != 1} {
        error "report: [llength $found] rows '$row' in '$section'"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value]} {
        error "report: $column of '$row' is '$value'"
    }
    return $value
}

# The KIND table of the timing group from RELATED to OUTPUT of CELL
proc arc_table {library cell output related kind} {
    set pin [char::find_group [char::find_group $library cell $cell] pin $output]
    foreach timing [char::children $pin timing] {
        if {[char::attribute $timing related_pin] eq $related} {
            set tables [char::children $timing $kind]
            if {[llength $tables] != 1} {
                error "Liberty: $cell $related to $output has [llength $tables] $kind tables"
            }
            return [lindex $tables 0]
        }
    }
    error "Liberty: $cell has no arc from $related to $output"
}

proc agrees {figure reference} {
    expr {abs($figure - $reference) <= 0.05 * $reference}
}

set report  [slurp reports/keeper_study.txt]
set library [char::parse_liberty [slurp lib/datapath_tt.lib]]

# The study's inputs ramp 0 to 100 % in bench::ramp, 20 % to 80 % in 0.6 of
# it, and CO drives the CI pin of a second dp_carry
set late_slew [expr {0.6 * $bench::ramp * 1e9}]
set late_load [char::attribute [char::find_group [char::find_group $library cell dp_carry] pin CI] capacitance]

test study-late-1 {the drawn cell's late CI to CO delay at tt agrees with the Liberty} {
    set reported [report_figure $report "## Late input" {tt drawn} CI-CO]
    set liberty [expr {1000 * [char::interpolate $library [arc_table $library dp_carry CO CI cell_rise] \
        $late_slew $late_load]}]
    puts [format "late CI to CO at tt, drawn keepers: report %.1f ps, Liberty %.1f ps at %.3f ns and %s pF" \
        $reported $liberty $late_slew $late_load]
    agrees $reported $liberty
} 1

test study-late-2 {twice or half the Liberty delay does not agree} {
    set liberty [expr {1000 * [char::interpolate $library [arc_table $library dp_carry CO CI cell_rise] \
        $late_slew $late_load]}]
    list [agrees [expr {2 * $liberty}] $liberty] [agrees [expr {$liberty / 2}] $liberty]
} {0 0}

test study-late-10 {the CK precharge fall of CO at the same point does not agree} {
    set liberty [expr {1000 * [char::interpolate $library [arc_table $library dp_carry CO CI cell_rise] \
        $late_slew $late_load]}]
    set fall [expr {1000 * [char::interpolate $library [arc_table $library dp_carry CO CK cell_fall] \
        $late_slew $late_load]}]
    agrees $fall $liberty
} 0

# CI only raises CO, so its arc has no falling table that could be taken
# for the rising one. The only cell_fall of CO is the CK precharge arc,
# which study-late-10 keeps outside the 5 % band.
test study-late-3 {the CI to CO arc has no cell_fall} -body {
    char::table_point $library dp_carry CO CI cell_fall 0.0230506 0.0005
} -returnCodes error -result {Liberty: dp_carry CI to CO has no cell_fall}

test study-late-4 {the interpolation meets the table at a grid point and between two} {
    set table [arc_table $library dp_carry CO CI cell_rise]
    list [char::interpolate $library $table 0.0230506 0.00130294] \
        [format %.6f [char::interpolate $library $table 0.0230506 [expr {(0.00130294 + 0.0033953) / 2}]]]
} {0.0997678 0.103997}

test study-late-5 {a point off the Liberty grid fails} -body {
    char::interpolate $library [arc_table $library dp_carry CO CI cell_rise] 0.005 $late_load
} -returnCodes error -result {Liberty: 0.005 is off the grid of cell_rise, input slew (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)}

test study-late-6 {a report without the late input section fails} -body {
    report_figure [string map {"## Late input" "## Early input"} $report] "## Late input" {tt drawn} CI-CO
} -returnCodes error -result {report: 0 sections '## Late input'}

test study-late-7 {a report without the drawn row at tt fails} -body {
    regsub -line "$late_row\n" $report {} text
    report_figure $text "## Late input" {tt drawn} CI-CO
} -returnCodes error -result {report: 0 rows 'tt drawn' in '## Late input'}

test study-late-8 {a garbled delay fails} -body {
    regsub -line $late_row $report {\1x\2} text
    report_figure $text "## Late input" {tt drawn} CI-CO
} -returnCodes error -result {report: CI-CO of 'tt drawn' is 'x'}

test study-late-9 {a report without the CI-CO column fails} -body {
    report_figure [string map {CI-CO CI_CO} $report] "## Late input" {tt drawn} CI-CO
} -returnCodes error -result {report: no column CI-CO in '## Late input'}

# ---------------------------------------------------------------------------
# Worst branch of dp_mf in the report
# ---------------------------------------------------------------------------

# Verdict word of the row ROW of the worst-branch table
proc branch_verdict {text row} {
    set lines [split $text \n]
    set at [lsearch -glob $lines "## Worst branch of dp_mf*"]
    if {$at < 0} {
        error "report: no worst-branch section"
    }
    set found {}
    foreach line [lrange $lines [expr {$at + 2}] end] {
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            break
        }
        if {[lrange $line 0 1] eq $row} {
            lappend found [lindex $line 3]
        }
    }
    if {[llength $found] != 1} {
        error "report: [llength $found] verdicts of '$row'"
    }
    lindex $found 0
}

test study-branch-report-1 {every worst-branch verdict agrees with its figure and the 0.9 row} {
    set bound [study::row_bound signoff/datapath.limits.toml hold_dp_mf_mfz_n min]
    set rows {}
    foreach corner {tt ss ff} {
        foreach which {drawn weak_alone} {
            set figure [report_figure $report "## Worst branch of dp_mf" [list $corner $which] XZN]
            puts [format "worst branch of MFZ_N at %s, %s: %.4f VDD" $corner $which $figure]
            lappend rows [expr {[branch_verdict $report [list $corner $which]] eq [study::verdict $figure $bound]}]
        }
    }
    return $rows
} {1 1 1 1 1 1}

test study-branch-report-2 {a report without the worst-branch section fails} -body {
    report_figure [string map {"## Worst branch" "## Best branch"} $report] "## Worst branch of dp_mf" {ff drawn} XZN
} -returnCodes error -result {report: 0 sections '## Worst branch of dp_mf'}

test study-branch-report-3 {a row without its verdict fails} -body {
    regsub -line {^(ff +drawn +\S+) +(pass|fail)$} $report {\1} text
    report_figure $text "## Worst branch of dp_mf" {ff drawn} XZN
} -returnCodes error -match glob -result {report: unparsed row 'ff *drawn *'}

# ---------------------------------------------------------------------------
# Drawn sizes
# ---------------------------------------------------------------------------

test study-size-1 {the drawn keeper and evaluation sizes are read from the netlist} {
    lmap role {evaluation weak strong} {study::drawn_size $keepers $role}
} {{0.84 0.15} {0.42 0.75} {0.42 0.19}}

test study-size-2 {two keepers of unlike sizes fail} -body {
    study::drawn_size [study::variant $keepers {}] weak
    regsub {(X4 .*?)l=0\.75} $keepers {\1l=0.5} text
    study::drawn_size $text weak
} -returnCodes error -match glob -result {the weak devices have 2 sizes: *}

test study-size-3 {a netlist without the role fails} -body {
    study::drawn_size "" strong
} -returnCodes error -result {the strong devices have 0 sizes: }

test study-highest-1 {a glitch table takes the higher output, in either order} {
    set results [dict create \
        peak_drawn_tt_0.6_200      {dp_carry_co 0.1 dp_carry_co_n 0.2} \
        peak_weak_alone_tt_0.6_200 {dp_carry_co 0.3 dp_carry_co_n 0.05}]
    lmap line [lrange [study::highest_table "## glitch" $results tt peak {0.6/200 0.6_200}] 2 end] {
        lindex $line end
    }
} {0.2000 0.3000}

test study-highest-2 {a glitch table with a run missing fails} -body {
    study::highest_table "## glitch" [dict create peak_drawn_tt_0.6_200 {dp_carry_co 0.1 dp_carry_co_n 0.2}] \
        tt peak {0.6/200 0.6_200}
} -returnCodes error -result {no run peak_weak_alone_tt_0.6_200}

# ---------------------------------------------------------------------------
# Leakage against the Liberty
# ---------------------------------------------------------------------------

# Liberty leakage of dp_carry in the state whose when is WHEN, in nW
proc liberty_leakage {library when} {
    set found {}
    foreach group [char::children [char::find_group $library cell dp_carry] leakage_power] {
        if {[char::attribute $group when] eq $when} {
            lappend found [char::attribute $group value]
        }
    }
    if {[llength $found] != 1} {
        error "Liberty: [llength $found] leakage_power groups when $when"
    }
    lindex $found 0
}

test study-leak-1 {the tt leakage with CO high agrees with the Liberty} {
    set reported [report_figure $report "## Weak keeper threshold" {tt hvt} leak_co]
    set liberty [liberty_leakage $library "MFZ & !MFZ_N & !MFY & MFY_N & !CI & CI_N & CK"]
    puts [format "leakage at tt with CO high: report %.4f nW, Liberty %.4f nW" $reported $liberty]
    agrees $reported $liberty
} 1

test study-leak-2 {twice or half the Liberty leakage does not agree} {
    set liberty [liberty_leakage $library "MFZ & !MFZ_N & !MFY & MFY_N & !CI & CI_N & CK"]
    list [agrees [expr {2 * $liberty}] $liberty] [agrees [expr {$liberty / 2}] $liberty]
} {0 0}

test study-leak-3 {a state the Liberty lacks fails} -body {
    liberty_leakage $library "MFZ & MFY & CK"
} -returnCodes error -result {Liberty: 0 leakage_power groups when MFZ & MFY & CK}

# ---------------------------------------------------------------------------
# Gate level of P2 against one switch
# ---------------------------------------------------------------------------

# Z of one pfet_01v8 switch of P3's size passing 0 V into 2 fF at ss and
# 125 C, AFTER seconds from the fall of its source
proc switch_level {after} {
    global scratch
    set folder [file join $scratch switch]
    set corner [char::find_corner signoff/datapath.limits.toml ss]
    set vdd [dict get $corner vdd]
    set deck [join [list \
        "* one keeper switch at ss" \
        ".lib \"$::env(PDK_ROOT)/$::env(PDK)/libs.tech/combined/sky130.lib.spice\" [dict get $corner process]" \
        ".temp 125" \
        "Vy y 0 pwl(0 $vdd 50p 0)" "Vg g 0 0" "Vb b 0 $vdd" \
        "Xswitch z g y b sky130_fd_pr__pfet_01v8 w=0.42 l=0.15" \
        "Cz z 0 2f" ".ic v(z)=$vdd" \
        ".tran 1p [expr {$after + 1e-9}] 0 1n uic" \
        ".meas tran level find v(z) at=[expr {$after + 50e-12}]" ".end"] \n]
    set status [char::run_decks [dict create switch [list $folder $deck]] 1]
    if {[dict get $status switch] != 0} {
        error "switch: ngspice exited [dict get $status switch]"
    }
    set log [slurp [file join $folder deck.log]]
    char::check_log $log switch
    if {![regexp -line {^level\s+=\s+(\S+)} $log -> level] || ![string is double -strict $level]} {
        error "switch: no level"
    }
    return $level
}

test study-gate-1 {Z of the extracted cell 1 ns into the evaluation at ss agrees with one switch} {
    set cell [report_figure $report "## X against noise" {ss drawn 0} Z1n]
    set single [switch_level 1e-9]
    puts [format "Z 1 ns after CK at ss, 125 C: cell %.3f V, one switch %.3f V" $cell $single]
    expr {abs($cell - $single) <= 0.05}
} 1

cleanupTests
