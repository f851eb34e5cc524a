# ---------------------------------------------------------------------------
# test_compare.tcl: tests of the second look at the dp_carry Liberty
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source char/compare.tcl

set scratch [file normalize [makeDirectory compare_scratch]]
set cell_lib tests/cases/compare_cell.lib
set tt [dict create name tt process tt vdd 1.8 temp 25]

proc spit {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a copy of the made-up library with MAP applied to its text
proc edited_lib {name map} {
    global cell_lib
    spit $name [string map $map [slurp $cell_lib]]
}

# a run folder whose deck.log holds TEXT
proc log_folder {name text} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set channel [open [file join $folder deck.log] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

# clock measures of two side states as ngspice prints them, times in ns
proc clock_log {rise1 rslew1 fall1 fslew1 rise2 rslew2 fall2 fslew2 {high 1.8} {low 2e-7}} {
    set lines {}
    foreach k {1 2} {
        foreach name {rise rslew fall fslew} {
            set value [set $name$k]
            lappend lines [format "%-19s =  %e targ=  1e-09 trig=  1e-09" ${name}_$k [expr {$value * 1e-9}]]
        }
        lappend lines [format "%-19s =  %e" high_$k $high] [format "%-19s =  %e" low_$k $low]
    }
    lappend lines [format "%-19s =  %e at=  1e-09" other 0.03]
    join $lines \n
}

# the verdicts of a list of rows
proc verdicts {rows} {
    lmap row $rows {lindex $row 4}
}

# ---------------------------------------------------------------------------
# Energy: judgement
# ---------------------------------------------------------------------------

test energy-judge-1 {a ratio just above the lower limit passes} {
    lindex [handcalc::judge 0.0701 0.1] 1
} pass

test energy-judge-2 {a ratio just below the lower limit fails} {
    lindex [handcalc::judge 0.0699 0.1] 1
} fail

test energy-judge-3 {a ratio just below the upper limit passes} {
    lindex [handcalc::judge 0.1399 0.1] 1
} pass

test energy-judge-4 {a ratio just above the upper limit fails} {
    lindex [handcalc::judge 0.1401 0.1] 1
} fail

test energy-judge-5 {a Liberty energy of zero fails} {
    handcalc::judge 0.07 0
} {- fail}

test energy-judge-6 {an energy that is not a number fails} -body {
    handcalc::judge 0.07 nan
} -returnCodes error -result {energy 'nan' is not a number}

test energy-clock-1 {a CK rise just under a fifth of its fall passes} {
    lindex [handcalc::judge_clock_rise 0.0199 0.1] 1
} pass

test energy-clock-2 {a CK rise just over a fifth of its fall fails} {
    lindex [handcalc::judge_clock_rise 0.0201 0.1] 1
} fail

test energy-clock-3 {a negative CK rise just past a fifth of its fall fails} {
    lindex [handcalc::judge_clock_rise -0.0201 0.1] 1
} fail

test energy-clock-4 {a CK fall of zero fails} {
    handcalc::judge_clock_rise 0.001 0
} {- fail}

test energy-clock-5 {a CK rise that is not a number fails} -body {
    handcalc::judge_clock_rise nan 0.1
} -returnCodes error -result {energy 'nan' is not a number}

# ---------------------------------------------------------------------------
# Energy: Liberty sum
# ---------------------------------------------------------------------------

test energy-liberty-1 {the cycle sums the seven terms at the grid point} {
    lassign [handcalc::liberty_cycle [handcalc::read_liberty $cell_lib] dp_carry 0.0531329 0.0033953] \
        terms total
    list [lmap term $terms {format %.9g [lindex $term 1]}] [format %.9g $total]
} {{-0.002 0 0.0264 0.011000772 0.0006 0.0186 0.0246} 0.079200772}

test energy-liberty-2 {a Liberty without the CO arc from MFZ fails} -body {
    set path [edited_lib no_mfz_arc.lib {{related_pin : "MFZ";} {related_pin : "MFY";}}]
    handcalc::liberty_cycle [handcalc::read_liberty $path] dp_carry 0.0531329 0.0033953
} -returnCodes error -result {Liberty: dp_carry pin CO has 0 internal_power groups related to MFZ, not one}

test energy-liberty-3 {a Liberty without the CK pin energy fails} -body {
    set path [edited_lib no_ck_fall.lib {{fall_power (scalar) { values ("0.0186"); }} {}}]
    handcalc::liberty_cycle [handcalc::read_liberty $path] dp_carry 0.0531329 0.0033953
} -returnCodes error -result {Liberty: internal_power has 0 fall_power groups, not one}

test energy-liberty-4 {a point off the grid fails} -body {
    handcalc::liberty_cycle [handcalc::read_liberty $cell_lib] dp_carry 0.05 0.0033953
} -returnCodes error -result {Liberty: slew 0.05 or load 0.0033953 is not on the grid of energy_grid}

test energy-liberty-5 {a garbled energy fails} -body {
    set path [edited_lib garbled_energy.lib {{"0.0264, 0.0283"} {"0.0264x, 0.0283"}}]
    handcalc::liberty_cycle [handcalc::read_liberty $path] dp_carry 0.0531329 0.0033953
} -returnCodes error -result {Liberty: rise_power value '0.0264x' is not a number}

test energy-liberty-6 {a missing Liberty fails} -body {
    handcalc::read_liberty [file join $scratch nothere.lib]
} -returnCodes error -match glob -result {no Liberty */nothere.lib}

# ---------------------------------------------------------------------------
# Energy: netlist, kit and node capacitance
# ---------------------------------------------------------------------------

test energy-netlist-1 {a missing extracted netlist fails} -body {
    handcalc::run dp_carry $cell_lib [file join $scratch nothere.spice] tt 1.8
} -returnCodes error -match glob -result {no extracted netlist */nothere.spice}

test energy-netlist-2 {a garbled netlist line fails} -body {
    handcalc::read_netlist [spit garbled.spice \
        ".subckt dp_carry a b\nX0 a b a b sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=1\nR0 a b 1k\n.ends\n"] dp_carry
} -returnCodes error -match glob -result {*:3: unparsed line: R0 a b 1k}

test energy-netlist-3 {a device without its junction figures fails} -body {
    handcalc::read_netlist [spit no_area.spice \
        ".subckt dp_carry a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"] dp_carry
} -returnCodes error -match glob -result {*:2: device without ad: *}

test energy-kit-1 {a corner that the kit does not have fails} -body {
    handcalc::read_kit [file join $::env(PDK_ROOT) $::env(PDK)] nokit
} -returnCodes error -match glob -result {*sky130.lib.spice has no section .lib nokit}

set kit [handcalc::read_kit [file join $::env(PDK_ROOT) $::env(PDK)] tt]

test energy-node-1 {a node sums its wire, Cox W L and zero-bias junction} {
    set netlist [handcalc::read_netlist tests/cases/compare_netlist.spice dp_carry]
    set parts [handcalc::node_capacitance $netlist [handcalc::netlist_models $kit $netlist] a 0.0 0.0 1.8]
    set cox [expr {3.9 * 8.8541878128e-12 / 4.148e-9}]
    set junction [expr {1.35e-3 * 0.5e-12 + 3.67354204e-11 * 2e-6 + 2.38232788e-10 * 1e-6}]
    list [format %.4e [dict get $parts wire]] [format %.4e [dict get $parts gate]] \
        [format %.4e [dict get $parts junction]] [format %.4e $cox] [format %.4e $junction]
} {1.0000e-15 8.3248e-15 9.8670e-16 8.3248e-03 9.8670e-16}

test energy-node-2 {a junction over a swing averages below its zero-bias value} {
    set mean [handcalc::junction_factor 0.0 1.8 0.729 0.44]
    list [expr {$mean < 1.0}] [expr {$mean > pow(1 + 1.8 / 0.729, -0.44)}]
} {1 1}

test energy-node-3 {a node on nothing fails} -body {
    set netlist [handcalc::read_netlist tests/cases/compare_netlist.spice dp_carry]
    handcalc::node_capacitance $netlist [handcalc::netlist_models $kit $netlist] xa 0.0 1.8 1.8
} -returnCodes error -result {node xa is on no device and no capacitor}

test energy-model-1 {a size outside every bin fails} -body {
    handcalc::device_model $kit sky130_fd_pr__nfet_01v8 0.1 0.15
} -returnCodes error -match glob -result {*falls in 0 bins of nshort_model, not one}

# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------

test leakage-judge-1 {9.9 % above the Liberty passes} {
    lindex [compare::judge_leakage 1.099 1.0] 1
} pass

test leakage-judge-2 {10.1 % above the Liberty fails} {
    lindex [compare::judge_leakage 1.101 1.0] 1
} fail

test leakage-judge-3 {9.9 % below the Liberty passes} {
    lindex [compare::judge_leakage 0.901 1.0] 1
} pass

test leakage-judge-4 {10.1 % below the Liberty fails} {
    lindex [compare::judge_leakage 0.899 1.0] 1
} fail

test leakage-liberty-1 {the state is found whatever the order of its terms} {
    compare::liberty_leakage [handcalc::read_liberty $cell_lib] dp_carry {CI_N CK MFY_N MFZ}
} 0.864

test leakage-liberty-2 {a Liberty without the state fails} -body {
    compare::liberty_leakage [handcalc::read_liberty $cell_lib] dp_carry {CK MFZ_N MFY_N CI}
} -returnCodes error -result {Liberty: dp_carry has 0 leakage_power groups for CK & MFZ_N & MFY_N & CI, not one}

set op_log "\tco                               1.800000e+00\n\tco_n                             2.137254e-07\n"
append op_log "\tvvpwr#branch                     -4.56132e-10\n\tvvpb#branch                      -2.41448e-11\n"

test leakage-log-1 {the supply currents of the operating point give the leakage} {
    set row [compare::leakage_row [handcalc::read_liberty $cell_lib] [log_folder op_good $op_log] $tt]
    list [format %.5f [lindex $row 2]] [lindex $row 4]
} {0.86450 pass}

test leakage-log-2 {a log without the well current fails} -body {
    compare::leakage_row [handcalc::read_liberty $cell_lib] \
        [log_folder op_no_well [string map {vvpb#branch vvpx#branch} $op_log]] $tt
} -returnCodes error -match glob -result {*deck.log: no single value of vvpb#branch}

test leakage-log-3 {a garbled current fails} -body {
    compare::leakage_row [handcalc::read_liberty $cell_lib] \
        [log_folder op_garbled [string map {-4.56132e-10 -4.5613z-10} $op_log]] $tt
} -returnCodes error -match glob -result {*deck.log: vvpwr#branch is '-4.5613z-10'}

test leakage-log-4 {an operating point with CO low fails} -body {
    compare::leakage_row [handcalc::read_liberty $cell_lib] \
        [log_folder op_wrong_state [string map {1.800000e+00 2.1e-07} $op_log]] $tt
} -returnCodes error -match glob -result {*CO at 2.1e-07 V and CO_N at 2.137254e-07 V, not the state of CK MFZ MFY_N CI_N}

test leakage-log-5 {a log with an ngspice error fails} -body {
    compare::leakage_row [handcalc::read_liberty $cell_lib] \
        [log_folder op_error "Error: no such vector vvpb#branch\n$op_log"] $tt
} -returnCodes error -match glob -result {*: Error: no such vector vvpb#branch}

test leakage-log-6 {a missing log fails} -body {
    compare::leakage_row [handcalc::read_liberty $cell_lib] [file join $scratch nothere] $tt
} -returnCodes error -match glob -result {no ngspice log */nothere/deck.log}

# ---------------------------------------------------------------------------
# Clock arcs
# ---------------------------------------------------------------------------

test clock-judge-1 {4.9 % above the Liberty passes} {
    lindex [compare::judge_time 0.15735 0.15] 1
} pass

test clock-judge-2 {5.1 % above the Liberty fails} {
    lindex [compare::judge_time 0.15765 0.15] 1
} fail

test clock-judge-3 {4.9 % below the Liberty passes} {
    lindex [compare::judge_time 0.14265 0.15] 1
} pass

test clock-judge-4 {5.1 % below the Liberty fails} {
    lindex [compare::judge_time 0.14235 0.15] 1
} fail

test clock-judge-5 {1.9 ps off a short figure passes on the 2 ps floor} {
    list [lindex [compare::judge_time 0.0219 0.02] 1] [lindex [compare::judge_time 0.0181 0.02] 1]
} {pass pass}

test clock-judge-6 {2.1 ps off a short figure fails} {
    list [lindex [compare::judge_time 0.0221 0.02] 1] [lindex [compare::judge_time 0.0179 0.02] 1]
} {fail fail}

test clock-slowest-1 {the second side state is taken where it is slower} {
    set folder [log_folder slow_second [clock_log 0.1229 0.0825 0.1261 0.0426 0.1523 0.0859 0.1291 0.0425]]
    set rows [compare::clock_rows [handcalc::read_liberty $cell_lib] $folder $tt CO {{MFZ} {CI MFY}}]
    lmap row $rows {list [lindex $row 0] [format %.4f [lindex $row 2]] [lindex $row 4]}
} [list {{CK rise to CO delay, CI MFY (ns)} 0.1523 pass} {{CK rise to CO slew, CI MFY (ns)} 0.0859 pass} \
       {{CK fall to CO delay, CI MFY (ns)} 0.1291 pass} {{CK fall to CO slew, CI MFY (ns)} 0.0425 pass}]

test clock-slowest-2 {the first side state is taken where it is slower} {
    set folder [log_folder slow_first [clock_log 0.1523 0.0859 0.1291 0.0425 0.1229 0.0825 0.1261 0.0426]]
    set rows [compare::clock_rows [handcalc::read_liberty $cell_lib] $folder $tt CO {{MFZ} {CI MFY}}]
    lmap row $rows {list [lindex $row 0] [format %.4f [lindex $row 2]] [lindex $row 4]}
} [list {{CK rise to CO delay, MFZ (ns)} 0.1523 pass} {{CK rise to CO slew, MFZ (ns)} 0.0859 pass} \
       {{CK fall to CO delay, MFZ (ns)} 0.1291 pass} {{CK fall to CO slew, MFZ (ns)} 0.0425 pass}]

test clock-swap-1 {rise delay and slew exchanged with fall fail} {
    set folder [log_folder swapped [clock_log 0.1229 0.0440 0.1261 0.0870 0.1286 0.0441 0.1527 0.0870]]
    verdicts [compare::clock_rows [handcalc::read_liberty $cell_lib] $folder $tt CO {{MFZ} {CI MFY}}]
} {fail fail fail fail}

test clock-log-1 {a log with a failed measure fails} -body {
    compare::clock_rows [handcalc::read_liberty $cell_lib] \
        [log_folder failed_measure [slurp tests/cases/compare_failed_measure.txt]] $tt CO {{MFZ} {CI MFY}}
} -returnCodes error -match glob -result {*deck.log: ngspice: Error: measure  fall_2  trig(TARG) : out of interval}

test clock-log-2 {a log without one measure fails} -body {
    set text [clock_log 0.1229 0.0825 0.1261 0.0426 0.1523 0.0859 0.1291 0.0425]
    regsub -line {^fall_2 .*$} $text {} text
    compare::clock_rows [handcalc::read_liberty $cell_lib] [log_folder no_fall $text] $tt CO {{MFZ} {CI MFY}}
} -returnCodes error -match glob -result {*deck.log: measure fall_2 failed}

test clock-log-3 {a garbled measure fails} -body {
    set text [clock_log 0.1229 0.0825 0.1261 0.0426 0.1523 0.0859 0.1291 0.0425]
    regsub -line {^(rise_1\s+=\s+)\S+} $text {\1nan} text
    compare::clock_rows [handcalc::read_liberty $cell_lib] [log_folder garbled_rise $text] $tt CO {{MFZ} {CI MFY}}
} -returnCodes error -match glob -result {*deck.log: measure rise_1 is 'nan'}

test clock-log-4 {an output that does not fall in precharge fails} -body {
    set folder [log_folder no_precharge [clock_log 0.1229 0.0825 0.1261 0.0426 0.1523 0.0859 0.1291 0.0425 1.8 1.7]]
    compare::clock_rows [handcalc::read_liberty $cell_lib] $folder $tt CO {{MFZ} {CI MFY}}
} -returnCodes error -match glob -result {*: CO of side state MFZ is not high after evaluation and low after precharge}

test clock-liberty-1 {a Liberty without the clock arc fails} -body {
    set path [edited_lib no_clock_arc.lib {{related_pin : "CK";} {related_pin : "CKD";}}]
    set folder [log_folder no_arc [clock_log 0.1229 0.0825 0.1261 0.0426 0.1523 0.0859 0.1291 0.0425]]
    compare::clock_rows [handcalc::read_liberty $path] $folder $tt CO {{MFZ} {CI MFY}}
} -returnCodes error -result {Liberty: dp_carry has no arc from CK to CO}

test clock-deck-1 {the deck raises CK with each side state and measures both edges} {
    lassign [compare::clock_deck $tt build/extracted/dp_carry.spice \
        {MFZ MFZ_N MFY MFY_N CI CI_N CK CO CO_N VPWR VGND VPB VNB} CO {{MFZ} {CI MFY}} 0.06 0.0034] \
        deck measures
    list [regexp -line -inline {^vck .*$} $deck] [regexp -line -inline {^vmfy .*$} $deck] \
        [regexp -line -inline {^cload_co_n .*$} $deck] $measures
} [list {{vck ck 0 pwl(0 0 1e-09 0 1.1e-09 1.8 5e-09 1.8 5.1e-09 0 1.1e-08 0 1.11e-08 1.8 1.5e-08 1.8 1.51e-08 0)}} \
       {{vmfy mfy 0 pwl(0 0 1.1e-08 0 1.11e-08 1.8 1.3e-08 1.8 1.31e-08 0)}} {{cload_co_n co_n 0 3.4e-15}} \
       {rise_1 rslew_1 high_1 fall_1 fslew_1 low_1 rise_2 rslew_2 high_2 fall_2 fslew_2 low_2 other}]

# ---------------------------------------------------------------------------
# Driver: missing inputs
# ---------------------------------------------------------------------------

proc run_script {script args} {
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$status} {
        set error [dict get $options -errorcode]
        set status [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : $error}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

test driver-1 {a missing extracted netlist fails before any run} {
    run_script char/compare.tcl -netlist [file join $scratch nothere.spice] -work [file join $scratch unused]
} [list 1 "compare: no extracted netlist [file join $scratch nothere.spice]"]

test driver-2 {a missing Liberty fails} {
    run_script char/compare.tcl -liberty [file join $scratch nothere.lib] -work [file join $scratch unused]
} [list 1 "compare: no Liberty [file join $scratch nothere.lib]"]

test driver-3 {a Liberty of another corner fails} {
    run_script char/compare.tcl -liberty lib/datapath_ss.lib -work [file join $scratch unused]
} {1 {compare: lib/datapath_ss.lib is not at the tt corner's supply and temperature}}

test driver-4 {the hand calculation alone fails on a missing netlist} {
    run_script char/handcalc.tcl -netlist [file join $scratch nothere.spice]
} [list 1 "handcalc: no extracted netlist [file join $scratch nothere.spice]"]

# ---------------------------------------------------------------------------
# Clock order: judgement
# ---------------------------------------------------------------------------

test order-judge-1 {a bench time 14.9 % over the Liberty sum passes} {
    lindex [compare::judge_order 114.9 100] 1
} pass

test order-judge-2 {a bench time 15.1 % over the Liberty sum fails} {
    lindex [compare::judge_order 115.1 100] 1
} fail

test order-judge-3 {a bench time 14.9 % under the Liberty sum passes} {
    lindex [compare::judge_order 85.1 100] 1
} pass

test order-judge-4 {a bench time 15.1 % under the Liberty sum fails} {
    lindex [compare::judge_order 84.9 100] 1
} fail

test order-judge-5 {a negative order fails, however near} {
    list [lindex [compare::judge_order -100 -100] 1] [lindex [compare::judge_order 100 -100] 1]
} {fail fail}

test order-judge-6 {a bench time that is not a number is an error} -body {
    compare::judge_order nan 100
} -returnCodes error -result {'nan' is not a number}

test order-rows-1 {a clock bench log without the order fails} -body {
    compare::order_rows [handcalc::read_liberty lib/datapath_tt.lib] \
        [log_folder order_missing "mf_fall_ps = 1.5e+02\nckd_fall_ps = 4.5e+02\n"]
} -returnCodes error -match glob -result {*measure order_ps failed}

# ---------------------------------------------------------------------------
# Carry chain
# ---------------------------------------------------------------------------

test chain-judge-1 {a chain delay 14.9 % over the Liberty arc passes} {
    lindex [compare::judge_chain 114.9 100] 1
} pass

test chain-judge-2 {a chain delay 15.1 % over the Liberty arc fails} {
    lindex [compare::judge_chain 115.1 100] 1
} fail

test chain-judge-3 {a chain delay 14.9 % under the Liberty arc passes} {
    lindex [compare::judge_chain 85.1 100] 1
} pass

test chain-judge-4 {a chain delay 15.1 % under the Liberty arc fails} {
    lindex [compare::judge_chain 84.9 100] 1
} fail

test chain-judge-5 {a chain delay of zero fails} {
    compare::judge_chain 0 100
} {- fail}

test chain-judge-6 {a chain delay that is not a number is an error} -body {
    compare::judge_chain nan 100
} -returnCodes error -result {'nan' is not a number}

test chain-rows-1 {a chain log without a measure fails} -body {
    set text [regsub -line {^rise2_6 .*$} [slurp tests/cases/chain_carry.txt] {}]
    compare::chain_rows [handcalc::read_liberty lib/datapath_tt.lib] [log_folder chain_missing $text] $tt
} -returnCodes error -match glob -result {*chain_missing/deck.log: no measure rise2_6}

test chain-rows-2 {a Liberty without the CI_N arc fails} -body {
    set text [slurp lib/datapath_tt.lib]
    set path [spit no_ci_n.lib [string map {{related_pin : "CI_N";} {related_pin : "MFY_N";}} $text]]
    compare::chain_rows [handcalc::read_liberty $path] [log_folder chain_no_arc \
        [slurp tests/cases/chain_carry.txt]] $tt
} -returnCodes error -result {Liberty: dp_carry has no rising arc from CI_N to CO_N}

# ---------------------------------------------------------------------------
# Carry chain: precharge and energy
# ---------------------------------------------------------------------------

set chain_lib tests/cases/compare_chain_lib.txt

# a copy of the made-up chain library with MAP applied to its text
proc edited_chain_lib {name map} {
    global chain_lib
    spit $name [string map $map [slurp $chain_lib]]
}

test precharge-judge-1 {a precharge 14.9 % over the Liberty figure passes} {
    lindex [compare::judge_precharge 114.9 100] 1
} pass

test precharge-judge-2 {a precharge 15.1 % over the Liberty figure fails} {
    lindex [compare::judge_precharge 115.1 100] 1
} fail

test precharge-judge-3 {a precharge 14.9 % under the Liberty figure passes} {
    lindex [compare::judge_precharge 85.1 100] 1
} pass

test precharge-judge-4 {a precharge 15.1 % under the Liberty figure fails} {
    lindex [compare::judge_precharge 84.9 100] 1
} fail

test precharge-judge-5 {a missing precharge is an error} -body {
    compare::judge_precharge "" 100
} -returnCodes error -result {'' is not a number}

test precharge-slew-1 {the chain's CK ramp of 50 ps is a 30 ps slew} {
    format %.4f [compare::chain_clock_slew]
} 0.0300

# CK fall arc at 30 ps into the fall capacitance of the carry net, plus
# 40/60 of the fall transition: CO 151 + 30 ps, CO_N 142.2 + 30.6 ps
test precharge-liberty-1 {CO is taken where it is the slower rail} {
    lassign [compare::liberty_precharge [handcalc::read_liberty $chain_lib]] time output
    list [format %.2f $time] $output
} {181.00 CO}

test precharge-liberty-2 {CO_N is taken where it is the slower rail} {
    set path [edited_chain_lib slow_co_n.lib {{"0.119, 0.155", "0.164, 0.2"} {"0.139, 0.175", "0.184, 0.22"}}]
    lassign [compare::liberty_precharge [handcalc::read_liberty $path]] time output
    list [format %.2f $time] $output
} {192.80 CO_N}

test precharge-liberty-3 {a Liberty without the CK fall arc to CO_N fails} -body {
    regsub {cell_fall( \(delay_grid\) \{\s*values \("0\.119)} [slurp $chain_lib] {cell_rise\1} text
    set path [spit no_ck_co_n.lib $text]
    compare::liberty_precharge [handcalc::read_liberty $path]
} -returnCodes error -result {Liberty: dp_carry has no falling arc from CK to CO_N}

test precharge-liberty-4 {a Liberty without dp_sum's CI fall capacitance fails} -body {
    set path [edited_chain_lib no_sum_fall.lib {{fall_capacitance : 0.0027;} {}}]
    compare::liberty_precharge [handcalc::read_liberty $path]
} -returnCodes error -result {Liberty: pin (CI) has no fall_capacitance}

test precharge-row-1 {the stand-in chain's precharge against the made-up Liberty} {
    set row [compare::precharge_row [handcalc::read_liberty $chain_lib] \
        [log_folder precharge_good [slurp tests/cases/chain_carry.txt]] $tt]
    list [lindex $row 0] [format %.2f [lindex $row 1]] [format %.2f [lindex $row 2]] [lindex $row 4] [lindex $row 5]
} {{chain precharge, CK fall to CO 10 % (ps)} 181.00 170.79 pass {15 %}}

test precharge-row-2 {a chain log without CK's fall fails} -body {
    set text [regsub -line {^ckfall2 .*$} [slurp tests/cases/chain_carry.txt] {}]
    compare::precharge_row [handcalc::read_liberty $chain_lib] [log_folder precharge_no_ck $text] $tt
} -returnCodes error -match glob -result {*precharge_no_ck/deck.log: no measure ckfall2}

test chain-energy-judge-1 {an energy 9.9 % over the Liberty sum passes} {
    lindex [compare::judge_chain_energy 109.9 100] 1
} pass

test chain-energy-judge-2 {an energy 10.1 % over the Liberty sum fails} {
    lindex [compare::judge_chain_energy 110.1 100] 1
} fail

test chain-energy-judge-3 {an energy 9.9 % under the Liberty sum passes} {
    lindex [compare::judge_chain_energy 90.1 100] 1
} pass

test chain-energy-judge-4 {an energy 10.1 % under the Liberty sum fails} {
    lindex [compare::judge_chain_energy 89.9 100] 1
} fail

test chain-energy-judge-5 {a missing energy is an error} -body {
    compare::judge_chain_energy "" 100
} -returnCodes error -result {'' is not a number}

# Mean of the CO and CO_N cycles in fJ. The arcs rise at the stand-in's CI
# slews of 93.9 and 100.0 ps into 4.4 and 4.7 fF, and CK's arcs fall at
# 30 ps into 4.0 and 4.3 fF.
test chain-energy-liberty-1 {the cycle sums pin, arc and load terms of both rails} {
    lassign [compare::liberty_chain_energy [handcalc::read_liberty $chain_lib] \
        [chain::carry_figures tests/cases/chain_carry.txt 1.8]] terms total
    list [lmap term $terms {format %.4f [lindex $term 1]}] [format %.4f $total]
} {{-2.0000 18.6000 0.4000 0.5000 -0.2000 0.1000 3.0000 0.9000 31.7446 27.2150 14.7420} 95.0016}

test chain-energy-liberty-2 {a Liberty without CK's own energy fails} -body {
    set path [edited_chain_lib no_ck_energy.lib {{fall_power (scalar) { values ("0.0186"); }} {}}]
    compare::liberty_chain_energy [handcalc::read_liberty $path] \
        [chain::carry_figures tests/cases/chain_carry.txt 1.8]
} -returnCodes error -result {Liberty: internal_power has 0 fall_power groups, not one}

test chain-energy-liberty-3 {a garbled arc energy fails} -body {
    set path [edited_chain_lib garbled_chain_energy.lib {{"0.0296, 0.0341"} {"0.0296, 0.03x1"}}]
    compare::liberty_chain_energy [handcalc::read_liberty $path] \
        [chain::carry_figures tests/cases/chain_carry.txt 1.8]
} -returnCodes error -result {Liberty: rise_power value '0.03x1' is not a number}

test chain-energy-liberty-4 {a CI slew off the grid fails} -body {
    set figures [dict replace [chain::carry_figures tests/cases/chain_carry.txt 1.8] slew_co_n_ps 150.0]
    compare::liberty_chain_energy [handcalc::read_liberty $chain_lib] $figures
} -returnCodes error -result {Liberty: 0.15 is off the grid of dp_carry CI_N to CO_N rise_power, input slew (0.01, 0.1)}

test chain-energy-row-1 {the stand-in chain's energy against the made-up Liberty} {
    set row [compare::chain_energy_row [handcalc::read_liberty $chain_lib] \
        [log_folder chain_energy_good [slurp tests/cases/chain_carry.txt]] $tt]
    list [lindex $row 0] [format %.2f [lindex $row 1]] [format %.2f [lindex $row 2]] [lindex $row 4] [lindex $row 5]
} {{chain energy per bit and cycle (fJ)} 95.00 90.14 pass {10 %}}

test chain-energy-row-2 {a chain log without the second cycle's charge fails} -body {
    set text [regsub -line {^charge2 .*$} [slurp tests/cases/chain_carry.txt] {}]
    compare::chain_energy_row [handcalc::read_liberty $chain_lib] [log_folder chain_no_charge $text] $tt
} -returnCodes error -match glob -result {*chain_no_charge/deck.log: no measure charge2}

# ---------------------------------------------------------------------------
# Real runs at tt
# ---------------------------------------------------------------------------

# One run of the driver, made by the first test that needs it
set real [file join $scratch real]
proc outcome {} {
    global real
    if {![info exists ::outcome]} {
        set ::outcome [run_script char/compare.tcl -work $real]
        puts [lindex $::outcome 1]
    }
    return $::outcome
}

# verdict column of the printed rows whose figure starts with PREFIX
proc real_verdicts {prefix} {
    set result {}
    foreach line [split [lindex [outcome] 1] \n] {
        if {[string match "$prefix*" $line]} {
            lappend result [lindex [regexp -inline {\s(pass|fail|error)\s} $line] 1]
        }
    }
    return $result
}

test real-1 {the run at tt exits 0 with every figure passing} {
    list [lindex [outcome] 0] [regexp -line -inline {^\d+ figures: .*$} [lindex [outcome] 1]]
} {0 {{19 figures: 19 pass, 0 fail, 0 not compared}}}

test real-energy-1 {the hand calculation agrees with the Liberty cycle} {
    real_verdicts "energy per cycle"
} pass

test real-energy-2 {the hand calculation alone exits 0} {
    lindex [run_script char/handcalc.tcl] 0
} 0

test real-energy-3 {the real Liberty cycle doubled or halved fails} {
    set result [handcalc::run dp_carry lib/datapath_tt.lib build/extracted/dp_carry.spice tt 1.8]
    set hand [dict get $result hand]
    set liberty [dict get $result liberty]
    list [lindex [handcalc::judge $hand $liberty] 1] [lindex [handcalc::judge $hand [expr {2 * $liberty}]] 1] \
        [lindex [handcalc::judge $hand [expr {$liberty / 2}]] 1]
} {pass fail fail}

test real-energy-4 {the real CK pin energies pass, and fail exchanged} {
    set result [handcalc::run dp_carry lib/datapath_tt.lib build/extracted/dp_carry.spice tt 1.8]
    set rise [dict get $result clock_rise_liberty]
    set fall [dict get $result clock_fall_liberty]
    set hand [dict get $result clock_fall_hand]
    list [dict get $result clock_fall_verdict] [dict get $result clock_rise_verdict] \
        [lindex [handcalc::judge $hand $rise] 1] [lindex [handcalc::judge_clock_rise $fall $rise] 1]
} {pass pass fail fail}

test real-energy-5 {the CK pin rows of the run pass} {
    list [real_verdicts "CK pin fall energy"] [real_verdicts "CK pin rise energy"]
} {pass pass}

test real-leakage-1 {the operating point agrees with the Liberty leakage} {
    real_verdicts "leakage CK MFZ MFY_N CI_N"
} pass

test real-clock-1 {the transient agrees with both clock arcs of CO and CO_N} {
    concat [real_verdicts "CK rise to "] [real_verdicts "CK fall to "]
} {pass pass pass pass pass pass pass pass}

test real-clock-2 {the real Liberty with cell_rise and cell_fall exchanged fails} {
    set text [slurp lib/datapath_tt.lib]
    set start [string first "pin (CO) \{" $text]
    set end [string first "internal_power" $text $start]
    set swapped [string map {cell_rise cell_fall cell_fall cell_rise} [string range $text $start $end]]
    set path [spit swapped_delays.lib [string replace $text $start $end $swapped]]
    outcome
    verdicts [compare::clock_rows [handcalc::read_liberty $path] [file join $real clock_co] $tt CO {{MFZ} {CI MFY}}]
} {fail pass fail pass}

test real-clock-3 {the real Liberty with the transitions exchanged fails} {
    set text [slurp lib/datapath_tt.lib]
    set start [string first "pin (CO) \{" $text]
    set end [string first "internal_power" $text $start]
    set swapped [string map {rise_transition fall_transition fall_transition rise_transition} \
        [string range $text $start $end]]
    set path [spit swapped_slews.lib [string replace $text $start $end $swapped]]
    outcome
    verdicts [compare::clock_rows [handcalc::read_liberty $path] [file join $real clock_co] $tt CO {{MFZ} {CI MFY}}]
} {pass fail pass fail}

test real-order-1 {the clock bench agrees with the Liberty sum} {
    concat [real_verdicts "CLK rise to "] [real_verdicts "clock order"]
} {pass pass pass}

test real-order-2 {the real Liberty with CKD's rise taken for its fall fails the order} {
    set text [slurp lib/datapath_tt.lib]
    set start [string first "pin (CKD) \{" $text]
    set end [string first "internal_power" $text $start]
    set swapped [string map {cell_rise cell_fall cell_fall cell_rise} [string range $text $start $end]]
    set path [spit swapped_ckd.lib [string replace $text $start $end $swapped]]
    outcome
    verdicts [compare::order_rows [handcalc::read_liberty $path] [file join $real order]]
} {pass fail fail}

test real-chain-1 {the carry chain agrees with the Liberty CI arcs on both rails} {
    concat [real_verdicts "CI rise to CO per bit"] [real_verdicts "CI_N rise to CO_N per bit"]
} {pass pass}

test real-chain-2 {the real chain against twice and half the Liberty arcs fails} {
    outcome
    set verdicts {}
    foreach row [compare::chain_rows [handcalc::read_liberty lib/datapath_tt.lib] [file join $real chain] $tt] {
        lassign $row figure reference value
        lappend verdicts [lindex [compare::judge_chain $value [expr {2 * $reference}]] 1] \
            [lindex [compare::judge_chain $value [expr {$reference / 2}]] 1]
    }
    return $verdicts
} {fail fail fail fail}

test real-chain-3 {the chain's precharge and energy agree with the Liberty} {
    list [real_verdicts "chain precharge"] [real_verdicts "chain energy"]
} {pass pass}

test real-chain-4 {the real chain against twice and half the Liberty figures fails} {
    outcome
    set library [handcalc::read_liberty lib/datapath_tt.lib]
    set verdicts {}
    foreach row [list [compare::precharge_row $library [file join $real chain] $tt] \
            [compare::chain_energy_row $library [file join $real chain] $tt]] judge {judge_precharge judge_chain_energy} {
        lassign $row figure reference value
        lappend verdicts [lindex [compare::$judge $value [expr {2 * $reference}]] 1] \
            [lindex [compare::$judge $value [expr {$reference / 2}]] 1]
    }
    return $verdicts
} {fail fail fail fail}

test real-chain-5 {the real Liberty with CK's rise arcs taken for its fall fails the precharge} {
    set text [slurp lib/datapath_tt.lib]
    set from [string first "cell (dp_carry) \{" $text]
    foreach output {CO CO_N} {
        set start [string first "pin ($output) \{" $text $from]
        set end [string first "internal_power" $text $start]
        set swapped [string map {cell_rise cell_fall cell_fall cell_rise
            rise_transition fall_transition fall_transition rise_transition} [string range $text $start $end]]
        set text [string replace $text $start $end $swapped]
    }
    set path [spit swapped_precharge.lib $text]
    outcome
    lindex [compare::precharge_row [handcalc::read_liberty $path] [file join $real chain] $tt] 4
} fail

test real-chain-6 {the real Liberty sum without the load's charge or CK's energy, or with either twice, fails} {
    outcome
    set figures [chain::carry_figures [file join $real chain deck.log] 1.8]
    set value [dict get $figures energy_fj]
    lassign [compare::liberty_chain_energy [handcalc::read_liberty lib/datapath_tt.lib] $figures] terms total
    set load 0.0
    set clock 0.0
    foreach term $terms {
        lassign $term name energy
        if {$name eq "load C x VDD^2"} {
            set load [expr {$load + $energy}]
        } elseif {$name in {"CK pin rise" "CK pin fall"}} {
            set clock [expr {$clock + $energy}]
        }
    }
    lmap sum [list $total [expr {$total - $load}] [expr {$total + $load}] \
            [expr {$total - $clock}] [expr {$total + $clock}]] {
        lindex [compare::judge_chain_energy $value $sum] 1
    }
} {pass fail fail fail fail}

cleanupTests
