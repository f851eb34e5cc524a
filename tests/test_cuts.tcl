# ---------------------------------------------------------------------------
# test_cuts.tcl: tests of the single-cut counter
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set scratch [file normalize [makeDirectory cuts_scratch]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
if {![info exists ::env(PDK)]} {set ::env(PDK) sky130A}

exec $python tests/cases/cuts_layouts.py $scratch 2>@1

# Poly licon cases are drawn by Magic, so that psdm and nsdm are its own.
# Returns the names of the cases written.
proc draw_implant_cases {} {
    global scratch
    set magicrc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
    set script [file normalize tests/cases/cuts_implant.tcl]
    set here [pwd]
    cd $scratch
    catch {exec magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1} log
    cd $here
    lmap {line name} [regexp -all -inline -line {^wrote (\S+)$} $log] { set name }
}
set implant_cases [draw_implant_cases]

proc gds {name} {
    global scratch
    return [file join $scratch $name.gds]
}

# run tech/cuts.py (or another copy); returns the exit status and the output
proc run_cuts {args} {
    global python scratch
    set script tech/cuts.py
    if {[lindex $args 0] eq "-script"} {
        set args [lassign $args -> script]
    }
    set status [catch {exec $python $script --out [file join $scratch cuts.csv] \
        {*}$args 2>@1} output options]
    if {$status} {
        set error [dict get $options -errorcode]
        set status [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : $error}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trim $output]]
}

# connections, single and could_hold_two of one design and layer
proc counts {design layer} {
    global scratch
    set channel [open [file join $scratch cuts.csv]]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set fields [split $line ,]
        if {[lrange $fields 0 1] eq [list $design $layer]} {
            return [lrange $fields 2 end]
        }
    }
    return "no row"
}

# one design: status, counts of LAYER, printed lines
proc count_case {name layer {options {}}} {
    lassign [run_cuts {*}$options $name=[gds $name]] status output
    list $status [counts $name $layer] $output
}

# ---------------------------------------------------------------------------
# Room for a second cut
# ---------------------------------------------------------------------------

test cuts-room-1 {a met1/met2 overlap 0.005 um short of two vias holds one} {
    count_case via_short via
} {0 {1 1 0} {}}

test cuts-room-2 {a met1/met2 overlap just long enough for two vias is counted} {
    count_case via_long via
} {0 {1 1 1} {via_long: via at 0.1600 0.1300 has one cut and room for two}}

test cuts-room-3 {diffusion 0.005 um short of two licon holds one} {
    count_case licon_short licon
} {0 {1 1 0} {}}

test cuts-room-4 {diffusion just wide enough for two licon is counted} {
    count_case licon_long licon
} {0 {1 1 1} {licon_long: licon at 0.1450 0.1250 has one cut and room for two}}

test cuts-room-5 {a neighbour via at the table's via.2 leaves room} {
    lrange [count_case via_spaced via] 0 1
} {0 {2 2 1}}

test cuts-room-6 {a neighbour via 0.005 um nearer takes the room} {
    count_case via_crowded via
} {0 {2 2 0} {}}

test cuts-room-7 {a gate at the table's licon.11 from the array leaves room} {
    lrange [count_case licon_clear licon] 0 1
} {0 {1 1 1}}

test cuts-room-8 {a gate 0.005 um nearer takes the room} {
    count_case licon_near_gate licon
} {0 {1 1 0} {}}

test cuts-double-1 {a two-cut contact is one connection and not single} {
    count_case via_double via
} {0 {1 0 0} {}}

# ---------------------------------------------------------------------------
# Poly licon beside p+ and n+
# ---------------------------------------------------------------------------

# Distances are from the pair that the poly and li1 pads can hold to the
# diffusion or tap below or above it.

test cuts-implant-1 {Magic writes every poly licon case} {
    set implant_cases
} {pdiff_inside pdiff_outside ndiff_same ndiff_inside ndiff_outside ptap_inside ntap_same p_in_below p_in_above n_in_above n_in_below both_out_below both_out_above}

test cuts-implant-2 {p+ diffusion 0.005 um inside licon.9 holds one} {
    count_case pdiff_inside licon --check
} {0 {1 1 0} {}}

test cuts-implant-3 {p+ diffusion at the table's licon.9 leaves room} {
    count_case pdiff_outside licon --check
} {1 {1 1 1} {pdiff_outside: licon at 0.0850 0.0850 has one cut and room for two}}

test cuts-implant-4 {n+ diffusion as near as in cuts-implant-2 leaves room by licon.14} {
    count_case ndiff_same licon --check
} {1 {1 1 1} {ndiff_same: licon at 0.0850 0.0850 has one cut and room for two}}

