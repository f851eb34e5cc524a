# ---------------------------------------------------------------------------
# test_char.tcl: tests of the Liberty characteriser
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

# The deck writers only name the kit; no test here loads its models
set ::env(PDK_ROOT) kit_root
set ::env(PDK) sky130A

source char/char.tcl
source char/verilog.tcl
source char/cells.tcl

set scratch [file normalize [makeDirectory char_scratch]]

# Two-input precharged OR, for tables of a cell that is not in the library
char::describe dp_pair {
    char::inputs A B CK
    char::clock_input CK
    char::output Y {CK & (A | B)}
    char::arc Y A {{}}
    char::arc Y B {{}}
    char::clock_arc Y {{A}}
    char::leakage {}
    char::leakage {CK A}
}

set tt [dict create name tt process tt vdd 1.8 temp 25]

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc write_case {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Folder NAME under the scratch folder with TEXT as its ngspice log
proc log_folder {name text} {
    file dirname [write_case [file join $name deck.log] $text]
}

# The good delay log with line FROM replaced by TO, or removed when TO is
# empty
proc edited_log {name from to} {
    set text [read_text tests/cases/char_points.txt]
    if {[string first "$from\n" $text] < 0} {
        error "no line '$from' in the good log"
    }
    set text [string map [list "$from\n" [expr {$to eq "" ? "" : "$to\n"}]] $text]
    log_folder $name $text
}

# Delay, slew and energy rows over the whole grid, each value BASE plus
# 0.1 per slew step and 0.01 per load step, so no two points are equal
proc grid_table {delay slew energy} {
    set table [dict create]
    foreach key {delay slew energy} base [list $delay $slew $energy] {
        set rows {}
        for {set i 0} {$i < [llength $char::slews]} {incr i} {
            set row {}
            for {set j 0} {$j < [llength $char::loads]} {incr j} {
                lappend row [format %.5f [expr {$base + 0.1 * $i + 0.01 * $j}]]
            }
            lappend rows $row
        }
        dict set table $key $rows
    }
    return $table
}

# Table with every slew 0.5 ns except SLEW at point I J
proc slew_table {i j slew} {
    set rows {}
    for {set row 0} {$row < [llength $char::slews]} {incr row} {
        set values [lrepeat [llength $char::loads] 0.5]
        if {$row == $i} {
            lset values $j $slew
        }
        lappend rows $values
    }
    dict create delay $rows slew $rows energy $rows
}

# Results of dp_pair and dp_tap for the Liberty writer
proc pair_results {} {
    set pins [dict create]
    foreach pin {A B CK} capacitance {0.0017 0.0019 0.0034} {
        dict set pins $pin [dict create capacitance $capacitance \
            rise_capacitance [expr {$capacitance - 0.0001}] \
            fall_capacitance [expr {$capacitance + 0.0001}] \
            rise_energy 0.0012 fall_energy 0.0011]
    }
    set pair [dict create area 7.5072 pins $pins leakage {0.225 0.72}]
    dict set pair arcs "Y A" [grid_table 0.03051 0.04 0.002]
    dict set pair arcs "Y B" [grid_table 0.04 0.05 0.003]
    dict set pair clock_arcs Y rise [grid_table 0.02276 0.06 0.004]
    dict set pair clock_arcs Y fall [grid_table 0.01149 0.07 0.005]
    dict create dp_pair $pair dp_tap [dict create area 1.38]
}

set liberty_text [char::liberty_text datapath_tt $tt {dp_pair dp_tap} [pair_results]]
set library [char::parse_liberty $liberty_text]

# Liberty text with the first FROM replaced by TO
proc edited_liberty {from to} {
    set at [string first $from $::liberty_text]
    if {$at < 0} {
        error "no '$from' in the Liberty text"
    }
    string replace $::liberty_text $at [expr {$at + [string length $from] - 1}] $to
}

# ---------------------------------------------------------------------------
# Tiny ngspice runs
# ---------------------------------------------------------------------------

# An RC step with no kit models. The failing deck waits for a level above
# the supply, which the output never reaches.
proc rc_deck {level} {
    join [list "* rc step, output measured at $level V" \
        "vin in 0 pwl(0 0 1n 0 1.1n 1.8)" "r1 in out 1k" "c1 out 0 1p" \
        ".control" "tran 1p 8n 0 20p" \
        "meas tran d trig v(in) val=0.9 rise=1 targ v(out) val=$level rise=1" \
        "meas tran s trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1" \
        "meas tran vend find v(out) at=7.9n" \
        "echo \"point rc 0 0 \$&d \$&s 1e-13 \$&vend\"" \
        "quit" ".endc" ".end"] \n
}

set rc_tasks [dict create \
    rc_good [list [file join $scratch rc_good] [rc_deck 0.9]] \
    rc_fail [list [file join $scratch rc_fail] [rc_deck 2.5]]]
set rc_code [catch {char::run_decks $rc_tasks 1} rc_status]

test char-run-1 {two tiny decks run one at a time and both report} {
    list $rc_code [lsort [dict keys $rc_status]]
} {0 {rc_fail rc_good}}

test char-run-2 {the deck whose measures succeed gives its point line} -body {
    set rows [char::log_lines [file join $scratch rc_good] point rc]
    lassign [lindex $rows 0] i j delay slew energy level
    list [llength $rows] $i $j [expr {$delay > 0.6e-9 && $delay < 0.8e-9}] \
        [expr {abs($level - 1.8) < 0.1}]
} -result {1 0 0 1 1}

test char-run-3 {a measure that fails in ngspice fails the log reader} -body {
    char::log_lines [file join $scratch rc_fail] point rc
} -returnCodes error -match glob -result "*rc_fail: ngspice: *"

test char-run-4 {a measure that fails in ngspice fails the delay table, with no zero written} -body {
    char::delay_table [file join $scratch rc_fail] rc rise 1.8
} -returnCodes error -match glob -result "*rc_fail: ngspice: *"

test char-run-5 {a job count of 0 is refused} -body {
    char::run_decks $rc_tasks 0
} -returnCodes error -result {job count '0' is not a positive integer}

test char-run-6 {a job count that is not a number is refused} -body {
    char::run_decks $rc_tasks two
} -returnCodes error -result {job count 'two' is not a positive integer}

test char-run-7 {a missing ngspice fails the run} -setup {
    set saved_path $::env(PATH)
    set ::env(PATH) [file normalize [makeDirectory char_empty_path]]
    array unset ::auto_execs
} -body {
    char::run_decks $rc_tasks 1
} -cleanup {
    set ::env(PATH) $saved_path
    array unset ::auto_execs
} -returnCodes error -result {ngspice is not on PATH}

# ---------------------------------------------------------------------------
# Fabricated delay logs
# ---------------------------------------------------------------------------

test char-log-1 {a good log gives the whole grid in ns and pJ, less the load charge} -body {
    set table [char::delay_table [log_folder log_good [read_text tests/cases/char_points.txt]] \
        A_Y.0 rise 1.8]
    list [llength [dict get $table delay]] [llength [lindex [dict get $table delay] 6]] \
        [format %.6g [lindex [dict get $table delay] 2 3]] \
        [format %.6g [lindex [dict get $table slew] 2 3]] \
        [format %.6g [lindex [dict get $table energy] 2 3]]
} -result {7 6 0.12 0.19 0.197333}

test char-log-2 {a point line with an empty value fails} -body {
    char::delay_table [edited_log log_empty "point A_Y.0 2 3 1.2E-10 1.9E-10 2.26E-13 1.8" \
        "point A_Y.0 2 3  1.9E-10 2.26E-13 1.8"] A_Y.0 rise 1.8
} -returnCodes error -match glob -result "*A_Y.0: unparsed point line: 2 3 1.9E-10 2.26E-13 1.8"

test char-log-3 {a log with an Error line fails} -body {
    char::delay_table [edited_log log_error "No. of Data Rows : 252" \
        "No. of Data Rows : 252\nError: measure  d  trig(TARG) : out of interval"] A_Y.0 rise 1.8
} -returnCodes error -match glob -result "*: ngspice: Error: measure  d  trig(TARG) : out of interval"

test char-log-4 {a log with a failed measure line fails} -body {
    char::delay_table [edited_log log_failed "point A_Y.0 5 1 1.1E-10 1.05E-10 2.52E-13 1.8" \
        " meas tran delay trig v(a) val=0.9 td=2.5e-09 rise=1 targ v(y) val=0.9 td=2.5e-09 rise=1 failed!"] \
        A_Y.0 rise 1.8
} -returnCodes error -match glob -result "*: ngspice: meas tran delay * failed!"

test char-log-5 {a log with a grid point missing fails} -body {
    char::delay_table [edited_log log_missing "point A_Y.0 4 1 1E-10 1E-10 2.42E-13 1.8" ""] \
        A_Y.0 rise 1.8
} -returnCodes error -match glob -result "*A_Y.0: 41 grid points in the log, not 42"

test char-log-6 {a log with one point twice and another missing fails} -body {
    char::delay_table [edited_log log_twice "point A_Y.0 4 1 1E-10 1E-10 2.42E-13 1.8" \
        "point A_Y.0 4 0 8E-11 5E-11 2.4E-13 1.8"] A_Y.0 rise 1.8
} -returnCodes error -match glob -result "*A_Y.0: no result for point 4 1"

test char-log-7 {a rising output that ends 0.19 V under its rail fails} -body {
    char::delay_table [edited_log log_off_rail "point A_Y.0 5 5 1.9E-10 3.05E-10 2.6E-13 1.8" \
        "point A_Y.0 5 5 1.9E-10 3.05E-10 2.6E-13 1.61"] A_Y.0 rise 1.8
} -returnCodes error -match glob -result "*A_Y.0: point 5 5: output ends at 1.61 V, not at the rail"

test char-log-8 {a rising output that ends 0.17 V under its rail passes} -body {
    set table [char::delay_table [edited_log log_near_rail \
        "point A_Y.0 5 5 1.9E-10 3.05E-10 2.6E-13 1.8" \
        "point A_Y.0 5 5 1.9E-10 3.05E-10 2.6E-13 1.63"] A_Y.0 rise 1.8]
    format %.6g [lindex [dict get $table delay] 5 5]
} -result 0.19

test char-log-9 {a rising log read as a falling output fails on the rail} -body {
    char::delay_table [log_folder log_sense [read_text tests/cases/char_points.txt]] \
        A_Y.0 fall 1.8
} -returnCodes error -match glob -result "*A_Y.0: point 0 0: output ends at 1.8 V, not at the rail"

test char-log-10 {a zero delay fails} -body {
    char::delay_table [edited_log log_zero "point A_Y.0 4 0 8E-11 5E-11 2.4E-13 1.8" \
        "point A_Y.0 4 0 0 5E-11 2.4E-13 1.8"] A_Y.0 rise 1.8
} -returnCodes error -match glob -result "*A_Y.0: point 4 0: delay 0 or slew 5E-11 is not positive"

test char-log-11 {a folder with no log fails} -body {
    char::log_lines [file normalize [makeDirectory char_no_log]] point A_Y.0
} -returnCodes error -match glob -result "*char_no_log: ngspice wrote no log"

test char-log-12 {a log with no line of the tag fails} -body {
    char::delay_table [log_folder log_other_tag [read_text tests/cases/char_points.txt]] \
        B_Y.0 rise 1.8
} -returnCodes error -match glob -result "*: no 'point B_Y.0' line in the log"

# ---------------------------------------------------------------------------
# Slew range of a table
# ---------------------------------------------------------------------------

test char-range-1 {an output slew of exactly 1.5 ns passes} {
    char::check_slew_range "dp_pair A to Y at tt" [slew_table 6 5 1.5]
} {}

test char-range-2 {an output slew of 1.5001 ns at the last point fails} -body {
    char::check_slew_range "dp_pair A to Y at tt" [slew_table 6 5 1.5001]
} -returnCodes error -result {dp_pair A to Y at tt: output slew 1.5 ns at point 6 5 is past the grid's last slew 1.5 ns}

test char-range-3 {an output slew of 1.5001 ns inside the grid fails} -body {
    char::check_slew_range "dp_pair A to Y at tt" [slew_table 3 2 1.5001]
} -returnCodes error -match glob -result {*at point 3 2 is past the grid's last slew 1.5 ns}

# ---------------------------------------------------------------------------
# Slowest side state
# ---------------------------------------------------------------------------

set state_a [dict create delay {{1.0 5.0} {3.0 2.0}} slew {{0.11 0.15} {0.13 0.12}} \
    energy {{0.021 0.025} {0.023 0.022}}]
set state_b [dict create delay {{2.0 4.0} {1.0 6.0}} slew {{0.21 0.24} {0.21 0.26}} \
    energy {{0.031 0.034} {0.031 0.036}}]
set state_c [dict create delay {{0.5 0.5} {3.5 0.5}} slew {{0.3 0.3} {0.33 0.3}} \
    energy {{0.04 0.04} {0.043 0.04}}]
set slowest_ab {delay {{2.0 5.0} {3.0 6.0}} slew {{0.21 0.15} {0.13 0.26}} energy {{0.031 0.025} {0.023 0.036}}}
set slowest_abc {delay {{2.0 5.0} {3.5 6.0}} slew {{0.21 0.15} {0.33 0.26}} energy {{0.031 0.025} {0.043 0.036}}}

test char-slowest-1 {A then B: each point takes the slower state, with its slew and energy} {
    char::slowest [list $state_a $state_b]
} $slowest_ab

test char-slowest-2 {B then A gives the same points} {
    char::slowest [list $state_b $state_a]
} $slowest_ab

test char-slowest-3 {three states, the slowest last at one point} {
    char::slowest [list $state_a $state_b $state_c]
} $slowest_abc

test char-slowest-4 {three states, the slowest first at one point} {
    char::slowest [list $state_c $state_b $state_a]
} $slowest_abc

test char-slowest-5 {a delay 0.1 ps slower wins in either order} {
    set fast [dict create delay {{0.1}} slew {{0.5}} energy {{1.0}}]
    set slow [dict create delay {{0.1001}} slew {{0.7}} energy {{2.0}}]
    list [char::slowest [list $fast $slow]] [char::slowest [list $slow $fast]]
} [lrepeat 2 {delay 0.1001 slew 0.7 energy 2.0}]

test char-slowest-6 {no side state fails} -body {
    char::slowest {}
} -returnCodes error -result {no side state to choose from}

# ---------------------------------------------------------------------------
# Extracted netlists
# ---------------------------------------------------------------------------

test char-netlist-1 {a good netlist gives the port list} {
    char::read_netlist tests/cases/char_netlist_good.spice dp_pair
} {A B CK Y VPWR VGND VPB VNB}

test char-netlist-2 {a device line cut short fails} -body {
    char::read_netlist tests/cases/char_netlist_garbled.spice dp_pair
} -returnCodes error -result {tests/cases/char_netlist_garbled.spice:5: unparsed device: X2 x B n VNB}

test char-netlist-3 {a line of an unknown kind fails} -body {
    char::read_netlist tests/cases/char_netlist_resistor.spice dp_pair
} -returnCodes error -result {tests/cases/char_netlist_resistor.spice:5: unparsed line: R0 n VGND 12.5}

test char-netlist-4 {a capacitor with no value fails} -body {
    char::read_netlist tests/cases/char_netlist_bad_cap.spice dp_pair
} -returnCodes error -result {tests/cases/char_netlist_bad_cap.spice:4: unparsed capacitor: Cw0 A B}

test char-netlist-5 {a netlist with no .ends fails} -body {
    char::read_netlist tests/cases/char_netlist_no_ends.spice dp_pair
} -returnCodes error -result {tests/cases/char_netlist_no_ends.spice: subcircuit dp_pair is not closed}

test char-netlist-6 {a netlist of another subcircuit fails} -body {
    char::read_netlist tests/cases/char_netlist_good.spice dp_carry
} -returnCodes error -result {tests/cases/char_netlist_good.spice:2: subcircuit dp_pair, not dp_carry}

test char-netlist-7 {a netlist with no device fails} -body {
    char::read_netlist tests/cases/char_netlist_no_device.spice dp_pair
} -returnCodes error -result {tests/cases/char_netlist_no_device.spice: subcircuit dp_pair holds no device}

test char-netlist-8 {a second subcircuit after the cell fails} -body {
    char::read_netlist tests/cases/char_netlist_two.spice dp_pair
} -returnCodes error -result {tests/cases/char_netlist_two.spice:5: a second .subckt}

test char-netlist-9 {a missing netlist fails} -body {
    char::read_netlist tests/cases/char_netlist_absent.spice dp_pair
} -returnCodes error -result {no extracted netlist tests/cases/char_netlist_absent.spice}

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

test char-corners-1 {a good file gives its three corners and reads only the corner tables} {
    lmap corner [char::read_corners tests/cases/char_corners_good.toml] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] \
            [dict get $corner temp] [dict size $corner]
    }
} {{tt tt 1.8 25 4} {ss ss 1.6 100 4} {ff ff 1.95 -40 4}}

test char-corners-2 {a corner with no vdd fails} -body {
    char::read_corners tests/cases/char_corners_no_vdd.toml
} -returnCodes error -result {tests/cases/char_corners_no_vdd.toml:11: corner has no vdd}

test char-corners-3 {an unparsed line in a corner fails} -body {
    char::read_corners tests/cases/char_corners_unparsed.toml
} -returnCodes error -result {tests/cases/char_corners_unparsed.toml:8: unparsed line in a corner: vdd     1.8}

test char-corners-4 {a process that is not a kit corner fails} -body {
    char::read_corners tests/cases/char_corners_nokit.toml
} -returnCodes error -result {tests/cases/char_corners_nokit.toml:5: process 'nokit' is not a kit corner}

test char-corners-5 {a corner at 0 V fails} -body {
    char::read_corners tests/cases/char_corners_zero_vdd.toml
} -returnCodes error -result {tests/cases/char_corners_zero_vdd.toml:5: vdd is not positive}

test char-corners-6 {a missing corner file fails} -body {
    char::read_corners tests/cases/char_corners_absent.toml
} -returnCodes error -result {no corner file tests/cases/char_corners_absent.toml}

# ---------------------------------------------------------------------------
# Pin capacitance and energy
# ---------------------------------------------------------------------------

# Pin lines of dp_pair at 1.8 V, A rising alone with 1.8 fC and falling
# with 1.62 fC, and the lines of SIDE after them
proc pins_folder {name side} {
    log_folder $name [join [list \
        "pin pins A -1.8E-15 1.62E-15 2E-15 -1E-16" \
        "pin pins B -1.44E-15 1.44E-15 1E-15 1E-15" \
        "pin pins CK -9E-15 9E-15 -2E-15 1.8E-14" \
        {*}$side ""] \n]
}

proc pin_figures {folder} {
    set result [char::pin_table $folder pins {A B CK} 1.8]
    lmap key {rise_capacitance fall_capacitance capacitance rise_energy fall_energy} {
        format %.4g [expr {[dict get $result A $key] * 1e3}]
    }
}

test char-pins-1 {pin lines give charge over swing in fF and energy in fJ} -body {
    pin_figures [pins_folder pins_plain {}]
} -result {1 0.9 0.95 2 -0.1}

test char-pins-2 {a larger side charge on the rise wins over the pin line} -body {
    pin_figures [pins_folder pins_side_rise {"side pins A -2.7E-15 1.26E-15"}]
} -result {1.5 0.9 1.2 2 -0.1}

test char-pins-3 {a smaller side charge leaves the pin line's, with the fall side larger} -body {
    pin_figures [pins_folder pins_side_fall {"side pins A -0.9E-15 2.7E-15"}]
} -result {1 1.5 1.25 2 -0.1}

test char-pins-4 {a side line of a pin with no pin line fails} -body {
    pin_figures [pins_folder pins_side_orphan {"side pins Q -1E-15 1E-15"}]
} -returnCodes error -match glob -result "*side line for pin Q, which has no pin line"

test char-pins-5 {a side line with an empty value fails} -body {
    pin_figures [pins_folder pins_side_empty {"side pins A -1E-15 "}]
} -returnCodes error -match glob -result "*unparsed side line: A -1E-15"

test char-pins-6 {a pin whose source gives charge the wrong way fails} -body {
    log_folder pins_sign [join [list "pin pins A 1.8E-15 1.62E-15 0 0" \
        "pin pins B -1E-15 1E-15 0 0" "pin pins CK -1E-15 1E-15 0 0" ""] \n]
    char::pin_table [file join $scratch pins_sign] pins {A B CK} 1.8
} -returnCodes error -match glob -result "*pin A: charge has the wrong sign*"

test char-pins-7 {an input with no pin line fails} -body {
    log_folder pins_short [join [list "pin pins A -1E-15 1E-15 0 0" \
        "pin pins CK -1E-15 1E-15 0 0" ""] \n]
    char::pin_table [file join $scratch pins_short] pins {A B CK} 1.8
} -returnCodes error -match glob -result "*no result for pin B"

test char-pins-8 {greater picks the larger value in either order} -body {
    list [char::greater 1.2 1.3] [char::greater 1.3 1.2] [char::greater -1 -2]
} -result {1.3 1.3 -1}

# ---------------------------------------------------------------------------
# Leakage states
# ---------------------------------------------------------------------------

proc states_folder {name from to} {
    set text [read_text tests/cases/char_states.txt]
    if {$from ne "" && [string first $from $text] < 0} {
        error "no '$from' in the state log"
    }
    log_folder $name [string map [list $from $to] $text]
}

test char-leakage-1 {good state lines give current times VDD in nW} -body {
    lmap value [char::leakage_table [states_folder states_good "" ""] leakage dp_carry 1.8] {
        format %.6g $value
    }
} -result {0.225 0.45 0.72 0.09}

test char-leakage-2 {CO 0.19 V under the rail that its function gives fails} -body {
    char::leakage_table [states_folder states_co_low "state leakage 2 4E-10 1.8 " \
        "state leakage 2 4E-10 1.61 "] leakage dp_carry 1.8
} -returnCodes error -match glob -result "*leakage: state 2 (CK MFZ MFY_N CI_N): CO at 1.61 V, not 1.8 V"

test char-leakage-3 {CO 0.17 V under its rail passes} -body {
    llength [char::leakage_table [states_folder states_co_near "state leakage 2 4E-10 1.8 " \
        "state leakage 2 4E-10 1.63 "] leakage dp_carry 1.8]
} -result 4

test char-leakage-4 {CO_N low where its function gives high fails} -body {
    char::leakage_table [states_folder states_con_low "state leakage 3 5E-11 3.9E-06 1.79999" \
        "state leakage 3 5E-11 3.9E-06 0.02"] leakage dp_carry 1.8
} -returnCodes error -match glob -result "*leakage: state 3 (CK MFZ_N MFY_N CI): CO_N at 0.02 V, not 1.8 V"

test char-leakage-5 {an output high in precharge fails} -body {
    char::leakage_table [states_folder states_precharge "state leakage 0 1.25E-10 1.2E-06 3.4E-07" \
        "state leakage 0 1.25E-10 1.2E-06 1.8"] leakage dp_carry 1.8
} -returnCodes error -match glob -result "*leakage: state 0 (): CO_N at 1.8 V, not 0.0 V"

test char-leakage-6 {a zero supply current fails} -body {
    char::leakage_table [states_folder states_zero "state leakage 1 2.5E-10 " \
        "state leakage 1 0 "] leakage dp_carry 1.8
} -returnCodes error -match glob -result "*leakage: state 1 draws no supply current (0 A)"

test char-leakage-7 {a negative supply current fails} -body {
    char::leakage_table [states_folder states_negative "state leakage 1 2.5E-10 " \
        "state leakage 1 -1E-12 "] leakage dp_carry 1.8
} -returnCodes error -match glob -result "*leakage: state 1 draws no supply current (-1E-12 A)"

test char-leakage-8 {a missing state fails} -body {
    char::leakage_table [states_folder states_missing "state leakage 3 5E-11 3.9E-06 1.79999\n" ""] \
        leakage dp_carry 1.8
} -returnCodes error -match glob -result "*leakage: 3 leakage states in the log, not 4"

# ---------------------------------------------------------------------------
# Functions
# ---------------------------------------------------------------------------

set co   {CK & (MFZ | (CI & MFY))}
set co_n {CK & (MFZ_N & (CI_N | MFY_N))}

test char-function-1 {CO of dp_carry over several states} {
    lmap high {{} {MFZ} {CK} {CK MFZ} {CK CI} {CK MFY} {CK CI MFY} {CI MFY MFZ}} {
        char::function_value $co $high
    }
} {0 0 0 1 0 0 1 0}

test char-function-2 {CO_N of dp_carry over several states} {
    lmap high {{CK} {CK MFZ_N} {CK MFZ_N CI_N} {CK MFZ_N MFY_N} {CK CI_N MFY_N} {MFZ_N CI_N}} {
        char::function_value $co_n $high
    }
} {0 0 1 1 0 0}

test char-function-3 {the leakage states of dp_carry give the outputs that cells.tcl names} {
    lmap high [char::cell_get dp_carry leakage] {
        list [char::function_value $co $high] [char::function_value $co_n $high]
    }
} {{0 0} {0 0} {1 0} {0 1}}

test char-function-4 {inversion and exclusive or} {
    list [char::function_value {~A & B} {B}] [char::function_value {!A & B} {A B}] \
        [char::function_value {A ^ B} {A B}] [char::function_value {A ^ B} {B}]
} {1 0 0 1}

test char-function-5 {an operator outside & | ^ ! ~ is refused} -body {
    char::function_value {A + B} {A}
} -returnCodes error -result {function 'A + B' holds an operator other than & | ^ ! ~}

test char-function-6 {a command substitution is refused, not run} -body {
    char::function_value {A & [exit 3]} {A}
} -returnCodes error -result {function 'A & [exit 3]' holds an operator other than & | ^ ! ~}

# ---------------------------------------------------------------------------
# Liberty round trip
# ---------------------------------------------------------------------------

test char-liberty-1 {clock arc tables read back at corners and inside the grid} {
    lmap point {{0.01 0.0005} {1.5 0.0005} {0.01 0.0600815} {0.122474 0.00884774}} {
        lassign $point slew load
        list [char::table_point $library dp_pair Y CK cell_rise $slew $load] \
            [char::table_point $library dp_pair Y CK cell_fall $slew $load] \
            [char::table_point $library dp_pair Y CK rise_transition $slew $load] \
            [char::table_point $library dp_pair Y CK fall_transition $slew $load]
    }
} {{0.02276 0.01149 0.06 0.07} {0.62276 0.61149 0.66 0.67} {0.07276 0.06149 0.11 0.12} {0.35276 0.34149 0.39 0.4}}

test char-liberty-2 {data arc tables read back, slew across and load down} {
    list [char::table_point $library dp_pair Y A cell_rise 0.282311 0.00130294] \
        [char::table_point $library dp_pair Y B cell_rise 0.0230506 0.0230561] \
        [char::table_point $library dp_pair Y B rise_transition 0.650743 0.0033953]
} {0.44051 0.18 0.57}

test char-liberty-3 {area, function, pin capacitance and leakage read back} {
    set cell [char::find_group $library cell dp_pair]
    set pin_a [char::find_group $cell pin A]
    set pin_y [char::find_group $cell pin Y]
    list [char::attribute $cell area] [char::attribute $pin_y function] \
        [char::attribute $pin_a capacitance] [char::attribute $cell cell_leakage_power] \
        [lmap group [char::children $cell leakage_power] {char::attribute $group when}] \
        [char::attribute [char::find_group $library cell dp_tap] dont_use]
} {7.5072 {CK & (A | B)} 0.0017 0.4725 {{!A & !B & !CK} {A & !B & CK}} true}

test char-liberty-4 {a rise-only data arc has no cell_fall} -body {
    char::table_point $library dp_pair Y A cell_fall 0.0531329 0.0033953
} -returnCodes error -result {Liberty: dp_pair A to Y has no cell_fall}

test char-liberty-5 {a Liberty cut short fails} -body {
    char::parse_liberty [string range $liberty_text 0 [expr {[string length $liberty_text] * 2 / 3}]]
} -returnCodes error -match glob -result {Liberty: *}

test char-liberty-6 {a closing brace too many fails} -body {
    char::parse_liberty "$liberty_text\}\n"
} -returnCodes error -result "Liberty: unbalanced \}"

test char-liberty-7 {two library groups fail} -body {
    char::parse_liberty "$liberty_text$liberty_text"
} -returnCodes error -result {Liberty: not one library group}

test char-liberty-8 {a word with no colon or parenthesis fails} -body {
    char::parse_liberty [edited_liberty "    area : 7.5072;" "    area 7.5072;"]
} -returnCodes error -result {Liberty: unexpected 'area'}

test char-liberty-9 {a semicolon lost before a group fails} -body {
    char::parse_liberty [edited_liberty "    area : 1.38;" "    area : 1.38"]
} -returnCodes error -match glob -result {Liberty: *}

test char-liberty-10 {an attribute that runs into the next one fails} -body {
    char::parse_liberty [edited_liberty "      max_transition : 1.5;\n      related_power_pin" \
        "      max_transition : 1.5\n      related_power_pin"]
} -returnCodes error -match glob -result {Liberty: *}

test char-liberty-11 {a stray character inside a value fails} -body {
    char::parse_liberty [edited_liberty "    cell_leakage_power : 0.4725;" \
        "    cell_leakage_power : 0.47@25;"]
} -returnCodes error -match glob -result {Liberty: *}

test char-liberty-12 {a table row one value short fails} -body {
    set text [edited_liberty "values (\"0.02276, 0.03276, " "values (\"0.02276, "]
    char::table_point [char::parse_liberty $text] dp_pair Y CK cell_rise 0.01 0.0005
} -returnCodes error -result {Liberty: table row has 5 values for 6 loads}

test char-liberty-13 {a table value that is not a number fails} -body {
    set text [edited_liberty "values (\"0.02276, " "values (\"0.02.276, "]
    char::table_point [char::parse_liberty $text] dp_pair Y CK cell_rise 0.01 0.0005
} -returnCodes error -result {Liberty: cell_rise value '0.02.276' is not a number}

# ---------------------------------------------------------------------------
# Grid points of a table
# ---------------------------------------------------------------------------

test char-point-1 {the model point is on the grid} {
    char::table_point $library dp_pair Y CK cell_rise 0.0531329 0.0033953
} 0.24276

test char-point-2 {a slew just off the grid fails} -body {
    char::table_point $library dp_pair Y CK cell_rise 0.053133 0.0033953
} -returnCodes error -result {Liberty: slew 0.053133 or load 0.0033953 is not on the grid of dp_pair CK to Y}

test char-point-3 {a load just off the grid fails} -body {
    char::table_point $library dp_pair Y CK cell_rise 0.0531329 0.0033954
} -returnCodes error -result {Liberty: slew 0.0531329 or load 0.0033954 is not on the grid of dp_pair CK to Y}

test char-point-4 {a slew just past the last grid slew fails} -body {
    char::table_point $library dp_pair Y CK cell_rise 1.5001 0.0005
} -returnCodes error -result {Liberty: slew 1.5001 or load 0.0005 is not on the grid of dp_pair CK to Y}

test char-point-5 {a load just past the last grid load fails} -body {
    char::table_point $library dp_pair Y CK cell_rise 0.01 0.0600816
} -returnCodes error -result {Liberty: slew 0.01 or load 0.0600816 is not on the grid of dp_pair CK to Y}

test char-point-6 {an arc that the cell does not have fails} -body {
    char::table_point $library dp_pair Y CI cell_rise 0.01 0.0005
} -returnCodes error -result {Liberty: dp_pair has no arc from CI to Y}

# the first internal_power group of input A of dp_pair
proc pin_power {library} {
    lindex [char::children [char::find_group [char::find_group $library cell dp_pair] pin A] \
        internal_power] 0
}

test char-point-7 {a scalar pin energy reads back at any point} -body {
    set group [lindex [char::children [pin_power $library] fall_power] 0]
    char::table_lookup $library $group 0.0531329 0.0033953
} -result 0.0011

test char-point-8 {a scalar table with two values fails} -body {
    set text [string map {"fall_power (scalar) \{ values (\"" "fall_power (scalar) \{ values (\"1, "} \
        $liberty_text]
    set broken [char::parse_liberty $text]
    char::table_lookup $broken [lindex [char::children [pin_power $broken] fall_power] 0] 0.01 0.0005
} -returnCodes error -result {Liberty: scalar fall_power is not one number}

test char-point-9 {an energy table off its grid names its template} -body {
    set pin [char::find_group [char::find_group $library cell dp_pair] pin Y]
    set group [lindex [char::children [lindex [char::children $pin internal_power] 0] rise_power] 0]
    char::table_lookup $library $group 0.05 0.0005
} -returnCodes error -result {Liberty: slew 0.05 or load 0.0005 is not on the grid of energy_grid}

# ---------------------------------------------------------------------------
# Verilog model
# ---------------------------------------------------------------------------

set pair_model [write_case dp_pair.model [list cellname dp_pair \
    portlist {A B CK Y VPWR VGND VPB VNB} \
    portinfo {A {direction input use signal} B {direction input use signal}
        CK {direction input use clock} Y {direction output use signal}
        VPWR {direction inout use power} VGND {direction inout use ground}
        VPB {direction inout use power} VNB {direction inout use ground}} \
    functions {Y {CK & (A | B)}}]]
set pair_liberty [write_case datapath_tt.lib $liberty_text]

test char-model-1 {delays at 53 ps and 3.4 fF in ns with three decimals, rise-only arcs with no fall} {
    char::model_delays $liberty_text dp_pair
} {{A Y 0.251 {}} {B Y 0.260 {}} {CK Y 0.243 0.231}}

test char-model-2 {a Liberty whose grid lacks the model slew fails} -body {
    char::model_delays [string map {0.0531329 0.0531} $liberty_text] dp_pair
} -returnCodes error -match glob -result {Liberty: slew 0.0531329 or load 0.0033953 is not on the grid of *}

test char-model-3 {the written model holds the specify lines} -body {
    set out [file join $scratch dp_pair.v]
    char::write_model dp_pair $pair_model $pair_liberty $out
    set text [read_text $out]
    list [regexp -line {^\s+specify$} $text] \
        [regexp -line {^\s+\(A => Y\) = 0\.251;$} $text] \
        [regexp -line {^\s+\(B => Y\) = 0\.260;$} $text] \
        [regexp -line {^\s+\(CK => Y\) = \(0\.243, 0\.231\);$} $text] \
        [regexp -line {^\s+assign Y = CK & \(A \| B\);$} $text]
} -result {1 1 1 1 1}

test char-model-4 {the written model compiles with iverilog -g2012} -body {
    set out [file join $scratch dp_pair_compile.v]
    char::write_model dp_pair $pair_model $pair_liberty $out
    exec iverilog -g2012 -o [file join $scratch dp_pair.vvp] $out 2>@1
} -result {}

test char-model-5 {a model of another cell fails} -body {
    char::write_model dp_carry $pair_model $pair_liberty [file join $scratch wrong.v]
} -returnCodes error -match glob -result {*dp_pair.model describes dp_pair, not dp_carry}

test char-model-6 {a missing Liberty fails} -body {
    char::write_model dp_pair $pair_model [file join $scratch absent.lib] [file join $scratch absent.v]
} -returnCodes error -match glob -result {no Liberty *absent.lib}

test char-model-7 {a Liberty without the cell fails} -body {
    set lib [write_case tap_only.lib [char::liberty_text datapath_tt $tt {dp_tap} [pair_results]]]
    char::write_model dp_pair $pair_model $lib [file join $scratch tap_only.v]
} -returnCodes error -match glob -result {*tap_only.lib has no cell dp_pair}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

test char-deck-1 {a rising edge as PWL points in seconds and volts} {
    char::pwl {{1.0 1 0.1}} 1.8
} {0 0 1e-09 0.0 1.1e-09 1.8 1 1.8}

test char-deck-2 {edges are taken in time order} {
    char::pwl {{3.0 0 0.1} {1.0 1 0.1}} 1.8
} {0 0 1e-09 0.0 1.1e-09 1.8 3e-09 1.8 3.1e-09 0.0 1 0.0}

test char-deck-3 {an edge that does not change the level fails} -body {
    char::pwl {{1.0 1 0.1} {2.0 1 0.1}} 1.8
} -returnCodes error -result {edge at 2.0 ns does not change the level}

test char-deck-4 {a delay task echoes each grid point once} {
    set lines [char::delay_lines A_Y.0 data dp_pair $tt Y A {}]
    set points [lmap line [lsearch -all -inline -glob $lines {echo "point A_Y.0 *}] {
        lrange [lindex $line 1] 2 3
    }]
    list [llength $points] [llength [lsort -unique $points]] [lindex $points 0] [lindex $points end]
} {42 42 {0 0} {6 5}}

test char-deck-5 {a clock fall task measures the falling output} {
    set lines [char::delay_lines clock_fall_Y.0 clock_fall dp_pair $tt Y CK {A}]
    list [llength [lsearch -all -regexp $lines {^meas tran delay trig v\(ck\) .* fall=1 targ v\(y\) .* fall=1$}]] \
        [llength [lsearch -all -regexp $lines {^meas tran slew trig v\(y\) val=1\.44\d* .* fall=1 targ v\(y\) val=0\.36\d* .* fall=1$}]]
} {42 42}

test char-deck-6 {an unknown task kind fails} -body {
    char::delay_lines A_Y.0 hold dp_pair $tt Y A {}
} -returnCodes error -result {unknown delay task kind 'hold'}

test char-deck-7 {a deck loads the corner's process and the netlist} {
    set deck [split [char::deck "* dp_pair at tt" dp_pair $tt tests/cases/char_netlist_good.spice \
        {A B CK Y VPWR VGND VPB VNB} {}] \n]
    list [lindex $deck 0] [string equal [lindex $deck 1] \
        ".lib \"kit_root/sky130A/libs.tech/combined/sky130.lib.spice\" tt"] \
        [lsearch -inline -glob $deck xdut*] [lindex $deck end]
} {{* dp_pair at tt} 1 {xdut a b ck y vpwr vgnd vpb vnb dp_pair} .end}

# ---------------------------------------------------------------------------
# Vector names of a deck
# ---------------------------------------------------------------------------

test char-names-1 {the slew measure of an output named S leaves the node S alone} -body {
    set lines [char::delay_lines MFY_S.0 data dp_sum $tt S MFY {CI_N}]
    set deck [char::deck "* dp_sum arcs to S" dp_sum $tt tests/cases/char_netlist_good.spice \
        {MFY MFY_N CI CI_N CK S S_N VPWR VGND VPB VNB} [list $lines]]
    regexp -all -line {^meas tran slew trig v\(s\) .* targ v\(s\) } $deck
} -result 42

test char-names-2 {a measure named as a port fails, whatever its case} -body {
    char::check_vector_names {"meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1"} \
        {A DELAY Y}
} -returnCodes error -result {deck vector 'delay' has the name of port DELAY}

test char-names-3 {a port one letter longer than a measure passes} -body {
    char::check_vector_names {"meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1"} \
        {A DELAYS Y}
} -result {}

test char-names-4 {a let vector named as a port fails} -body {
    char::check_vector_names {"let isupply = -i(vvpwr) - i(vvpb)"} {A ISUPPLY Y}
} -returnCodes error -result {deck vector 'isupply' has the name of port ISUPPLY}

test char-names-5 {a slew measure named s beside a port S fails} -body {
    char::check_vector_names {"meas tran s trig v(s) val=0.36 rise=1 targ v(s) val=1.44 rise=1"} \
        {MFY CK S S_N}
} -returnCodes error -result {deck vector 's' has the name of port S}

# ---------------------------------------------------------------------------
# Static inputs
# ---------------------------------------------------------------------------

# Footed OR and NOR on static A and B
char::describe dp_foot {
    char::inputs A B CK
    char::clock_input CK
    char::static_inputs A B
    char::output Y   {CK & (A | B)}
    char::output Y_N {CK & !(A | B)}
    char::clock_arc Y   {{A} {B}}
    char::clock_arc Y_N {{}}
    char::leakage {}
    char::leakage {CK A}
}

# PWL points of input PIN in the first grid point of deck LINES
proc first_pwl {lines pin} {
    set line [lsearch -inline -glob $lines "alter @v[string tolower $pin]\\\[pwl\\\] = *"]
    regexp {\[ (.*) \]} $line -> points
    return $points
}

test char-static-1 {a cell with static inputs takes the static task kinds} {
    list [char::clock_kinds dp_foot] [char::clock_kinds dp_pair] [char::clock_kinds dp_carry]
} {{static_rise static_fall} {clock_rise clock_fall} {clock_rise clock_fall}}

test char-static-2 {a static cell may evaluate with every input low} {
    char::cell_get dp_foot clock_arcs
} {{Y {{A} {B}}} {Y_N {{}}}}

test char-static-3 {an arc from a static input is refused} -body {
    char::describe dp_wrong_static_arc {
        char::inputs A CK
        char::clock_input CK
        char::static_inputs A
        char::output Y {CK & A}
        char::arc Y A {{}}
    }
} -returnCodes error -result {dp_wrong_static_arc: arc from static input 'A', which never moves in evaluation}

test char-static-4 {the clock as a static input is refused} -body {
    char::describe dp_wrong_static_clock {
        char::inputs A CK
        char::clock_input CK
        char::static_inputs CK
        char::output Y {CK & A}
    }
} -returnCodes error -result {dp_wrong_static_clock: static input 'CK' is not a data input}

test char-static-5 {a static input that is no input is refused} -body {
    char::describe dp_wrong_static_pin {
        char::inputs A CK
        char::clock_input CK
        char::static_inputs A D
        char::output Y {CK & A}
    }
} -returnCodes error -result {dp_wrong_static_pin: static input 'D' is not a data input}

test char-static-6 {a dynamic side input of a static cell's clock arc is refused} -body {
    char::describe dp_wrong_static_side {
        char::inputs A C CK
        char::clock_input CK
        char::static_inputs A
        char::output Y {CK & (A | C)}
        char::clock_arc Y {{C}}
    }
} -returnCodes error -result {dp_wrong_static_side: side input 'C' of the clock arc to Y}

test char-static-7 {static rise: the side input settles before CK rises, and stays} {
    set lines [char::delay_lines static_rise_Y.0 static_rise dp_foot $tt Y CK {A}]
    list [first_pwl $lines A] [first_pwl $lines B] [first_pwl $lines CK] \
        [llength [lsearch -all -regexp $lines {^meas tran delay trig v\(ck\) val=0\.9 td=1\.5e-09 rise=1 targ v\(y\) .* rise=1$}]]
} {{0 0 1e-09 0.0 1.08333e-09 1.8 1 1.8} {0 0 1 0.0} {0 0 2e-09 0.0 2.01667e-09 1.8 1 1.8} 42}

test char-static-8 {static fall: CK falls with the side input held, after the output settled} {
    set lines [char::delay_lines static_fall_Y.0 static_fall dp_foot $tt Y CK {A}]
    set last [lsearch -all -inline -glob $lines {alter @vck\[pwl\] = *}]
    list [first_pwl $lines A] [first_pwl $lines CK] [lindex $last end] \
        [llength [lsearch -all -regexp $lines {^meas tran delay trig v\(ck\) .* fall=1 targ v\(y\) .* fall=1$}]]
} [list {0 0 1e-09 0.0 1.08333e-09 1.8 1 1.8} \
    {0 0 2e-09 0.0 2.08333e-09 1.8 4.03e-09 1.8 4.04667e-09 0.0 1 0.0} \
    {alter @vck[pwl] = [ 0 0 2e-09 0.0 2.08333e-09 1.8 7.60489e-09 1.8 1.01049e-08 0.0 1 0.0 ]} 42]

test char-static-9 {static rise with an empty side state moves only CK} {
    set lines [char::delay_lines static_rise_Y_N.0 static_rise dp_foot $tt Y_N CK {}]
    list [first_pwl $lines A] [first_pwl $lines B] [first_pwl $lines CK]
} {{0 0 1 0.0} {0 0 1 0.0} {0 0 2e-09 0.0 2.01667e-09 1.8 1 1.8}}

test char-static-10 {a static input's pin run keeps CK low and has no side run} {
    set lines [char::pin_lines pins dp_foot $tt]
    set at [lsearch -glob $lines {\* pin A:*}]
    list [lindex $lines $at] [lindex $lines [expr {$at + 3}]] \
        [llength [lsearch -all -glob $lines {\* side *}]]
} {{* pin A: rises at 2.0 ns, falls at 4.0 ns, high: } {alter @vck[pwl] = [ 0 0 1 0.0 ]} 0}

test char-static-11 {a static input keeps its rise energy, a dynamic one and a static cell's clock leave theirs to the arcs} {
    list [char::energy_to_arcs dp_foot] [char::energy_to_arcs dp_pair] \
        [char::energy_to_arcs dp_carry] [char::energy_to_arcs dp_sum]
} {CK {A B} MFZ {}}

test char-static-12 {the tasks of dp_mf on the stand-in, which has no VPB or VNB} -body {
    set tasks [char::cell_tasks dp_mf $tt tests/cases/char_mf_standin.spice [file join $scratch mf_tasks]]
    set deck [lindex [dict get $tasks dp_mf/tt/MFZ_N] 1]
    list [lsort [dict keys $tasks]] [lsearch -inline -glob [split $deck \n] xdut*] \
        [lsort -unique [regexp -all -inline {point static_(?:rise|fall)_MFZ_N\.\d} $deck]]
} -result {{dp_mf/tt/MFY dp_mf/tt/MFY_N dp_mf/tt/MFZ dp_mf/tt/MFZ_N dp_mf/tt/static} {xdut a b ck mfz mfz_n mfy mfy_n vpwr vgnd dp_mf} {{point static_fall_MFZ_N.0} {point static_fall_MFZ_N.1} {point static_fall_MFZ_N.2} {point static_rise_MFZ_N.0} {point static_rise_MFZ_N.1} {point static_rise_MFZ_N.2}}}

test char-static-13 {a netlist with no VGND port fails} -body {
    set text [string map {"MFY_N VPWR VGND\n" "MFY_N VPWR\n"} [read_text tests/cases/char_mf_standin.spice]]
    char::cell_tasks dp_mf $tt [write_case mf_no_vgnd.spice $text] [file join $scratch mf_tasks]
} -returnCodes error -match glob -result {*mf_no_vgnd.spice: dp_mf has no port VGND}

# ---------------------------------------------------------------------------
# Supply ports
# ---------------------------------------------------------------------------

test char-supply-1 {every supply port of a slice, in the fixed order} {
    char::supply_ports {VNB A B CK Y VGND VPB VPWR}
} {VPWR VGND VPB VNB}

test char-supply-2 {a slice that ties its wells inside has VPWR and VGND only} {
    char::supply_ports {A B CK MFZ MFZ_N MFY MFY_N VPWR VGND}
} {VPWR VGND}

test char-supply-3 {pg_pin groups of the given supplies, all four by default} {
    list [llength [split [char::pg_pins 4 {VPWR VGND}] \n]] [llength [split [char::pg_pins 4] \n]] \
        [string match "*pg_pin (VPB)*" [char::pg_pins 4 {VPWR VGND}]]
} {2 4 0}

# ---------------------------------------------------------------------------
# Results of a static cell
# ---------------------------------------------------------------------------

# Point lines of TAG over the whole grid: delay BASE ps plus 1 ps a slew
# step and 0.1 ps a load step, or SWAP ps more at odd slew steps; output
# level LEVEL
proc point_lines {tag base swap level} {
    set lines {}
    for {set i 0} {$i < [llength $char::slews]} {incr i} {
        for {set j 0} {$j < [llength $char::loads]} {incr j} {
            set delay [expr {$base + $i + 0.1 * $j + ($i % 2 ? $swap : 0)}]
            lappend lines [format "point %s %d %d %.6gE-12 5E-11 1E-14 %s" $tag $i $j $delay $level]
        }
    }
    return $lines
}

# Folder of finished dp_foot logs at tt. Side state 0 of Y is slower by
# 10 ps at even slew steps, side state 1 by 20 ps at odd ones. EDIT maps
# each log to a {from to} of one line.
proc foot_work {name {edits {}}} {
    set work [file join $::scratch $name]
    set logs [dict create]
    dict set logs Y [concat [point_lines static_rise_Y.0 110 -10 1.8] \
        [point_lines static_rise_Y.1 100 20 1.8] \
        [point_lines static_fall_Y.0 90 0 0] [point_lines static_fall_Y.1 95 0 0]]
    dict set logs Y_N [concat [point_lines static_rise_Y_N.0 120 0 1.8] \
        [point_lines static_fall_Y_N.0 80 0 0]]
    dict set logs static [list \
        "pin pins A -1.8E-15 1.8E-15 2E-15 1E-15" "pin pins B -1.8E-15 1.8E-15 2E-15 1E-15" \
        "pin pins CK -9E-15 9E-15 1E-15 5E-15" \
        "state leakage 0 1E-10 1E-6 2E-6" "state leakage 1 2E-10 1.8 1E-6"]
    dict for {log lines} $logs {
        set text "[join $lines \n]\n"
        if {[dict exists $edits $log]} {
            lassign [dict get $edits $log] from to
            if {[string first "$from\n" $text] < 0} {
                error "no line '$from' in the $log log"
            }
            set text [string map [list "$from\n" [expr {$to eq "" ? "" : "$to\n"}]] $text]
        }
        log_folder [file join $name dp_foot tt $log] $text
    }
    return $work
}

test char-result-1 {each point of a static rise takes the slower side state} -body {
    set result [char::cell_result dp_foot $tt [foot_work foot_good]]
    set rows [dict get $result clock_arcs Y rise delay]
    lmap row [lrange $rows 0 1] {lmap value [lrange $row 0 1] {format %.4g [expr {$value * 1e3}]}}
} -result {{110 110.1} {121 121.1}}

test char-result-2 {a static cell has no data arcs, and its static input keeps its energy} -body {
    set result [char::cell_result dp_foot $tt [foot_work foot_energy]]
    list [dict get $result arcs] [format %.4g [dict get $result pins A rise_energy]] \
        [format %.4g [expr {1e3 * [lindex [dict get $result clock_arcs Y_N fall delay] 0 0]}]]
} -result {{} 0.002 80}

test char-result-3 {a static fall with a grid point missing fails} -body {
    char::cell_result dp_foot $tt [foot_work foot_missing \
        [dict create Y_N [list "point static_fall_Y_N.0 3 2 83.2E-12 5E-11 1E-14 0" ""]]]
} -returnCodes error -match glob -result {*static_fall_Y_N.0: 41 grid points in the log, not 42}

test char-result-4 {a static rise point with a garbled delay fails} -body {
    char::cell_result dp_foot $tt [foot_work foot_garbled \
        [dict create Y [list "point static_rise_Y.1 2 0 102E-12 5E-11 1E-14 1.8" \
            "point static_rise_Y.1 2 0 1O2E-12 5E-11 1E-14 1.8"]]]
} -returnCodes error -match glob -result {*static_rise_Y.1: point 2 0: measure failed: *}

test char-result-5 {a log with no static fall of one output fails} -body {
    set work [foot_work foot_no_fall]
    set path [file join $work dp_foot tt Y_N deck.log]
    set lines [lsearch -all -inline -not -glob [split [read_text $path] \n] "point static_fall_*"]
    log_folder [file join foot_no_fall dp_foot tt Y_N] [join $lines \n]
    char::cell_result dp_foot $tt $work
} -returnCodes error -match glob -result "*: no 'point static_fall_Y_N.0' line in the log"

test char-result-6 {the Liberty of a static cell times its outputs from CK only, with its own supplies} -body {
    set result [char::cell_result dp_foot $tt [foot_work foot_liberty]]
    dict set result area 7.5
    dict set result supplies {VPWR VGND}
    set library [char::parse_liberty [char::liberty_text datapath_tt $tt {dp_foot} \
        [dict create dp_foot $result]]]
    set cell [char::find_group $library cell dp_foot]
    list [lmap pin {A Y Y_N} {
        lmap timing [char::children [char::find_group $cell pin $pin] timing] {
            char::attribute $timing related_pin
        }
    }] [lmap group [char::children $cell pg_pin] {lindex $group 1 0}]
} -result {{{} CK CK} {VPWR VGND}}

# ---------------------------------------------------------------------------
# Cell descriptions and area
# ---------------------------------------------------------------------------

test char-describe-1 {an arc from the clock is refused} -body {
    char::describe dp_wrong_arc {
        char::inputs A CK
        char::clock_input CK
        char::output Y {CK & A}
        char::arc Y CK {{}}
    }
} -returnCodes error -result {dp_wrong_arc: arc from 'CK', which is not a data input}

test char-describe-2 {a side input that is not an input is refused} -body {
    char::describe dp_wrong_side {
        char::inputs A B CK
        char::clock_input CK
        char::output Y {CK & (A | B)}
        char::arc Y A {{C}}
    }
} -returnCodes error -result {dp_wrong_side: side input 'C' of arc A to Y}

test char-describe-3 {a clock arc with no evaluating input is refused} -body {
    char::describe dp_wrong_clock {
        char::inputs A CK
        char::clock_input CK
        char::output Y {CK & A}
        char::clock_arc Y {{}}
    }
} -returnCodes error -result {dp_wrong_clock: clock arc to Y with no input to evaluate}

test char-lef-1 {the area of a slice is its SIZE} {
    char::lef_area tests/cases/char_cell.lef dp_pair
} 7.5072

test char-lef-2 {a LEF with no SIZE fails} -body {
    char::lef_area tests/cases/char_cell_no_size.lef dp_pair
} -returnCodes error -result {tests/cases/char_cell_no_size.lef: macro dp_pair has 0 SIZE statements}

test char-lef-3 {a missing LEF fails} -body {
    char::lef_area tests/cases/char_cell_absent.lef dp_pair
} -returnCodes error -result {no LEF tests/cases/char_cell_absent.lef}

test char-lef-4 {a LEF that holds another macro than the cell fails} -body {
    char::lef_area tests/cases/char_cell.lef dp_other
} -returnCodes error -result {tests/cases/char_cell.lef holds 0 macros dp_other}

# ---------------------------------------------------------------------------
# Inverting clock drivers
# ---------------------------------------------------------------------------

# Two inverted copies of a clock, the second one slower to fall
char::describe dp_invert {
    char::inputs C
    char::clock_input C
    char::inverting
    char::output Y  {!C}
    char::output YD {!C}
    char::clock_arc Y  {{}}
    char::clock_arc YD {{}}
    char::leakage {}
    char::leakage {C}
}

# PWL points of input PIN in the first grid point of deck LINES
proc invert_pwl {lines pin} {
    set line [lsearch -inline -glob $lines "alter @v[string tolower $pin]\\\[pwl\\\] = *"]
    regexp {\[ (.*) \]} $line -> points
    return $points
}

test char-invert-1 {an inverting cell takes the inverting task kinds and the clock load grid} {
    list [char::clock_kinds dp_invert] [char::cell_loads dp_invert] [char::cell_templates dp_invert] \
        [char::cell_loads dp_pair] [char::cell_templates dp_pair]
} [list {invert_rise invert_fall} $char::clock_loads {clock_delay_grid clock_energy_grid} \
    $char::loads {delay_grid energy_grid}]

test char-invert-2 {the clock of an inverting cell leaves both edges' energy to the arcs} {
    char::energy_to_arcs dp_invert
} C

test char-invert-3 {an inverting cell with a data input is refused} -body {
    char::describe dp_wrong_invert {
        char::inputs A C
        char::clock_input C
        char::inverting
        char::output Y {!C}
        char::clock_arc Y {{}}
    }
} -returnCodes error -result {dp_wrong_invert: an inverting cell has its clock as the only input and no data arc}

test char-invert-4 {a clock arc of an inverting cell with a side state is refused} -body {
    char::describe dp_wrong_side_invert {
        char::inputs C
        char::clock_input C
        char::inverting
        char::output Y {!C}
        char::clock_arc Y {{C}}
    }
} -returnCodes error -result {dp_wrong_side_invert: clock arc to Y of an inverting cell has a side state}

# The clock rises at 1 ns and falls at 1 ns + 2 settles + the first load's
# tail of 1.2037 ns; the measures start half a settle before the fall
test char-invert-5 {the output rises as the clock falls: trigger on the fall, target on the rise} {
    set lines [char::delay_lines t invert_rise dp_invert $tt Y C {}]
    list [invert_pwl $lines C] [lsearch -inline -glob $lines "meas tran delay *"]
} {{0 0 1e-09 0.0 1.08333e-09 1.8 4.20372e-09 1.8 4.22038e-09 0.0 1 0.0} {meas tran delay trig v(c) val=0.9 td=3.70372e-09 fall=1 targ v(y) val=0.9 td=3.70372e-09 rise=1}}

test char-invert-6 {the output falls as the clock rises, and the transient runs a settle past the load's tail} {
    set lines [char::delay_lines t invert_fall dp_invert $tt YD C {}]
    list [invert_pwl $lines C] [lsearch -inline -glob $lines "meas tran delay *"] \
        [lsearch -inline -glob $lines "tran *"]
} {{0 0 1e-09 0.0 1.01667e-09 1.8 1 1.8} {meas tran delay trig v(c) val=0.9 td=5e-10 rise=1 targ v(yd) val=0.9 td=5e-10 fall=1} {tran 1p 3.22038e-09 0 5p}}

test char-invert-7 {only the measured output takes the grid load} {
    set lines [char::delay_lines t invert_fall dp_invert $tt YD C {}]
    lsort -unique [lmap line [lsearch -all -inline -glob $lines "alter cload_*"] {lindex $line 1}]
} cload_yd

test char-load-1 {a cell with two outputs rising together loads only the measured one} {
    set lines [char::delay_lines t static_rise dp_foot $tt Y_N CK {}]
    lsort -unique [lmap line [lsearch -all -inline -glob $lines "alter cload_*"] {lindex $line 1}]
} cload_y_n

test char-invert-8 {the clock driver's delay tables span the clock load grid} {
    set lines [char::delay_lines t invert_fall dp_invert $tt YD C {}]
    list [llength [lsearch -all -glob $lines "echo *"]] \
        [expr {[llength $char::slews] * [llength $char::clock_loads]}]
} {42 42}

test char-invert-9 {the Liberty of an inverting cell is negative unate on the clock load template} {
    set results [pair_results]
    set table [dict create]
    foreach key {delay slew energy} {
        dict set table $key [lrepeat [llength $char::slews] [lrepeat [llength $char::clock_loads] 0.1]]
    }
    set pins [dict create C [dict create capacitance 0.01 rise_capacitance 0.01 \
        fall_capacitance 0.01 rise_energy 0.0 fall_energy 0.0]]
    dict set results dp_invert [dict create area 20.0 pins $pins leakage {0.5 0.6} \
        clock_arcs [dict create Y [dict create rise $table fall $table] YD [dict create rise $table fall $table]]]
    set library [char::parse_liberty [char::liberty_text datapath_tt $tt {dp_pair dp_invert dp_tap} $results]]
    set cell [char::find_group $library cell dp_invert]
    set timing [lindex [char::children [char::find_group $cell pin YD] timing] 0]
    list [char::attribute $timing timing_sense] [lindex [char::find_group $timing cell_fall clock_delay_grid] 1] \
        [llength [lindex [char::table_values $library [char::find_group $timing cell_fall clock_delay_grid]] 1]] \
        [char::attribute [char::find_group $cell pin YD] max_capacitance] \
        [llength [char::children $library lu_table_template]]
} {negative_unate clock_delay_grid 6 0.406 2}

test char-invert-10 {a library of data-grid cells alone writes one pair of templates} {
    set library [char::parse_liberty [char::liberty_text datapath_tt $tt {dp_pair dp_tap} [pair_results]]]
    list [llength [char::children $library lu_table_template]] [llength [char::children $library power_lut_template]]
} {1 1}

test char-invert-11 {a clock driver's delay table must hold the clock grid's point count} -body {
    char::delay_table [edited_log invert_short "point A_Y.0 4 1 1E-10 1E-10 2.42E-13 1.8" ""] \
        A_Y.0 rise 1.8 $char::clock_loads
} -returnCodes error -match glob -result {*: 41 grid points in the log, not 42}

cleanupTests
