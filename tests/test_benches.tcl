# ---------------------------------------------------------------------------
# test_benches.tcl: tests of the measurements in the dp_carry benches
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source benches/decks.tcl
source char/jobs.tcl

set scratch [file normalize [makeDirectory bench_scratch]]
set runs  0
set stubs 0

proc slurp {path} {
    set channel [open $path]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Log of benches/DECK.spice run with STUB as dp_carry, through the
# project's ngspice runner. A nonzero exit or a log line that tells of an
# error or a failed measure is an error.
proc run {deck stub} {
    global scratch runs
    set folder [file join $scratch run[incr runs]_$deck]

    set lines [split [string trimright [slurp benches/$deck.spice] \n] \n]
    if {[lindex $lines end] ne ".end"} {
        error "$deck: the deck does not end in .end"
    }
    set text [join [list "* $deck bench on a stand-in of dp_carry" \
        ".param vdd=1.8 noise=0.33 glitch_peak=0.6 glitch_base_ps=200" ".temp 25" \
        {*}[lrange $lines 1 end-1] ".include [file normalize $stub]" ".end"] \n]
    set status [char::run_decks [dict create $deck [list $folder $text]] 1]
    if {[dict get $status $deck] != 0} {
        error "$deck: ngspice exited [dict get $status $deck]"
    }
    set log [slurp [file join $folder deck.log]]
    char::check_log $log $deck
    return $log
}

# The value of the line NAME = number in LOG
proc value {log name} {
    set found [regexp -all -inline -line "^$name\\s+=\\s+(\\S+)\\s*\$" $log]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] lines of $name"
    }
    set text [lindex $found 1]
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        error "$name is '$text'"
    }
    return $text
}

# dp_carry_co and dp_carry_co_n of a run, to three places
proc figures {deck stub} {
    set log [run $deck $stub]
    lmap name {dp_carry_co dp_carry_co_n} {format %.3f [value $log $name]}
}

# A copy of template tests/cases/NAME with FIELDS filled in
proc stub {name fields} {
    global scratch stubs
    set text [string map $fields [slurp tests/cases/$name]]
    if {[regexp {@\w+@} $text field]} {
        error "$name: field $field not filled in"
    }
    spit [file join $scratch stub[incr stubs].spice] $text
}

# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

# pwl() of shares of VDD: BASE with FEATURES, each a list of times and shares
proc pwl {base features} {
    set points [list 0 $base]
    foreach feature [lsort -real -index 0 $features] {
        foreach {at share} $feature {
            lappend points [bench::time $at] $share
        }
    }
    return "pwl([join $points])"
}

# SHARE from FROM to TO, with the bench's edges
proc pulse {from to share base} {
    set ramp $bench::ramp
    list $from $base [expr {$from + $ramp}] $share $to $share [expr {$to + $ramp}] $base
}

# 100 ps triangle of SHARE at a part AT of the window from CK high to the
# input fall of cycle TIMES
proc bump {times share base {at 0.5}} {
    set open [dict get $times open]
    set middle [expr {$open + $at * ([dict get $times fall] - $open)}]
    list [expr {$middle - 50e-12}] $base $middle $share [expr {$middle + 50e-12}] $base
}

# Cycles of STATES in which PIN must stay low, or with LOW 0 evaluates
proc indices {states pin {low 1}} {
    set result {}
    set index 0
    foreach state $states {
        if {([bench::holding $state] eq $pin) == $low} {
            lappend result $index
        }
        incr index
    }
    return $result
}

# Waveform stub over STATES with evaluations of LENGTH: outputs high and
# dynamic nodes low from the input rise to the CK fall wherever they
# evaluate, plus BUMPS {node cycle share at}
proc wave_stub {states length bumps} {
    set fields {}
    foreach {node pin rest} {co CO 0 co_n CO_N 0 xa CO 1 xb CO_N 1} {
        set features {}
        foreach index [indices $states $pin 0] {
            set times [bench::cycle $index $length]
            lappend features [pulse [dict get $times input] [dict get $times end] [expr {1 - $rest}] $rest]
        }
        foreach bump $bumps {
            lassign $bump where index share at
            if {$where eq $node} {
                lappend features [bump [bench::cycle $index $length] $share $rest $at]
            }
        }
        dict set fields @[string toupper $node]@ [pwl $rest $features]
    }
    stub bench_waves.spice $fields
}

