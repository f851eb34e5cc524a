# ---------------------------------------------------------------------------
# test_chain.tcl: tests of the ripple-carry chain bench
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source benches/chain.tcl

set scratch   [file normalize [makeDirectory chain_scratch]]
set carry_log tests/cases/chain_carry.txt
set kit_log   tests/cases/chain_kit.txt
set carry     build/extracted/dp_carry.spice
set sum       build/extracted/dp_sum.spice
set fa        build/extracted/sky130_fd_sc_hd__fa_1.spice

# The kit chains read the PDK cells as signoff extract writes them, which
# make does for the chain bench; a fresh build has not run it yet.
if {![file isfile $fa] || ![file isfile build/extracted/sky130_fd_sc_hd__maj3_1.spice]} {
    exec make build/extracted/sky130_fd_sc_hd__fa_1.spice >@stdout 2>@stderr
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# TEXT with the value of measure NAME replaced by VALUE
proc with_measure {text name value} {
    if {![regsub -line "^($name\\s*=\\s*)\\S+" $text "\\1$value" text]} {
        error "no measure $name to replace"
    }
    return $text
}

# TEXT with the crossings PREFIX1 to PREFIX7 moved so that each follows
# the one before by its entry of STEPS, in ps
proc with_steps {text prefix steps} {
    regexp -line "^${prefix}0\\s*=\\s*(\\S+)" $text -> time
    set bit 0
    foreach step $steps {
        incr bit
        set time [expr {$time + $step * 1e-12}]
        set text [with_measure $text $prefix$bit [format %.6e $time]]
    }
    return $text
}

# chosen figures of a result, to 0.01
proc rounded {figures keys} {
    lmap key $keys {
        set value [dict get $figures $key]
        if {![string is integer $value]} {
            set value [format %.2f $value]
        }
        set value
    }
}

proc run_script {args} {
    set status [catch {exec [info nameofexecutable] benches/chain.tcl {*}$args 2>@1} output options]
    if {$status} {
        set error [dict get $options -errorcode]
        set status [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : $error}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

# ---------------------------------------------------------------------------
# dp_carry figures
# ---------------------------------------------------------------------------

test carry-figures-1 {the stand-in log gives the figures of its measures} {
    rounded [chain::carry_figures $carry_log 1.8] \
        {delay_ps delay_co_ps bit_co delay_co_n_ps bit_co_n slew_ps energy_fj precharge_ps}
} {175.60 168.78 7 175.60 7 99.98 90.14 170.79}

test carry-figures-2 {the figures dispatcher reads a dp_carry log} {
    rounded [chain::figures dp_carry $carry_log 1.8] {delay_ps}
} 175.60

# the stand-in log with CI of bit 2 at 80 ps and of bit 6 at 120 ps
proc two_slews {} {
    global carry_log
    with_measure [with_measure [slurp $carry_log] slew1_1 8.0e-11] slew1_5 1.2e-10
}

test carry-step-1 {the larger step is taken, with its CI slew, when it lies at bit 2} {
    set text [with_steps [two_slews] rise1_ {100 200 100 100 100 150 100}]
    rounded [chain::carry_figures [spit step_early.log $text] 1.8] {delay_co_ps bit_co slew_co_ps}
} {200.00 2 80.00}

test carry-step-2 {the larger step is taken, with its CI slew, when it lies at bit 6} {
    set text [with_steps [two_slews] rise1_ {100 150 100 100 100 200 100}]
    rounded [chain::carry_figures [spit step_late.log $text] 1.8] {delay_co_ps bit_co slew_co_ps}
} {200.00 6 120.00}

test carry-rail-1 {the CO rail sets the delay when it is the slower} {
    set text [with_steps [slurp $carry_log] rise1_ {100 100 250 100 100 100 100}]
    rounded [chain::carry_figures [spit rail_co.log $text] 1.8] {delay_ps slew_ps delay_co_ps delay_co_n_ps}
} {250.00 94.02 250.00 175.60}

test carry-rail-2 {the CO_N rail sets the delay when it is the slower} {
    set text [with_steps [slurp $carry_log] rise1_ {100 100 150 100 100 100 100}]
    set text [with_steps $text rise2_ {100 100 100 100 160 100 100}]
    rounded [chain::carry_figures [spit rail_co_n.log $text] 1.8] {delay_ps slew_ps delay_co_ps delay_co_n_ps}
} {160.00 99.98 150.00 160.00}

test carry-propagate-1 {a chain that stops at bit 4 fails} -body {
    chain::carry_figures tests/cases/chain_no_propagate.txt 1.8
} -returnCodes error \
  -result {tests/cases/chain_no_propagate.txt: the chain does not propagate: CO of bit 4 never crosses 50 % in cycle 1}

test carry-propagate-2 {a bit that rises before the one feeding it fails} -body {
    set text [with_measure [slurp $carry_log] rise2_5 1.20700e-08]
    chain::carry_figures [spit early_bit.log $text] 1.8
} -returnCodes error -match glob -result {*early_bit.log: CO_N of bit 5 crosses at 1.20700e-08 s, not after bit 4}

test carry-quiet-1 {a quiet rail just under half VDD passes} {
    set text [with_measure [slurp $carry_log] quiet2_3 0.899]
    rounded [chain::carry_figures [spit quiet_under.log $text] 1.8] {delay_ps}
} 175.60

test carry-quiet-2 {a quiet rail just over half VDD fails} -body {
    set text [with_measure [slurp $carry_log] quiet2_3 0.901]
    chain::carry_figures [spit quiet_over.log $text] 1.8
} -returnCodes error -match glob -result {*quiet_over.log: CO of bit 3 reaches 0.901 V in cycle 2, in which CO_N evaluates}

test carry-precharge-1 {the last output to fall sets the precharge time, in either cycle} {
    set first  [with_measure [slurp $carry_log] fall2_6 1.62100e-08]
    set second [with_measure [slurp $carry_log] fall1_2 6.30000e-09]
    list [rounded [chain::carry_figures [spit late_second.log $first] 1.8] precharge_ps] \
        [rounded [chain::carry_figures [spit late_first.log $second] 1.8] precharge_ps]
} {185.00 275.00}

test carry-precharge-2 {an output that falls before CK fails} -body {
    set text [with_measure [slurp $carry_log] fall1_3 6.02000e-09]
    chain::carry_figures [spit early_fall.log $text] 1.8
} -returnCodes error -match glob -result {*early_fall.log: CO of bit 3 falls before CK in cycle 1}

test carry-precharge-3 {an output that never falls to 10 % fails} -body {
    set text [regsub -line {^fall2_7 .*$} [slurp $carry_log] \
        "Error: measure  fall2_7  when(WHEN) : out of interval\n .meas tran fall2_7 when v(co_n_7)=0.18 fall=1 td=1.1e-08 failed!"]
    chain::carry_figures [spit no_fall.log $text] 1.8
} -returnCodes error -match glob -result {*no_fall.log: CO_N of bit 7 never falls to 10 % in the precharge of cycle 2}

test carry-energy-1 {energy is the chain supply's charge of both cycles over 16 bit cycles} {
    set text [with_measure [slurp $carry_log] charge1 -4.0e-13]
    set text [with_measure $text charge2 -4.0e-13]
    rounded [chain::carry_figures [spit energy.log $text] 1.8] energy_fj
} 90.00

# ---------------------------------------------------------------------------
# ngspice records
# ---------------------------------------------------------------------------

test record-1 {a missing measure fails} -body {
    set text [regsub -line {^slew2_3 .*$} [slurp $carry_log] {}]
    chain::carry_figures [spit no_slew.log $text] 1.8
} -returnCodes error -match glob -result {*no_slew.log: no measure slew2_3}

test record-2 {a garbled measure fails} -body {
    set text [with_measure [slurp $carry_log] charge2 -3.9014z-13]
    chain::carry_figures [spit garbled.log $text] 1.8
} -returnCodes error -match glob -result {*garbled.log: measure charge2 is '-3.9014z-13', not a number}

test record-3 {a measure of nan fails} -body {
    set text [with_measure [slurp $carry_log] ckfall1 nan]
    chain::carry_figures [spit nan.log $text] 1.8
} -returnCodes error -match glob -result {*nan.log: measure ckfall1 is 'nan', not a number}

test record-4 {a measure given twice fails} -body {
    set text "[slurp $carry_log]\nrise1_3             =   1.86558e-09\n"
    chain::carry_figures [spit twice.log $text] 1.8
} -returnCodes error -match glob -result {*twice.log: measure rise1_3 is given 2 times}

test record-5 {a failed measure that is no crossing fails} -body {
    set text [regsub -line {^slew1_2 .*$} [slurp $carry_log] \
        "Error: measure  slew1_2  trig(TRIG) : out of interval\n .meas tran slew1_2 trig v(co_2) val=0.36 failed!"]
    chain::carry_figures [spit failed_slew.log $text] 1.8
} -returnCodes error -match glob -result {*failed_slew.log: ngspice: Error: measure  slew1_2  trig(TRIG) : out of interval}

test record-6 {a missing log fails} -body {
    chain::carry_figures [file join $scratch nothere deck.log] 1.8
} -returnCodes error -match glob -result {no ngspice log */nothere/deck.log}

test record-7 {a kit log without its charge fails} -body {
    set text [regsub -line {^charge .*$} [slurp $kit_log] {}]
    chain::kit_figures [spit no_charge.log $text] 1.8
} -returnCodes error -match glob -result {*no_charge.log: no measure charge}

# ---------------------------------------------------------------------------
# Kit figures
# ---------------------------------------------------------------------------

test kit-figures-1 {the fa_1 stand-in log gives the figures of its measures} {
    rounded [chain::figures sky130_fd_sc_hd__fa_1 $kit_log 1.8] {rise_ps fall_ps energy_fj}
} {194.10 379.40 69.33}

test kit-step-1 {the larger rise and fall steps are taken at the early bit} {
    set text [with_steps [slurp $kit_log] rise_ {100 300 100 100 250 100 100}]
    set text [with_steps $text fall_ {100 100 400 100 350 100 100}]
    rounded [chain::kit_figures [spit kit_early.log $text] 1.8] {rise_ps bit_rise fall_ps bit_fall}
} {300.00 2 400.00 3}

test kit-step-2 {the larger rise and fall steps are taken at the late bit} {
    set text [with_steps [slurp $kit_log] rise_ {100 250 100 100 300 100 100}]
    set text [with_steps $text fall_ {100 100 350 100 400 100 100}]
    rounded [chain::kit_figures [spit kit_late.log $text] 1.8] {rise_ps bit_rise fall_ps bit_fall}
} {300.00 5 400.00 5}

test kit-propagate-1 {a kit chain whose carry never falls fails} -body {
    set text [regsub -line {^fall_5 .*$} [slurp $kit_log] \
        "Error: measure  fall_5  when(WHEN) : out of interval\n .meas tran fall_5 when v(co_5)=0.9 fall=1 td=1.1e-08 failed!"]
    chain::kit_figures [spit kit_stuck.log $text] 1.8
} -returnCodes error -match glob \
  -result {*kit_stuck.log: the chain does not propagate: the carry out of bit 5 never falls through 50 %}

test kit-propagate-2 {a kit bit that falls before the one feeding it fails} -body {
    set text [with_measure [slurp $kit_log] fall_4 1.25000e-08]
    chain::kit_figures [spit kit_order.log $text] 1.8
} -returnCodes error -match glob -result {*kit_order.log: carry fall of bit 4 crosses at 1.25000e-08 s, not after bit 3}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# a one-device netlist of CELL with PORTS
proc stand_in {name cell ports} {
    spit $name ".subckt $cell $ports\nX0 [lrange $ports 0 3] sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n"
}

test deck-1 {a missing dp_carry netlist fails} -body {
    chain::carry_deck tt [file join $scratch nothere.spice] $sum
} -returnCodes error -match glob -result {no extracted netlist */nothere.spice}

test deck-2 {a missing dp_sum netlist fails} -body {
    chain::carry_deck tt $carry [file join $scratch nothere.spice]
} -returnCodes error -match glob -result {no extracted netlist */nothere.spice}

test deck-3 {a missing kit netlist fails} -body {
    chain::kit_deck tt sky130_fd_sc_hd__fa_1 [file join $scratch nothere.spice]
} -returnCodes error -match glob -result {no extracted netlist */nothere.spice}

test deck-4 {a corner that the limits file lacks fails} -body {
    chain::carry_deck nocorner $carry $sum
} -returnCodes error -match glob -result {*datapath.limits.toml has no corner nocorner}

test deck-5 {a kit cell without a chain fails} -body {
    chain::kit_deck tt nocell $fa
} -returnCodes error -match glob -result {no chain of kit cell nocell; *}

test deck-6 {kit instances follow the port order of the netlist} {
    set path [stand_in maj3.spice sky130_fd_sc_hd__maj3_1 {X C VNB VGND B A VPWR VPB}]
    set deck [chain::kit_deck tt sky130_fd_sc_hd__maj3_1 $path]
    list [regexp -line -inline {^xcell_0 .*$} $deck] [regexp -line -inline {^xcell_8 .*$} $deck]
} {{{xcell_0 co_0 ci 0 0 0 high vdd_chain vdd_chain sky130_fd_sc_hd__maj3_1}} {{xcell_8 co_8 co_7 0 0 0 high vdd_load vdd_load sky130_fd_sc_hd__maj3_1}}}

test deck-7 {a kit netlist with a port of no known role leaves it open} {
    set path [stand_in fa.spice sky130_fd_sc_hd__fa_1 {A B CIN VGND VNB VPB VPWR COUT SUM}]
    regexp -line -inline {^xcell_3 .*$} [chain::kit_deck tt sky130_fd_sc_hd__fa_1 $path]
} {{xcell_3 high 0 co_2 0 0 vdd_chain vdd_chain co_3 open_3_sum sky130_fd_sc_hd__fa_1}}

test deck-8 {dp_carry instances follow the port order of the netlist, loads on their own supply} {
    set path [stand_in carry.spice dp_carry {CO CO_N CK CI CI_N MFY MFY_N MFZ MFZ_N VPWR VGND VPB VNB}]
    set deck [chain::carry_deck tt $path $sum]
    list [regexp -line -inline {^xcarry_1 .*$} $deck] [regexp -line -inline {^xcarry_8 .*$} $deck] \
        [regexp -line -inline {^xsum_8 .*$} $deck]
} {{{xcarry_1 co_1 co_n_1 ck co_0 co_n_0 mfy 0 0 mfz_n vdd_chain 0 vdd_chain 0 dp_carry}} {{xcarry_8 co_8 co_n_8 ck co_7 co_n_7 mfy 0 0 mfz_n vdd_load 0 vdd_load 0 dp_carry}} {{xsum_8 mfy 0 co_7 co_n_7 ck s_8 s_n_8 vdd_load 0 vdd_load 0 dp_sum}}}

test deck-9 {a dp_carry netlist without a port of the chain fails} -body {
    set path [stand_in short.spice dp_carry {MFZ MFZ_N MFY MFY_N CI CI_N CK CO CO_N VPWR VGND VPB VNB EXTRA}]
    chain::carry_deck tt $path $sum
} -returnCodes error -result {dp_carry: no node for port EXTRA}

test deck-10 {the inputs fall before CK and the carry in rises after MFY} {
    set deck [chain::carry_deck tt $carry $sum]
    list [regexp -line -inline {^vck .*$} $deck] [regexp -line -inline {^vmfy .*$} $deck] \
        [regexp -line -inline {^vci .*$} $deck]
} {{{vck ck 0 pwl(0 0 1e-09 0.0 1.05e-09 1.8 6e-09 1.8 6.05e-09 0.0 1.1e-08 0.0 1.105e-08 1.8 1.6e-08 1.8 1.605e-08 0.0 1 0.0)}} {{vmfy mfy 0 pwl(0 0 1.1e-09 0.0 1.15e-09 1.8 5.6e-09 1.8 5.65e-09 0.0 1.11e-08 0.0 1.115e-08 1.8 1.56e-08 1.8 1.565e-08 0.0 1 0.0)}} {{vci ci 0 pwl(0 0 1.2e-09 0.0 1.25e-09 1.8 5.6e-09 1.8 5.65e-09 0.0 1 0.0)}}}

test deck-11 {a dp_carry netlist without CI fails} -body {
    set path [stand_in no_ci.spice dp_carry {MFZ MFZ_N MFY MFY_N CI_N CK CO CO_N VPWR VGND VPB VNB}]
    chain::carry_deck tt $path $sum
} -returnCodes error -result {dp_carry has no port CI}

test deck-12 {a maj3_1 netlist without C fails} -body {
    set path [stand_in no_c.spice sky130_fd_sc_hd__maj3_1 {A B VGND VNB VPB VPWR X}]
    chain::kit_deck tt sky130_fd_sc_hd__maj3_1 $path
} -returnCodes error -result {sky130_fd_sc_hd__maj3_1 has no port C}

# ---------------------------------------------------------------------------
# Runs and report
# ---------------------------------------------------------------------------

test run-1 {a corner that the limits file lacks fails before any run} -body {
    chain::run {tt nocorner} $carry [file join $scratch unused]
} -returnCodes error -match glob -result {*datapath.limits.toml has no corner nocorner}

test run-2 {a missing dp_carry netlist fails before any run} -body {
    chain::run tt [file join $scratch nothere.spice] [file join $scratch unused]
} -returnCodes error -match glob -result {no extracted netlist */nothere.spice}

test run-3 {no corner fails} -body {
    chain::run {} $carry [file join $scratch unused]
} -returnCodes error -result {no corner to run}

test main-1 {the script fails with exit 1 on a missing corner} {
    run_script nocorner
} [list 1 "chain: [file normalize signoff/datapath.limits.toml] has no corner nocorner"]

test source-1 {sourcing the bench runs nothing and keeps the folder} {
    set script [spit source.tcl "cd [list $scratch]\nsource [list [file normalize benches/chain.tcl]]\nputs \[pwd\]\n"]
    exec [info nameofexecutable] $script
} $scratch

test target-1 {a delay just under half of fa_1's is met} {
    chain::target_line tt 99.9 200.0
} {chain tt target: dp_carry 99.9 ps per bit against half of fa_1's 200.0 ps, 100.0 ps: met}

test target-2 {a delay just over half of fa_1's is not met} {
    chain::target_line tt 100.1 200.0
} {chain tt target: dp_carry 100.1 ps per bit against half of fa_1's 200.0 ps, 100.0 ps: not met}

test report-1 {figure lines name the corner, chain and figure} {
    set result [dict create dp_carry [chain::carry_figures $carry_log 1.8] \
        fa_1 [chain::kit_figures $kit_log 1.8]]
    chain::figure_lines tt $result
} {{chain tt dp_carry delay_ps 175.6} {chain tt dp_carry delay_co_ps 168.8} {chain tt dp_carry delay_co_n_ps 175.6} {chain tt dp_carry slew_ps 100.0} {chain tt dp_carry energy_fj 90.1} {chain tt dp_carry precharge_ps 170.8} {chain tt fa_1 rise_ps 194.1} {chain tt fa_1 fall_ps 379.4} {chain tt fa_1 energy_fj 69.3}}

# ---------------------------------------------------------------------------
# Real run at tt
# ---------------------------------------------------------------------------

test real-1 {the chains at tt on the extracted netlists give positive figures within a period} {
    set results [chain::run tt $carry [file join $scratch real]]
    set period [expr {1000 * ($chain::evaluate + $chain::precharge)}]
    set checks {}
    dict for {short figures} [dict get $results tt] {
        set keys [expr {$short eq "dp_carry"
            ? {delay_ps delay_co_ps delay_co_n_ps slew_ps energy_fj precharge_ps}
            : {rise_ps fall_ps energy_fj}}]
        lappend checks $short [lmap key $keys {expr {[dict get $figures $key] > 0}}]
    }
    lappend checks [expr {[dict get $results tt dp_carry delay_ps] < $period}]
    puts [join [chain::table $results] \n]
    return $checks
} {dp_carry {1 1 1 1 1 1} fa_1 {1 1 1} maj3_1 {1 1 1} 1}

cleanupTests
