# ---------------------------------------------------------------------------
# test_flow.tcl: a size change carried into the committed views
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set scratch [exec mktemp -d]
set tree    [file join $scratch tree]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the sources that drawing and extracting one slice read
proc copy_sources {to} {
    global root
    file mkdir $to
    foreach name {Makefile tech layout cells signoff lef} {
        file copy [file join $root $name] [file join $to $name]
    }
}

# runs a command in the scratch tree; returns {status output}
proc in_tree {args} {
    global tree
    set here [pwd]
    cd $tree
    set status [catch {exec {*}$args 2>@1} output]
    cd $here
    list $status $output
}

# the l of the device whose gate is GATE, drawn between DRAIN and VPWR
proc device_length {text drain gate} {
    if {![regexp -line -nocase "^X\\S*\\s+$drain\\s+$gate\\s+VPWR\\s.*\\yl=(\\S+)" $text -> length]} {
        error "no device from $drain to VPWR with gate $gate"
    }
    return $length
}

# ---------------------------------------------------------------------------
# Order of make views
# ---------------------------------------------------------------------------

test flow-views-1 {make views copies the schematics before the Liberty step extracts against them} -body {
    set output [exec make -C $root -n -B views 2>@1]
    set copy [string first "cp build/schematic/" $output]
    set liberty [string first "char/char.tcl" $output]
    list [expr {$copy >= 0}] [expr {$liberty >= 0}] [expr {$copy < $liberty}]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# A keeper length changed in the slice description
# ---------------------------------------------------------------------------

copy_sources $tree
set description [file join $tree cells dp_carry.tcl]
set text [slurp $description]
set changed [regsub {(?n)^set strong \[dp::keeper_size 0.395 \$n_w\]$} $text {set strong {0.42 0.5}} text]
spit $description $text

test flow-size-1 {the strong keeper's length is changed in the scratch description} {
    set changed
} 1

test flow-size-2 {the changed slice does not extract against the stale committed schematic} -body {
    lassign [in_tree make build/gds/dp_carry.gds] status output
    if {$status} {
        error "drawing failed: $output"
    }
    lassign [in_tree signoff extract signoff/datapath.toml dp_carry] status output
    set status
} -result 1

test flow-size-3 {make schematics carries the new length into cells/ and the slice extracts} -body {
    lassign [in_tree make schematics CELLS=dp_carry] status output
    if {$status} {
        error "make schematics failed: $output"
    }
    set committed [device_length [slurp [file join $tree cells dp_carry.spice]] XA ZA]
    lassign [in_tree signoff extract signoff/datapath.toml dp_carry] status output
    if {$status} {
        error "extraction failed: $output"
    }
    set extracted [device_length [slurp [file join $tree build extracted dp_carry.spice]] XA ZA]
    list $committed [expr {abs($extracted - 0.5) < 0.01}]
} -result {0.5 1}

file delete -force $scratch
cleanupTests