# Logic stub with FAULTS {pin scope share cycle phase}. PIN is forced to
# SHARE of VDD in every instance, or with scope load in the load alone. The
# evaluation phase runs from the input rise to the CK fall, the held phase
# from the input fall to the CK fall, and the idle phase through the
# precharge that follows the cycle, up to CK high.
proc fault_stub {faults} {
    set windows [dict create]
    set fields  [dict create @CO_LEVEL@ 0 @CO_N_LEVEL@ 0]
    foreach fault $faults {
        lassign $fault pin scope share index phase
        set times [bench::cycle $index $bench::short]
        set after [bench::cycle [expr {$index + 1}] $bench::short]
        switch $phase {
            evaluation {set window [list [dict get $times input] [dict get $times end]]}
            held       {set window [list [dict get $times fall] [dict get $times end]]}
            idle       {set window [list [expr {[dict get $after start] + $bench::settle / 2}] [dict get $after open]]}
            default    {error "unknown phase $phase"}
        }
        dict lappend windows @${pin}_[string toupper $scope]@ [pulse {*}$window 1 0]
        dict set fields @${pin}_LEVEL@ $share
    }
    foreach key {@CO_EVERY@ @CO_LOAD@ @CO_N_EVERY@ @CO_N_LOAD@} {
        dict set fields $key [pwl 0 [expr {[dict exists $windows $key] ? [dict get $windows $key] : {}}]]
    }
    stub bench_faults.spice $fields
}

# Cycle of the first state in which PIN must stay low and MFY is low
proc low_cycle {pin} {
    set index 0
    foreach state [bench::states] {
        if {[bench::holding $state] eq $pin && [lindex $state 1] == 0} {
            return $index
        }
        incr index
    }
}

# dp_carry_errors of a cascade run
proc errors {stub} {
    format %g [value [run cascade $stub] dp_carry_errors]
}

# ---------------------------------------------------------------------------
# Decks against their generator
# ---------------------------------------------------------------------------

test bench-decks-1 {the committed decks are what the generator writes now} {
    set folder [file join $scratch generated]
    file mkdir $folder
    bench::write $folder
    set differ {}
    foreach name {cascade hold glitch sharing} {
        if {[slurp benches/$name.spice] ne [slurp [file join $folder $name.spice]]} {
            lappend differ $name
        }
    }
    return $differ
} {}

# ---------------------------------------------------------------------------
# Cascade
# ---------------------------------------------------------------------------

set co_low [low_cycle CO]

test bench-cascade-1 {the logic stub makes no error} {
    errors tests/cases/bench_logic.spice
} 0

test bench-cascade-2 {CO high in one vector where it must be low counts 1} {
    errors [fault_stub [list [list CO every 1 $co_low evaluation]]]
} 1

test bench-cascade-3 {CO_N at 0.89 VDD in one vector where it must be high counts 1} {
    errors [fault_stub [list [list CO_N every 0.89 $co_low evaluation]]]
} 1

test bench-cascade-4 {CO_N at 0.91 VDD where it must be high counts 0} {
    errors [fault_stub [list [list CO_N every 0.91 $co_low evaluation]]]
} 0

test bench-cascade-5 {CO at 0.11 VDD at the end of the precharge after a vector counts 1} {
    errors [fault_stub [list [list CO every 0.11 $co_low idle]]]
} 1

test bench-cascade-6 {CO at 0.09 VDD at the end of the precharge after a vector counts 0} {
    errors [fault_stub [list [list CO every 0.09 $co_low idle]]]
} 0