test cuts-implant-5 {n+ diffusion 0.005 um inside licon.14 holds one} {
    count_case ndiff_inside licon --check
} {0 {1 1 0} {}}

test cuts-implant-6 {n+ diffusion at the table's licon.14 leaves room} {
    count_case ndiff_outside licon --check
} {1 {1 1 1} {ndiff_outside: licon at 0.0850 0.0850 has one cut and room for two}}

test cuts-implant-7 {p+ tap 0.005 um inside licon.9 holds one} {
    count_case ptap_inside licon --check
} {0 {1 1 0} {}}

test cuts-implant-8 {n+ tap as near leaves room by licon.14} {
    count_case ntap_same licon --check
} {1 {1 1 1} {ntap_same: licon at 0.0850 0.0850 has one cut and room for two}}

test cuts-implant-9 {p+ inside licon.9 below and n+ at licon.14 above hold one} {
    count_case p_in_below licon --check
} {0 {1 1 0} {}}

test cuts-implant-10 {p+ inside licon.9 above and n+ at licon.14 below hold one} {
    count_case p_in_above licon --check
} {0 {1 1 0} {}}

test cuts-implant-11 {p+ at licon.9 below and n+ inside licon.14 above hold one} {
    count_case n_in_above licon --check
} {0 {1 1 0} {}}

test cuts-implant-12 {p+ at licon.9 above and n+ inside licon.14 below hold one} {
    count_case n_in_below licon --check
} {0 {1 1 0} {}}

test cuts-implant-13 {p+ at licon.9 below and n+ at licon.14 above leave room} {
    count_case both_out_below licon --check
} {1 {1 1 1} {both_out_below: licon at 0.0850 0.0850 has one cut and room for two}}

test cuts-implant-14 {p+ at licon.9 above and n+ at licon.14 below leave room} {
    count_case both_out_above licon --check
} {1 {1 1 1} {both_out_above: licon at 0.0850 0.0850 has one cut and room for two}}

# ---------------------------------------------------------------------------
# Report and check
# ---------------------------------------------------------------------------

