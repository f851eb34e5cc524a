# ---------------------------------------------------------------------------
# test_time_testblock.tcl: tests of the block extraction and its timing run
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source benches/time_testblock.tcl

set scratch [file normalize [makeDirectory timing_scratch]]
if {![info exists ::env(PDK)]} {set ::env(PDK) sky130A}
testConstraint magic [expr {[auto_execok magic] ne "" && [info exists ::env(PDK_ROOT)]}]

proc spit {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# extract GDS's cell TOP; returns the status, the last line and whether
# the netlist exists
proc extract {gds top} {
    global scratch
    set out [file join $scratch $top.spice]
    set magicrc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
    set status [catch {exec env GDS=$gds TOP=$top OUT=$out magic -dnull -noconsole \
        -rcfile $magicrc macro/extract.tcl </dev/null 2>@1} log]
    regsub {\n?child process exited abnormally$} $log {} log
    list $status [lindex [split [string trim $log] \n] end] [file exists $out]
}

# a GDS of one cell drawn by COMMANDS
proc draw {name commands} {
    global scratch
    set script [spit $name.tcl "$commands\ngds write [file join $scratch $name.gds]\nquit -noprompt\n"]
    set magicrc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
    exec magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1
    file join $scratch $name.gds
}

# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------

test extract-1 {a missing GDS fails and writes no netlist} -constraints magic -body {
    extract [file join $scratch nothere.gds] testblock
} -result [list 1 "extract: [file join $scratch nothere.gds] can't be read" 0]

test extract-2 {a layout without devices fails and writes no netlist} -constraints magic -body {
    extract [draw wire {load wire; box 0 0 100 20; paint metal1; label A c metal1}] wire
} -result [list 1 "extract: no devices extracted from [file join $scratch wire.gds]" 0]

test extract-3 {a garbled GDS fails} -constraints magic -body {
    lindex [extract [spit garbled.gds "no stream here\n"] testblock] 0
} -result 1

test extract-4 {one transistor is extracted with its labels as ports} -constraints magic -body {
    set gds [draw one_fet {
        load one_fet
        box 0 0 100 42; paint ndiff
        box 40 -20 55 62; paint poly
        box 5 5 25 37; paint ndc
        box 75 5 95 37; paint ndc
        box 0 0 30 42; paint li; label S c li
        box 70 0 100 42; paint li; label D c li
        box 35 62 60 82; paint pc
        box 30 57 65 87; paint li; label G c li
    }]
    set result [extract $gds one_fet]
    set netlist [file join $scratch one_fet.spice]
    set channel [open $netlist]
    set header [lindex [regexp -inline -line {^\.subckt .*$} [read $channel]] 0]
    close $channel
    list {*}$result [timing::count_devices $netlist] $header
} -result {0 {extracted one_fet: 1 devices, 3 ports} 1 {1 6} {.subckt one_fet D G S}}

# ---------------------------------------------------------------------------
# Netlist and deck
# ---------------------------------------------------------------------------

test netlist-1 {devices and capacitors are counted} {
    timing::count_devices [spit counted.spice \
        ".subckt b A B\nX0 A B A A fet w=1\nX1 A B B B fet w=1\nC0 A B 1f\n.ends\n"]
} {2 1}

test netlist-2 {a netlist without devices fails} -body {
    timing::count_devices [spit empty.spice ".subckt b A B\nC0 A B 1f\n.ends\n"]
} -returnCodes error -match glob -result {*holds no device}

test netlist-3 {a missing netlist fails} -body {
    timing::count_devices [file join $scratch nothere.spice]
} -returnCodes error -match glob -result {*was not written}

test deck-1 {the .tran line gives step, stop and largest step} {
    timing::tran_limits [spit limits.spice "title\n.tran 2p 22.5n 0 10p\n.end\n"]
} {2p 22.5n 10p}

test deck-2 {a .tran line without a largest step fails} -body {
    timing::tran_limits [spit nolargest.spice "title\n.tran 2p 22.5n\n.end\n"]
} -returnCodes error -match glob -result {*sets no largest step}

test deck-3 {a .tran line of expressions fails} -body {
    timing::tran_limits [spit expression.spice "title\n.tran 2p {4*period} 0 10p\n.end\n"]
} -returnCodes error -match glob -result {*no .tran line*}

# ---------------------------------------------------------------------------
# Block instance of the deck
# ---------------------------------------------------------------------------

set ports_v [spit ports.v "module b (\n    input  wire CK, input wire A1, input wire A0,\n    output wire S\n);\nendmodule\n"]

test instance-1 {the block ports and supplies are given in name order} {
    timing::block_ports $ports_v
} {A0 A1 CK S VGND VPWR}

test instance-2 {an instance naming the ports in name order passes} {
    timing::check_instance [spit in_order.spice \
        "title\nXblock A0 A1 CK\n+ S VGND VPWR b\n.end\n"] $ports_v
} {}

test instance-3 {an instance with two ports swapped fails} -body {
    timing::check_instance [spit swapped.spice \
        "title\nXblock A1 A0 CK\n+ S VGND VPWR b\n.end\n"] $ports_v
} -returnCodes error -match glob -result {Xblock of * connects {A1 A0 CK S VGND VPWR}, not the ports {A0 A1 CK S VGND VPWR}}

test instance-4 {an instance short of one port fails} -body {
    timing::check_instance [spit short.spice "title\nXblock A0 A1 CK S VGND b\n.end\n"] $ports_v
} -returnCodes error -match glob -result {Xblock of * connects {A0 A1 CK S VGND}, not the ports *}

test instance-5 {a deck without the block instance fails} -body {
    timing::check_instance [spit noblock.spice "title\nXother A0 A1 CK S VGND VPWR b\n.end\n"] $ports_v
} -returnCodes error -match glob -result {*has no Xblock line}

test instance-6 {a netlist without ports fails} -body {
    timing::check_instance [spit any.spice "title\nXblock A b\n.end\n"] \
        [spit noports.v "module b ();\nendmodule\n"]
} -returnCodes error -match glob -result {*declares no port}

test instance-7 {a missing netlist fails} -body {
    timing::block_ports [file join $scratch nothere.v]
} -returnCodes error -match glob -result {*can't be read}

test instance-8 {the committed deck drives every port of the test block} {
    timing::check_instance benches/testblock_tt.spice macro/testblock.v
} {}

# ---------------------------------------------------------------------------
# Measures from the log
# ---------------------------------------------------------------------------

set deck [spit measured.spice \
    "title\n.meas tran co_high1 find v(CO) at=4.9n\n.meas tran ck_co trig v(CK) val=0.9 rise=1 targ v(CO) val=0.9 rise=1\n"]
set timing "\nTotal analysis time (seconds) = 1.5\n"

test measure-1 {every measure of the deck is read with the analysis time} {
    timing::measures $deck [spit good.log \
        "co_high1            =  1.794455e+00\nck_co               =  6.996417e-10 targ=  3.2e-09 trig=  2.5e-09\n$timing"]
} {analysis 1.5 co_high1 1.794455e+00 ck_co 6.996417e-10}

test measure-2 {a measure missing from the log fails} -body {
    timing::measures $deck [spit missing.log "co_high1 = 1.79\n$timing"]
} -returnCodes error -result {measure ck_co failed}

test measure-3 {a garbled value fails} -body {
    timing::measures $deck [spit garbled.log "co_high1 = 1.79\nck_co = failed\n$timing"]
} -returnCodes error -result {measure ck_co failed}

test measure-4 {a log without the analysis time fails} -body {
    timing::measures $deck [spit untimed.log "co_high1 = 1.79\nck_co = 7e-10\n"]
} -returnCodes error -match glob -result {*gives no analysis time}

test measure-5 {a missing log fails} -body {
    timing::measures $deck [file join $scratch nothere.log]
} -returnCodes error -match glob -result {*was not written}

# ---------------------------------------------------------------------------
# Output levels and delays
# ---------------------------------------------------------------------------

test carry-1 {a high level just over 0.9 of the supply passes} {
    timing::check_levels {analysis 1 co_high1 1.621 con_low1 0.179 ck_co 7e-10}
} {}

test carry-2 {a high level just under 0.9 of the supply fails} -body {
    timing::check_levels {analysis 1 co_high1 1.619 con_low1 0.179 ck_co 7e-10}
} -returnCodes error -match glob -result {co_high1 is 1.619 V, under 1.62* V}

test carry-3 {a low level just over 0.1 of the supply fails} -body {
    timing::check_levels {analysis 1 co_high1 1.621 con_low1 0.181 ck_co 7e-10}
} -returnCodes error -match glob -result {con_low1 is 0.181 V, over 0.18* V}

test carry-4 {a delay of zero fails} -body {
    timing::check_levels {analysis 1 co_high1 1.621 con_low1 0.179 ck_co 0}
} -returnCodes error -result {ck_co is 0 s}

test carry-5 {measures without a level fail} -body {
    timing::check_levels {analysis 1 ck_co 7e-10}
} -returnCodes error -result {no output level is measured}

test carry-6 {a sum level past the limit fails wherever it stands} -body {
    timing::check_levels {analysis 1 sn0_high1 1.79 s0_low1 0.181 co_high1 1.79 ck_sn3 1e-9}
} -returnCodes error -match glob -result {s0_low1 is 0.181 V, over 0.18* V}

test carry-7 {a negative delay fails} -body {
    timing::check_levels {analysis 1 co_high1 1.79 ck_s3 -2e-11}
} -returnCodes error -result {ck_s3 is -2e-11 s}

cleanupTests