test bench-cascade-7 {CO high at the load alone counts 1} {
    set log [run cascade [fault_stub [list [list CO load 1 $co_low evaluation]]]]
    set vector [expr {$co_low + 1}]
    list [format %g [value $log dp_carry_errors]] [format %.3f [value $log co_$vector]] \
        [format %.3f [value $log load_co_$vector]]
} {1 0.000 1.800}

test bench-cascade-8 {a vector wrong at its sample and after its precharge counts once} {
    set log [run cascade [fault_stub [list [list CO every 1 $co_low evaluation] \
        [list CO_N every 0.5 $co_low idle]]]]
    set vector [expr {$co_low + 1}]
    list [format %g [value $log dp_carry_errors]] [format %.3f [value $log co_$vector]] \
        [format %.3f [value $log co_n_idle_$vector]]
} {1 1.800 0.900}

test bench-cascade-9 {CO_N right as the inputs fall and at 0.89 VDD as CK falls counts 1} {
    set log [run cascade [fault_stub [list [list CO_N every 0.89 $co_low held]]]]
    set vector [expr {$co_low + 1}]
    list [format %g [value $log dp_carry_errors]] [format %.3f [value $log co_n_$vector]] \
        [format %.3f [value $log co_n_held_$vector]]
} {1 1.800 1.602}

test bench-cascade-10 {CO_N at 0.91 VDD as CK falls counts 0} {
    errors [fault_stub [list [list CO_N every 0.91 $co_low held]]]
} 0

test bench-cascade-11 {CO at 0.11 VDD after the precharge of the last vector counts 1} {
    set last [expr {[llength [bench::states]] - 1}]
    set log [run cascade [fault_stub [list [list CO every 0.11 $last idle]]]]
    set vector [expr {$last + 1}]
    list [format %g [value $log dp_carry_errors]] [format %g [value $log wrong_$vector]] \
        [format %.3f [value $log co_idle_$vector]]
} {1 1 0.198}

# ---------------------------------------------------------------------------
# Hold
# ---------------------------------------------------------------------------

set states [bench::states]
foreach {node pin} {xa CO xb CO_N} {
    set first [lindex [indices $states $pin] 0]
    set last  [lindex [indices $states $pin] end]
    set slot  [expr {$pin eq "CO" ? 0 : 1}]

    test bench-hold-$node-1 "$node at 0.899 VDD in one window where $pin holds gives 0.899" {
        lindex [figures hold [wave_stub $states $bench::hold [list [list $node $first 0.899 0.5]]]] $slot
    } 0.899

    test bench-hold-$node-2 "$node at 0.901 VDD gives 0.901" {
        lindex [figures hold [wave_stub $states $bench::hold [list [list $node $last 0.901 0.5]]]] $slot
    } 0.901

    test bench-hold-$node-3 "$node at 0.95 then 0.92 VDD gives 0.92" {
        lindex [figures hold [wave_stub $states $bench::hold \
            [list [list $node $first 0.95 0.5] [list $node $last 0.92 0.5]]]] $slot
    } 0.920

    test bench-hold-$node-4 "$node at 0.92 then 0.95 VDD gives 0.92" {
        lindex [figures hold [wave_stub $states $bench::hold \
            [list [list $node $first 0.92 0.5] [list $node $last 0.95 0.5]]]] $slot
    } 0.920
}

test bench-hold-evaluate-1 {dynamic nodes at 0 where their output evaluates are not counted} {
    figures hold [wave_stub $states $bench::hold {}]
} {1.000 1.000}

# ---------------------------------------------------------------------------
# Glitch
# ---------------------------------------------------------------------------

set cases {}
foreach state [bench::states] {
    foreach input [bench::off_inputs $state] {
        lappend cases $state
    }
}