test cuts-csv-1 {the report has its banner, header and a row per cut layer} {
    run_cuts via_short=[gds via_short]
    set channel [open [file join $scratch cuts.csv]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set lines
} {{# Generated by tech/cuts.py, do not edit.} design,layer,connections,single,could_hold_two via_short,licon,0,0,0 via_short,mcon,0,0,0 via_short,via,1,1,0 via_short,via2,0,0,0}

# The planted case holds two placements of a cell with a two-cut overlap and
# a via on a least pad, an mcon on a one-cut li1 stub, and one planted via.
test cuts-check-1 {one planted single via among good ones fails the check} {
    lassign [count_case planted via --check] status rows output
    list $status $rows [counts planted mcon] $output
} {1 {5 3 1} {1 1 0} {planted: via at 5.0000 3.0000 has one cut and room for two}}

test cuts-check-2 {without --check the same layout exits 0} {
    lindex [count_case planted via] 0
} 0

test cuts-order-1 {of two designs the one with room is named, given first} {
    lassign [run_cuts --check via_long=[gds via_long] via_short=[gds via_short]] status output
    list $status $output [counts via_long via] [counts via_short via]
} {1 {via_long: via at 0.1600 0.1300 has one cut and room for two} {1 1 1} {1 1 0}}

test cuts-order-2 {of two designs the one with room is named, given second} {
    lassign [run_cuts --check via_short=[gds via_short] via_long=[gds via_long]] status output
    list $status $output [counts via_long via] [counts via_short via]
} {1 {via_long: via at 0.1600 0.1300 has one cut and room for two} {1 1 1} {1 1 0}}

# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

# a report left by an earlier run must not survive a failed one
proc failing {args} {
    global scratch
    set csv [file join $scratch cuts.csv]
    close [open $csv w]
    lassign [run_cuts {*}$args] status output
    list $status [llength [split $output \n]] [file exists $csv] $output
}

test cuts-input-1 {a garbled GDS exits 2} -body {
    failing bad=[gds garbled]
} -match glob -result {2 1 0 {*cannot read*garbled.gds*}}

test cuts-input-2 {a missing GDS exits 2} -body {
    failing gone=[gds no_such_case]
} -match glob -result {2 1 0 {*no GDS at*no_such_case.gds}}

test cuts-input-3 {a via under a met2 pin and no drawn met2 exits 2} -body {
    failing open=[gds via_no_met2]
} -match glob -result {2 1 0 {*open: via at 0.1300 0.1300 lands on no met2 shape}}

test cuts-input-4 {a layout with two top cells exits 2} -body {
    failing two=[gds two_tops]
} -match glob -result {2 1 0 {*2 top cells*}}

test cuts-input-5 {an argument that is not NAME=GDS exits 2} -body {
    failing [gds via_long]
} -match glob -result {2 1 0 {*is not NAME=GDS}}

test cuts-input-6 {a good design beside a missing one exits 2} -body {
    failing good=[gds via_long] gone=[gds no_such_case]
} -match glob -result {2 1 0 *}

# a copy of the counter beside a stand-in rule table
proc stand_in {name body} {
    global scratch
    set root [file join $scratch $name]
    file delete -force $root
    file mkdir $root/tech
    file copy tech/cuts.py $root/tech/cuts.py
    set channel [open $root/tech/rules.tcl w]
    puts $channel $body
    close $channel
    return $root/tech/cuts.py
}

test cuts-input-7 {a rule table that fails exits 2} -body {
    failing -script [stand_in rules_fail {puts stderr "table broken"; exit 1}] \
        a=[gds via_long]
} -match glob -result {2 1 0 {*failed: table broken}}

test cuts-input-8 {a rule table without via2.2 exits 2} -body {
    set lines [split [string trim [exec tclsh tech/rules.tcl values]] \n]
    set kept [lsearch -all -inline -not -glob $lines {via2.2 *}]
    failing -script [stand_in rules_short "puts {[join $kept \n]}"] a=[gds via_long]
} -match glob -result {2 1 0 {*has no via2.2}}

test cuts-input-9 {a garbled rule line exits 2} -body {
    failing -script [stand_in rules_garbled {puts "licon.1 width wide"}] a=[gds via_long]
} -match glob -result {2 1 0 {*unparsed line 'licon.1 width wide'}}

test cuts-input-10 {a rule table without licon.9 exits 2} -body {
    set lines [split [string trim [exec tclsh tech/rules.tcl values]] \n]
    set kept [lsearch -all -inline -not -glob $lines {licon.9 *}]
    failing -script [stand_in rules_no_licon9 "puts {[join $kept \n]}"] a=[gds via_long]
} -match glob -result {2 1 0 {*has no licon.9}}

# ---------------------------------------------------------------------------
# Slices against a hand count
# ---------------------------------------------------------------------------

proc build_slice {work cell} {
    set magicrc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
    set here [pwd]
    cd $work
    catch {exec env CELL=$cell magic -dnull -noconsole -rcfile $magicrc \
        layout/build.tcl </dev/null 2>@1} log
    cd $here
    return [regexp -line "^built $cell\$" $log]
}

# Licon connections by hand, from the slice descriptions and the table:
#
# dp_tap and dp_end each hold an n-well tie and a substrate tie. A tie is one
# tap under one li1 shape, filled with cuts at licon.2, so each slice has two
# connections, each of more than one cut (a column of four in dp_tap, two
# columns in dp_end), and none single.
#
# dp_carry: a diffusion node that carries contacts is one connection. The
# devices of W = 0.84 um give two cuts, those of W = 0.42 um one, as a second
# needs 0.61 um. With two output fingers, PA1 holds VPWR, CO, VPWR and XA,
# and PB1 holds XB, VPWR, CO_N and VPWR. Contacted nodes by strip:
#   PA1 4, PB1 4, NA 4 (NA is left bare), NB2 2, NB1 4   W 0.84   18 double
#   PA2 3, P2 6, PB2 3, NY 2                             W 0.42   14 single
# Each of the 19 gate contacts (6 gate pins, 10 gate_to, 3 shared gates) is
# one cut on a poly pad too small for two, and the second finger of each
# output inverter is reached by a poly strap with no contact of its own, so
# 32 + 19 = 51 connections and 14 + 19 = 33 single, with none that could
# hold two.
test cuts-slices-1 {licon counts of the built slices match the hand count} -body {
    set work [file join $scratch slices]
    file delete -force $work
    file mkdir $work
    file copy tech layout cells $work
    set built [lmap cell {dp_carry dp_tap dp_end} { build_slice $work $cell }]
    lassign [run_cuts --check {*}[lmap cell {dp_carry dp_tap dp_end} {
        string cat $cell = [file join $work build gds $cell.gds]
    }]] status output
    list $built $status $output [lmap cell {dp_carry dp_tap dp_end} { counts $cell licon }]
} -result {{1 1 1} 0 {} {{51 33 0} {2 0 0} {2 0 0}}}

cleanupTests