foreach {node pin} {co CO co_n CO_N} {
    set first [lindex [indices $cases $pin] 0]
    set last  [lindex [indices $cases $pin] end]
    set slot  [expr {$pin eq "CO" ? 0 : 1}]

    test bench-glitch-$node-1 "$pin at 0.101 VDD in one case where it holds gives 0.101" {
        lindex [figures glitch [wave_stub $cases $bench::short [list [list $node $first 0.101 0.5]]]] $slot
    } 0.101

    test bench-glitch-$node-2 "$pin at 0.05 then 0.08 VDD gives 0.08" {
        lindex [figures glitch [wave_stub $cases $bench::short \
            [list [list $node $first 0.05 0.5] [list $node $last 0.08 0.5]]]] $slot
    } 0.080

    test bench-glitch-$node-3 "$pin at 0.08 then 0.05 VDD gives 0.08" {
        lindex [figures glitch [wave_stub $cases $bench::short \
            [list [list $node $first 0.08 0.5] [list $node $last 0.05 0.5]]]] $slot
    } 0.080
}

test bench-glitch-evaluate-1 {outputs high in the cases where they evaluate are not counted} {
    figures glitch [wave_stub $cases $bench::short {}]
} {0.000 0.000}

# ---------------------------------------------------------------------------
# Sharing
# ---------------------------------------------------------------------------

set sequence {}
dict for {pin pair} [bench::sharing_pairs] {
    lappend sequence {*}$pair
}

set index 0
dict for {pin pair} [bench::sharing_pairs] {
    set node        [string tolower $pin]
    set discharging $index
    set sharing     [expr {$index + 1}]
    set slot        [expr {$pin eq "CO" ? 0 : 1}]
    incr index 2

    test bench-sharing-$node-1 "$pin at 0.101 VDD in its sharing evaluation gives 0.101" {
        lindex [figures sharing [wave_stub $sequence $bench::short [list [list $node $sharing 0.101 0.5]]]] $slot
    } 0.101

    test bench-sharing-$node-2 "$pin at 0.06 then 0.09 VDD in one evaluation gives 0.09" {
        lindex [figures sharing [wave_stub $sequence $bench::short \
            [list [list $node $sharing 0.06 0.3] [list $node $sharing 0.09 0.7]]]] $slot
    } 0.090

    test bench-sharing-$node-3 "$pin at 0.09 then 0.06 VDD in one evaluation gives 0.09" {
        lindex [figures sharing [wave_stub $sequence $bench::short \
            [list [list $node $sharing 0.09 0.3] [list $node $sharing 0.06 0.7]]]] $slot
    } 0.090

    test bench-sharing-$node-4 "$pin at 0.5 VDD in its discharging evaluation is not counted" {
        figures sharing [wave_stub $sequence $bench::short [list [list $node $discharging 0.5 0.5]]]
    } {0.000 0.000}
}

# ---------------------------------------------------------------------------
# Missing and garbled stubs
# ---------------------------------------------------------------------------

test bench-broken-1 {a stub without the node xa fails the hold run} -body {
    figures hold tests/cases/bench_no_xa.spice
} -returnCodes error -result {hold: ngspice: Error: measure  xa_1  min(TRIG) : no such vector as 'v(xdut.xa)'}

test bench-broken-2 {a stub with one port too few fails} -body {
    figures cascade tests/cases/bench_ports.spice
} -returnCodes error -result {cascade: ngspice exited 1}

test bench-broken-3 {a stub that never drives CO fails the glitch run} -body {
    figures glitch tests/cases/bench_no_co.spice
} -returnCodes error -result {glitch: ngspice: Error: measure  co_1  max(TRIG) : no such vector as 'v(co)'}

test bench-broken-4 {a log without the figure fails} -body {
    value "dp_carry_co_n       =  1.00000e+00\n" dp_carry_co
} -returnCodes error -result {0 lines of dp_carry_co}

test bench-broken-5 {a figure that is not a number fails} -body {
    value "dp_carry_co         =  nan\n" dp_carry_co
} -returnCodes error -result {dp_carry_co is 'nan'}

cleanupTests
