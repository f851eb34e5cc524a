# ---------------------------------------------------------------------------
# test_benches.tcl: tests of the measurements in the domino benches
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source benches/decks.tcl
source char/jobs.tcl

set scratch [file normalize [makeDirectory bench_scratch]]
set runs  0
set stubs 0

# Stand-in templates of each cell
set templates [dict create \
    dp_carry    {logic bench_logic.spice     waves bench_waves.spice} \
    dp_mf       {logic bench_mf_logic.spice  waves bench_mf_waves.spice} \
    dp_sum      {logic bench_sum_logic.spice waves bench_sum_waves.spice} \
    dp_dualrail {logic bench_dr_logic.spice  waves bench_dr_waves.spice}]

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

# Log of benches/DECK.spice run with STUBS {cell path} in place of the
# logic stand-ins, through the project's ngspice runner. A nonzero exit or
# a log line that tells of an error or a failed measure is an error.
proc run {deck {stubs {}}} {
    global scratch runs defaults
    set folder [file join $scratch run[incr runs]_$deck]

    set lines [split [string trimright [slurp benches/$deck.spice] \n] \n]
    if {[lindex $lines end] ne ".end"} {
        error "$deck: the deck does not end in .end"
    }
    set includes {}
    foreach name [concat $bench::order dp_clkdrv] {
        set path [dict get [dict merge $defaults $stubs] $name]
        lappend includes ".include [file normalize $path]"
    }
    set text [join [list "* $deck bench on stand-ins of the domino slices" \
        ".param vdd=1.8 noise=0.33 glitch_peak=0.6 glitch_base_ps=200" ".temp 25" \
        {*}[lrange $lines 1 end-1] {*}$includes ".end"] \n]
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
    set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*\$" $log]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] lines of $name"
    }
    set text [lindex $found 1]
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        error "$name is '$text'"
    }
    return $text
}

# Figures of cell NAME in a run of DECK with STUB as that cell, to three
# places, in the order of its outputs
proc figures {deck name stub} {
    set log [run $deck [dict create $name $stub]]
    lmap pin [dict keys [bench::cell $name dynamic]] {
        format %.3f [value $log ${name}_[string tolower $pin]]
    }
}

# <cell>_errors of a cascade run with STUB as cell NAME
proc errors {name stub} {
    format %g [value [run cascade [dict create $name $stub]] ${name}_errors]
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

# A copy of stand-in PATH with the line of device DEVICE replaced by
# REPLACEMENT, or dropped
proc without {path device {replacement ""}} {
    global scratch stubs
    set lines [split [slurp $path] \n]
    set at [lsearch -all -regexp $lines "^$device\\s"]
    if {[llength $at] != 1} {
        error "$path: [llength $at] lines of $device"
    }
    if {$replacement eq ""} {
        set lines [lreplace $lines $at $at]
    } else {
        set lines [lreplace $lines $at $at $replacement]
    }
    spit [file join $scratch stub[incr stubs].spice] [join $lines \n]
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

# Cycles of STATES of cell NAME in which PIN must stay low, or with LOW 0
# evaluates
proc indices {name states pin {low 1}} {
    set result {}
    set index 0
    foreach state $states {
        if {($pin in [bench::low_outputs $name $state]) == $low} {
            lappend result $index
        }
        incr index
    }
    return $result
}

# Waveform stub of cell NAME over STATES with evaluations of LENGTH:
# outputs high and dynamic nodes low from the input rise to the CK fall
# wherever they evaluate, plus BUMPS {node cycle share at}. TOP {pin share}
# sets the evaluated level of an output.
proc wave_stub {name states length bumps {top {}}} {
    global templates
    set fields {}
    dict for {pin dynamic} [bench::cell $name dynamic] {
        set share [expr {[dict exists $top $pin] ? [dict get $top $pin] : 1}]
        foreach {node rest level} [list [string tolower $pin] 0 $share \
                [string tolower $dynamic] 1 [expr {1 - $share}]] {
            set features {}
            foreach index [indices $name $states $pin 0] {
                set times [bench::cycle $index $length]
                lappend features [pulse [dict get $times input] [dict get $times end] $level $rest]
            }
            foreach bump $bumps {
                lassign $bump where index height at
                if {$where eq $node} {
                    lappend features [bump [bench::cycle $index $length] $height $rest $at]
                }
            }
            dict set fields @[string toupper $node]@ [pwl $rest $features]
        }
    }
    stub [dict get $templates $name waves] $fields
}

# Start and end of a forcing window of cycle INDEX of the cascade. The
# evaluation phase runs from the input rise to the CK fall, the held phase
# from the input fall to the CK fall, the late phase from the CK fall to
# the CKD_MF fall, and the idle phase through the precharge that follows
# the cycle, up to CK high.
proc window {index phase} {
    set times [bench::cycle $index $bench::short]
    set after [bench::cycle [expr {$index + 1}] $bench::short]
    set end   [dict get $times end]
    switch $phase {
        evaluation {list [dict get $times input] $end}
        held       {list [dict get $times fall] $end}
        late       {list $end [expr {$end + $bench::delay + $bench::ramp}]}
        idle       {list [expr {[dict get $after start] + $bench::settle / 2}] [dict get $after open]}
        default    {error "unknown phase $phase"}
    }
}

# dp_carry logic stub with FAULTS {pin scope share cycle phase}. PIN is
# forced to SHARE of VDD in every instance, or with scope load in the load
# alone.
proc fault_stub {faults} {
    set windows [dict create]
    set fields  [dict create @CO_LEVEL@ 0 @CO_N_LEVEL@ 0]
    foreach fault $faults {
        lassign $fault pin scope share index phase
        dict lappend windows @${pin}_[string toupper $scope]@ [pulse {*}[window $index $phase] 1 0]
        dict set fields @${pin}_LEVEL@ $share
    }
    foreach key {@CO_EVERY@ @CO_LOAD@ @CO_N_EVERY@ @CO_N_LOAD@} {
        dict set fields $key [pwl 0 [expr {[dict exists $windows $key] ? [dict get $windows $key] : {}}]]
    }
    stub bench_faults.spice $fields
}

# Logic stub of dp_mf, dp_sum or dp_dualrail with FAULTS {pin share cycle phase}, each
# forcing PIN to SHARE of VDD in every instance
proc logic_stub {name faults} {
    global templates
    set windows [dict create]
    set fields  [dict create]
    foreach pin [dict keys [bench::cell $name dynamic]] {
        dict set windows $pin {}
        dict set fields @${pin}_LEVEL@ 0
    }
    foreach fault $faults {
        lassign $fault pin share index phase
        dict lappend windows $pin [pulse {*}[window $index $phase] 1 0]
        dict set fields @${pin}_LEVEL@ $share
    }
    dict for {pin features} $windows {
        dict set fields @${pin}_FORCE@ [pwl 0 $features]
    }
    stub [dict get $templates $name logic] $fields
}

# Cycle of the first state in which PIN must stay low and MFY is low
proc low_cycle {pin} {
    set index 0
    foreach state [bench::cell dp_carry states] {
        if {$pin in [bench::low_outputs dp_carry $state] && [bench::field dp_carry $state MFY] == 0} {
            return $index
        }
        incr index
    }
}

# dp_clkdrv stub with CK and CKD edges starting at the times given, in
# seconds, each taking the bench's ramp
proc clock_stub {ck_rise ck_fall ckd_rise ckd_fall} {
    set fields {}
    foreach key {@CK@ @CKD@} rise [list $ck_rise $ckd_rise] fall [list $ck_fall $ckd_fall] {
        dict set fields $key [pwl 0 [list [pulse $rise $fall 1 0]]]
    }
    stub bench_clkdrv.spice $fields
}

set defaults [dict create dp_carry tests/cases/bench_logic.spice \
    dp_mf [logic_stub dp_mf {}] dp_sum [logic_stub dp_sum {}] \
    dp_dualrail [logic_stub dp_dualrail {}] dp_clkdrv [clock_stub 1.1e-9 3.6e-9 1.1e-9 4.0e-9]]

# ---------------------------------------------------------------------------
# Decks against their generator
# ---------------------------------------------------------------------------

test bench-decks-1 {the committed decks are what the generator writes now} {
    set folder [file join $scratch generated]
    file mkdir $folder
    bench::write $folder
    set differ {}
    foreach name {cascade hold glitch sharing clock} {
        if {[slurp benches/$name.spice] ne [slurp [file join $folder $name.spice]]} {
            lappend differ $name
        }
    }
    return $differ
} {}

# {time level} points of the pwl() of source SOURCE in deck TEXT, or
# nothing where there is no such source; a time that is an expression is
# left as it is
proc points {text source} {
    set text [string map {"\n+ " " "} $text]
    if {![regexp -line "^$source \\S+ 0 pwl\\((.*)\\)\$" $text -> body]} {
        return {}
    }
    set points {}
    foreach {at level} $body {
        if {[regexp {^(\d+)p$} $at -> pico]} {
            set at [expr {$pico * 1e-12}]
        } elseif {[regexp {^(\d+)f$} $at -> femto]} {
            set at [expr {$femto * 1e-15}]
        }
        lappend points $at $level
    }
    return $points
}

# Intervals in which clock POINTS stay at LEVEL, the last one open
proc spans {points level} {
    set spans {}
    foreach {at value} $points {next following} [lrange $points 2 end] {
        if {$value ne $level} {
            continue
        }
        if {$next eq ""} {
            lappend spans [list $at 1]
        } elseif {$following eq $level} {
            lappend spans [list $at $next]
        }
    }
    return $spans
}

# Whether FROM to TO lies inside one of SPANS
proc inside {spans from to} {
    foreach span $spans {
        lassign $span start stop
        if {$from >= $start - 1e-15 && $to <= $stop + 1e-15} {
            return 1
        }
    }
    return 0
}

# Pins of cell NAME under test, with times, that move outside their clock
# phase in deck TEXT: a pin of a static cell may change only while CK is
# low, and a rail of a footless one may be above 0 only while CK is high.
# The rails DRIVEN come from a driving dp_carry and have no source.
proc misplaced {text name {driven {}}} {
    set tag   [bench::cell $name tag]
    set clock [points $text Vck$tag]
    if {![llength $clock]} {
        error "no clock ck$tag"
    }
    set low   [spans $clock 0]
    set high  [spans $clock vdd]
    set found {}
    foreach pin [dict keys [bench::cell $name rails]] {
        if {$pin in $driven} {
            continue
        }
        set source V[string tolower dut${tag}_$pin]
        set points [points $text $source]
        if {![llength $points]} {
            error "no source $source"
        }
        foreach {at level} $points {next following} [lrange $points 2 end] {
            if {$next eq "" || ![string is double $at] || ![string is double $next]} {
                continue
            }
            if {[bench::cell $name static]} {
                set wrong [expr {$level ne $following && ![inside $low $at $next]}]
            } else {
                set wrong [expr {($level ne "0" || $following ne "0") && ![inside $high $at $next]}]
            }
            if {$wrong} {
                lappend found $pin:[bench::time $at]
            }
        }
    }
    return $found
}

set serial 1
foreach deck {cascade hold glitch sharing} {
    foreach name $bench::order {
        test bench-decks-[incr serial] "the pins of $name in the $deck deck move only in their clock phase" {
            set driven [expr {$deck eq "cascade" && ![bench::cell $name static] ? {CI CI_N} : {}}]
            misplaced [slurp benches/$deck.spice] $name $driven
        } {}
    }
}

test bench-decks-18 {a pin of dp_mf that changes after CK_MF rises is found} -body {
    set bench::lag 1.2e-9
    lsort -unique [lmap found [misplaced [bench::hold $bench::order] dp_mf] {lindex [split $found :] 0}]
} -cleanup {
    set bench::lag 100e-12
} -result {A B}

test bench-decks-19 {a rail of dp_sum that is high while CK_SUM is low is found} -body {
    set bench::lag -100e-12
    lsort -unique [lmap found [misplaced [bench::hold $bench::order] dp_sum] {lindex [split $found :] 0}]
} -cleanup {
    set bench::lag 100e-12
} -result {CI CI_N MFY MFY_N}

test bench-study-1 {the keeper study reads dp_carry as before} {
    list [bench::states] [bench::holding {0 1 1}] [bench::rails {1 0 0}] $bench::inputs \
        $bench::dynamic [bench::ports dut dut_ci dut_ci_n co co_n]
} {{{0 0 0} {0 0 1} {0 1 0} {0 1 1} {1 0 0} {1 0 1}} CO_N {MFZ 1 MFZ_N 0 MFY 0 MFY_N 1 CI 0 CI_N 1}\
 {MFZ MFZ_N MFY MFY_N CI CI_N} {CO XA CO_N XB}\
 {dut_mfz dut_mfz_n dut_mfy dut_mfy_n dut_ci dut_ci_n ck co co_n vpwr vgnd vpwr vgnd}}

test bench-study-2 {the benches given no cells hold dp_carry alone} {
    lmap deck {cascade hold glitch sharing} {
        set text [bench::$deck]
        list [regexp -all -line {^X\S+ .* (dp_\w+)$} $text] [regexp -all -line {^X\S+ .* dp_carry$} $text] \
            [regexp -all -line {^\.meas tran dp_} $text] [regexp -all -line {^\.meas tran dp_carry_} $text]
    }
} {{3 3 1 1} {2 2 2 2} {2 2 2 2} {2 2 2 2}}

test bench-walk-1 {the dp_mf sharing walk takes every ordered pair of distinct states once} {
    lassign [bench::sharing_run dp_mf] sequence sharing
    set taken {}
    foreach index $sharing {
        lappend taken [list [lindex $sequence $index-1] [lindex $sequence $index]]
    }
    set every {}
    foreach from [bench::cell dp_mf states] {
        foreach to [bench::cell dp_mf states] {
            if {$from ne $to} {
                lappend every [list $from $to]
            }
        }
    }
    list [llength $sequence] [expr {[lsort $taken] eq [lsort $every]}]
} {13 1}

test bench-walk-2 {the dp_sum sharing pairs follow on where they can} {
    bench::sharing_run dp_sum
} {{{0 0} {1 1} {0 0} {1 0} {0 1} {1 0}} {1 2 4 5}}

test bench-walk-3 {the dp_carry sharing pairs run one after the other} {
    bench::sharing_run dp_carry
} {{{0 1 0} {0 0 1} {1 0 0} {0 1 1}} {1 3}}

# ---------------------------------------------------------------------------
# Cascade of dp_carry
# ---------------------------------------------------------------------------

set co_low [low_cycle CO]

test bench-cascade-1 {the logic stub makes no error} {
    errors dp_carry tests/cases/bench_logic.spice
} 0

test bench-cascade-2 {CO high in one vector where it must be low counts 1} {
    errors dp_carry [fault_stub [list [list CO every 1 $co_low evaluation]]]
} 1

test bench-cascade-3 {CO_N at 0.89 VDD in one vector where it must be high counts 1} {
    errors dp_carry [fault_stub [list [list CO_N every 0.89 $co_low evaluation]]]
} 1

test bench-cascade-4 {CO_N at 0.91 VDD where it must be high counts 0} {
    errors dp_carry [fault_stub [list [list CO_N every 0.91 $co_low evaluation]]]
} 0

test bench-cascade-5 {CO at 0.11 VDD at the end of the precharge after a vector counts 1} {
    errors dp_carry [fault_stub [list [list CO every 0.11 $co_low idle]]]
} 1

test bench-cascade-6 {CO at 0.09 VDD at the end of the precharge after a vector counts 0} {
    errors dp_carry [fault_stub [list [list CO every 0.09 $co_low idle]]]
} 0

test bench-cascade-7 {CO high at the load alone counts 1} {
    set log [run cascade [dict create dp_carry [fault_stub [list [list CO load 1 $co_low evaluation]]]]]
    set vector [expr {$co_low + 1}]
    list [format %g [value $log dp_carry_errors]] [format %.3f [value $log co_$vector]] \
        [format %.3f [value $log load_co_$vector]]
} {1 0.000 1.800}

test bench-cascade-8 {a vector wrong at its sample and after its precharge counts once} {
    set log [run cascade [dict create dp_carry [fault_stub [list [list CO every 1 $co_low evaluation] \
        [list CO_N every 0.5 $co_low idle]]]]]
    set vector [expr {$co_low + 1}]
    list [format %g [value $log dp_carry_errors]] [format %.3f [value $log co_$vector]] \
        [format %.3f [value $log co_n_idle_$vector]]
} {1 1.800 0.900}

test bench-cascade-9 {CO_N right as the inputs fall and at 0.89 VDD as CK falls counts 1} {
    set log [run cascade [dict create dp_carry [fault_stub [list [list CO_N every 0.89 $co_low held]]]]]
    set vector [expr {$co_low + 1}]
    list [format %g [value $log dp_carry_errors]] [format %.3f [value $log co_n_$vector]] \
        [format %.3f [value $log co_n_held_$vector]]
} {1 1.800 1.602}

test bench-cascade-10 {CO_N at 0.91 VDD as CK falls counts 0} {
    errors dp_carry [fault_stub [list [list CO_N every 0.91 $co_low held]]]
} 0

test bench-cascade-11 {CO at 0.11 VDD after the precharge of the last vector counts 1} {
    set last [expr {[llength [bench::cell dp_carry states]] - 1}]
    set log [run cascade [dict create dp_carry [fault_stub [list [list CO every 0.11 $last idle]]]]]
    set vector [expr {$last + 1}]
    list [format %g [value $log dp_carry_errors]] [format %g [value $log wrong_$vector]] \
        [format %.3f [value $log co_idle_$vector]]
} {1 1 0.198}

# ---------------------------------------------------------------------------
# Cascade of dp_mf
# ---------------------------------------------------------------------------

# Vector 1 is state 00 with the loads' CI low: MFZ, MFY, CO of the carry
# load and S of the sum load must stay low, the others must rise
lassign [bench::mf_vectors] mf_vectors mf_carries

test bench-cascade-mf-1 {the logic stubs make no error} {
    errors dp_mf [logic_stub dp_mf {}]
} 0

test bench-cascade-mf-2 {MFZ high in one vector where it must be low counts 1} {
    errors dp_mf [logic_stub dp_mf {{MFZ 1 0 evaluation}}]
} 1

test bench-cascade-mf-3 {MFZ_N at 0.89 VDD in one vector where it must be high counts 1} {
    errors dp_mf [logic_stub dp_mf {{MFZ_N 0.89 0 evaluation}}]
} 1

test bench-cascade-mf-4 {MFZ_N at 0.91 VDD where it must be high counts 0} {
    errors dp_mf [logic_stub dp_mf {{MFZ_N 0.91 0 evaluation}}]
} 0

test bench-cascade-mf-5 {MFY at 0.11 VDD at the end of the precharge after a vector counts 1} {
    errors dp_mf [logic_stub dp_mf {{MFY 0.11 0 idle}}]
} 1

test bench-cascade-mf-6 {MFY at 0.09 VDD at the end of the precharge after a vector counts 0} {
    errors dp_mf [logic_stub dp_mf {{MFY 0.09 0 idle}}]
} 0

test bench-cascade-mf-7 {MFY_N right 150 ps before CK falls and at 0.89 VDD as CK falls counts 1} {
    set log [run cascade [dict create dp_mf [logic_stub dp_mf {{MFY_N 0.89 0 held}}]]]
    list [format %g [value $log dp_mf_errors]] [format %.3f [value $log mfy_n_1]] \
        [format %.3f [value $log mfy_n_held_1]]
} {1 1.800 1.602}

test bench-cascade-mf-8 {MFY_N at 0.91 VDD as CK falls counts 0} {
    errors dp_mf [logic_stub dp_mf {{MFY_N 0.91 0 held}}]
} 0

test bench-cascade-mf-9 {CO of the carry load alone high where it must be low counts 1} {
    set log [run cascade [dict create dp_carry [fault_stub {{CO every 1 0 evaluation}}]]]
    list [format %g [value $log dp_mf_errors]] [format %.3f [value $log mfz_1]] \
        [format %.3f [value $log load_mf_co_1]]
} {1 0.000 1.800}

test bench-cascade-mf-10 {S_N of the sum load at 0.5 VDD between the falls of CK_MF and CKD_MF counts 1} {
    set log [run cascade [dict create dp_sum [logic_stub dp_sum {{S_N 0.5 0 late}}]]]
    list [format %g [value $log dp_mf_errors]] [format %.3f [value $log mfy_n_held_1]] \
        [format %.3f [value $log load_mf_s_n_1]] [format %.3f [value $log load_mf_s_n_held_1]]
} {1 1.800 1.800 0.900}

test bench-cascade-mf-11 {CO_N of the carry load at 0.89 VDD as CKD_MF falls counts 1} {
    set log [run cascade [dict create dp_carry [fault_stub {{CO_N every 0.89 0 late}}]]]
    list [format %g [value $log dp_mf_errors]] [format %.3f [value $log load_mf_co_n_held_1]]
} {1 1.602}

test bench-cascade-mf-12 {MFZ high in two vectors counts 2} {
    errors dp_mf [logic_stub dp_mf {{MFZ 1 0 evaluation} {MFZ 1 1 evaluation}}]
} 2

test bench-cascade-mf-13 {MFZ at 0.11 VDD after the precharge of the last vector counts 1} {
    set last [expr {[llength $mf_vectors] - 1}]
    set log [run cascade [dict create dp_mf [logic_stub dp_mf [list [list MFZ 0.11 $last idle]]]]]
    set vector [expr {$last + 1}]
    list [format %g [value $log dp_mf_errors]] [format %g [value $log wrong_mf_$vector]] \
        [format %.3f [value $log mfz_idle_$vector]]
} {1 1 0.198}

test bench-cascade-mf-14 {the loads see both carries: S of the sum load follows MFY, then MFY_N} {
    set log [run cascade]
    lmap vector {2 6} {format %.3f [value $log load_mf_s_$vector]}
} {1.800 0.000}

# ---------------------------------------------------------------------------
# Cascade of dp_sum
# ---------------------------------------------------------------------------

# Vector 1 is state 00 of (MFY, CI): S must stay low and S_N must rise

test bench-cascade-sum-1 {the logic stubs make no error} {
    errors dp_sum [logic_stub dp_sum {}]
} 0

test bench-cascade-sum-2 {S high in one vector where it must be low counts 1} {
    errors dp_sum [logic_stub dp_sum {{S 1 0 evaluation}}]
} 1

test bench-cascade-sum-3 {S_N at 0.89 VDD in one vector where it must be high counts 1} {
    errors dp_sum [logic_stub dp_sum {{S_N 0.89 0 evaluation}}]
} 1

test bench-cascade-sum-4 {S_N at 0.91 VDD where it must be high counts 0} {
    errors dp_sum [logic_stub dp_sum {{S_N 0.91 0 evaluation}}]
} 0

test bench-cascade-sum-5 {S at 0.11 VDD at the end of the precharge after a vector counts 1} {
    errors dp_sum [logic_stub dp_sum {{S 0.11 0 idle}}]
} 1

test bench-cascade-sum-6 {S at 0.09 VDD at the end of the precharge after a vector counts 0} {
    errors dp_sum [logic_stub dp_sum {{S 0.09 0 idle}}]
} 0

test bench-cascade-sum-7 {S_N right as the inputs fall and at 0.89 VDD as CK falls counts 1} {
    set log [run cascade [dict create dp_sum [logic_stub dp_sum {{S_N 0.89 0 held}}]]]
    list [format %g [value $log dp_sum_errors]] [format %.3f [value $log s_n_1]] \
        [format %.3f [value $log s_n_held_1]]
} {1 1.800 1.602}

test bench-cascade-sum-8 {S_N at 0.91 VDD as CK falls counts 0} {
    errors dp_sum [logic_stub dp_sum {{S_N 0.91 0 held}}]
} 0

test bench-cascade-sum-9 {S high in two vectors counts 2} {
    errors dp_sum [logic_stub dp_sum {{S 1 0 evaluation} {S 1 3 evaluation}}]
} 2

test bench-cascade-sum-10 {S at 0.11 VDD after the precharge of the last vector counts 1} {
    set last [expr {[llength [bench::cell dp_sum states]] - 1}]
    set log [run cascade [dict create dp_sum [logic_stub dp_sum [list [list S 0.11 $last idle]]]]]
    set vector [expr {$last + 1}]
    list [format %g [value $log dp_sum_errors]] [format %g [value $log wrong_sum_$vector]] \
        [format %.3f [value $log s_idle_$vector]]
} {1 1 0.198}

test bench-cascade-sum-11 {CI from the driving carry: S follows CI in the vectors of MFY low} {
    set log [run cascade]
    lmap vector {1 2} {format %.3f [value $log s_$vector]}
} {0.000 1.800}

# ---------------------------------------------------------------------------
# Stimulus against the logic stand-ins
# ---------------------------------------------------------------------------

# Every figure of a run with the logic stand-ins, to one place
proc logic_figures {deck} {
    set log [run $deck]
    set result {}
    foreach name $bench::order {
        foreach pin [dict keys [bench::cell $name dynamic]] {
            lappend result [format %.1f [value $log ${name}_[string tolower $pin]]]
        }
    }
    return $result
}

test bench-stimulus-1 {the noise levels of the hold run stay on their side of VDD/2} {
    logic_figures hold
} {1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0}

test bench-stimulus-2 {every glitch run has a case that crosses VDD/2 into a gate that must stay low} {
    lmap figure [logic_figures glitch] {expr {$figure > 0.5}}
} {1 1 1 1 1 1 1 1 1 1}

test bench-stimulus-3 {no output of a logic stand-in rises where the sharing run says it must stay low} {
    logic_figures sharing
} {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0}

# ---------------------------------------------------------------------------
# Hold
# ---------------------------------------------------------------------------

# Two places of a bump: in two cycles, or early and late in one
proc places {first last} {
    if {$first == $last} {
        return [list $first 0.3 $last 0.7]
    }
    return [list $first 0.5 $last 0.5]
}

set serial 0
foreach name $bench::order {
    set states [bench::cell $name states]
    set pins   [dict keys [bench::cell $name dynamic]]
    dict for {pin dynamic} [bench::cell $name dynamic] {
        set node  [string tolower $dynamic]
        set slot  [lsearch $pins $pin]
        set first [lindex [indices $name $states $pin] 0]
        set last  [lindex [indices $name $states $pin] end]
        lassign [places $first $last] one early two late

        test bench-hold-$node-1 "$node at 0.899 VDD in one window where $pin holds gives 0.899" {
            lindex [figures hold $name [wave_stub $name $states $bench::hold [list [list $node $first 0.899 0.5]]]] $slot
        } 0.899

        test bench-hold-$node-2 "$node at 0.901 VDD gives 0.901" {
            lindex [figures hold $name [wave_stub $name $states $bench::hold [list [list $node $last 0.901 0.5]]]] $slot
        } 0.901

        test bench-hold-$node-3 "$node at 0.95 then 0.92 VDD gives 0.92" {
            lindex [figures hold $name [wave_stub $name $states $bench::hold \
                [list [list $node $one 0.95 $early] [list $node $two 0.92 $late]]]] $slot
        } 0.920

        test bench-hold-$node-4 "$node at 0.92 then 0.95 VDD gives 0.92" {
            lindex [figures hold $name [wave_stub $name $states $bench::hold \
                [list [list $node $one 0.92 $early] [list $node $two 0.95 $late]]]] $slot
        } 0.920
    }

    test bench-hold-evaluate-[incr serial] "dynamic nodes of $name at 0 where their output evaluates are not counted" {
        figures hold $name [wave_stub $name $states $bench::hold {}]
    } [lrepeat [llength $pins] 1.000]
}

# ---------------------------------------------------------------------------
# Glitch
# ---------------------------------------------------------------------------

set serial 0
foreach name $bench::order {
    set cases [lmap case [bench::glitch_cases $name] {lindex $case 0}]
    set pins  [dict keys [bench::cell $name dynamic]]
    foreach pin $pins {
        set node  [string tolower $pin]
        set slot  [lsearch $pins $pin]
        set first [lindex [indices $name $cases $pin] 0]
        set last  [lindex [indices $name $cases $pin] end]
        lassign [places $first $last] one early two late

        test bench-glitch-$node-1 "$pin at 0.101 VDD in one case where it holds gives 0.101" {
            lindex [figures glitch $name [wave_stub $name $cases $bench::short [list [list $node $first 0.101 0.5]]]] $slot
        } 0.101

        test bench-glitch-$node-2 "$pin at 0.05 then 0.08 VDD gives 0.08" {
            lindex [figures glitch $name [wave_stub $name $cases $bench::short \
                [list [list $node $one 0.05 $early] [list $node $two 0.08 $late]]]] $slot
        } 0.080

        test bench-glitch-$node-3 "$pin at 0.08 then 0.05 VDD gives 0.08" {
            lindex [figures glitch $name [wave_stub $name $cases $bench::short \
                [list [list $node $one 0.08 $early] [list $node $two 0.05 $late]]]] $slot
        } 0.080
    }

    test bench-glitch-evaluate-[incr serial] "outputs of $name high in the cases where they evaluate are not counted" {
        figures glitch $name [wave_stub $name $cases $bench::short {}]
    } [lrepeat [llength $pins] 0.000]
}

# ---------------------------------------------------------------------------
# Sharing
# ---------------------------------------------------------------------------

foreach name $bench::order {
    lassign [bench::sharing_run $name] sequence sharing
    set pins [dict keys [bench::cell $name dynamic]]
    foreach pin $pins {
        set node [string tolower $pin]
        set slot [lsearch $pins $pin]
        set counted {}
        set other   {}
        foreach index [indices $name $sequence $pin] {
            if {$index in $sharing} {
                lappend counted $index
            } else {
                lappend other $index
            }
        }
        set first [lindex $counted 0]
        set last  [lindex $counted end]
        lassign [places $first $last] one early two late

        test bench-sharing-$node-1 "$pin at 0.101 VDD in a sharing evaluation gives 0.101" {
            lindex [figures sharing $name [wave_stub $name $sequence $bench::short [list [list $node $first 0.101 0.5]]]] $slot
        } 0.101

        test bench-sharing-$node-2 "$pin at 0.06 then 0.09 VDD gives 0.09" {
            lindex [figures sharing $name [wave_stub $name $sequence $bench::short \
                [list [list $node $one 0.06 $early] [list $node $two 0.09 $late]]]] $slot
        } 0.090

        test bench-sharing-$node-3 "$pin at 0.09 then 0.06 VDD gives 0.09" {
            lindex [figures sharing $name [wave_stub $name $sequence $bench::short \
                [list [list $node $one 0.09 $early] [list $node $two 0.06 $late]]]] $slot
        } 0.090

        if {[llength $other]} {
            test bench-sharing-$node-4 "$pin at 0.5 VDD in an evaluation that follows no discharge is not counted" {
                figures sharing $name [wave_stub $name $sequence $bench::short [list [list $node [lindex $other 0] 0.5 0.5]]]
            } [lrepeat [llength $pins] 0.000]
        }
    }
}

# ---------------------------------------------------------------------------
# Missing and garbled stubs of dp_carry
# ---------------------------------------------------------------------------

test bench-broken-1 {a stub without the node xa fails the hold run} -body {
    figures hold dp_carry tests/cases/bench_no_xa.spice
} -returnCodes error -result {hold: ngspice: Error: measure  xa_1  min(TRIG) : no such vector as 'v(xdut.xa)'}

test bench-broken-2 {a stub with one port too few fails} -body {
    figures cascade dp_carry tests/cases/bench_ports.spice
} -returnCodes error -result {cascade: ngspice exited 1}

test bench-broken-3 {a stub that never drives CO fails the glitch run} -body {
    figures glitch dp_carry tests/cases/bench_no_co.spice
} -returnCodes error -result {glitch: ngspice: Error: measure  co_1  max(TRIG) : no such vector as 'v(co)'}

test bench-broken-4 {a log without the figure fails} -body {
    value "dp_carry_co_n       =  1.00000e+00\n" dp_carry_co
} -returnCodes error -result {0 lines of dp_carry_co}

test bench-broken-5 {a figure that is not a number fails} -body {
    value "dp_carry_co         =  nan\n" dp_carry_co
} -returnCodes error -result {dp_carry_co is 'nan'}

# ---------------------------------------------------------------------------
# Missing and garbled stubs of dp_mf, dp_sum and dp_dualrail
# ---------------------------------------------------------------------------

# A stub of cell NAME that passes the bench DECK: set waveforms, or the
# logic stub in the cascade
proc passing {name deck} {
    switch $deck {
        hold    {wave_stub $name [bench::cell $name states] $bench::hold {}}
        glitch  {wave_stub $name [lmap case [bench::glitch_cases $name] {lindex $case 0}] $bench::short {}}
        sharing {wave_stub $name [lindex [bench::sharing_run $name] 0] $bench::short {}}
        cascade {logic_stub $name {}}
    }
}

foreach name {dp_mf dp_sum dp_dualrail} short {mf sum dr} {
    set tag [bench::cell $name tag]
    foreach deck {cascade hold glitch sharing} {
        test bench-broken-$short-ports-$deck "a $name stub with one port too few fails the $deck run" -body {
            figures $deck $name tests/cases/bench_${short}_ports.spice
        } -returnCodes error -result "$deck: ngspice exited 1"
    }
    dict for {pin dynamic} [bench::cell $name dynamic] {
        set node [string tolower $dynamic]
        set measure ${node}_[expr {[lindex [indices $name [bench::cell $name states] $pin] 0] + 1}]
        test bench-broken-$short-$node "a $name stub without the node $node fails the hold run" -body {
            figures hold $name [without [passing $name hold] B$node]
        } -returnCodes error -result "hold: ngspice: Error: measure  $measure  min(TRIG) : no such vector as 'v(xdut$tag.$node)'"
    }
}

# An undriven output of dp_mf is a node that only the gates of its loads
# touch, and ngspice finds no operating point. An undriven output of dp_sum
# floats on its load capacitance and gmin stepping fails; a run that went
# on would read 0 V there, which the outputs that never rise, below, cover.
foreach name {dp_mf dp_sum} short {mf sum} says {
    "ngspice exited 1"
    "ngspice: Warning: Dynamic gmin stepping failed"
} {
    foreach deck {cascade hold glitch sharing} {
        foreach pin [dict keys [bench::cell $name dynamic]] {
            set node [string tolower $pin]
            test bench-broken-$short-undriven-$node-$deck "a $name stub that never drives $pin fails the $deck run" -body {
                figures $deck $name [without [passing $name $deck] B$node]
            } -returnCodes error -result "$deck: $says"
        }
    }
}

# ---------------------------------------------------------------------------
# Outputs that never rise
# ---------------------------------------------------------------------------

set states [bench::cell dp_mf states]
set cases  [lmap case [bench::glitch_cases dp_mf] {lindex $case 0}]

test bench-dead-1 {MFZ that never rises above 0.89 VDD gives 0 in the hold run} {
    figures hold dp_mf [wave_stub dp_mf $states $bench::hold {} {MFZ 0.89}]
} {0.000 1.000 1.000 1.000}

test bench-dead-2 {MFZ that rises to 0.91 VDD keeps its hold figure} {
    figures hold dp_mf [wave_stub dp_mf $states $bench::hold {} {MFZ 0.91}]
} {1.000 1.000 1.000 1.000}

test bench-dead-3 {MFY_N that never rises above 0.89 VDD adds 1 in the glitch run} {
    figures glitch dp_mf [wave_stub dp_mf $cases $bench::short {{mfy_n 2 0.05 0.5}} {MFY_N 0.89}]
} {0.000 0.000 0.000 1.050}

test bench-dead-4 {MFY_N that rises to 0.91 VDD keeps its glitch figure} {
    figures glitch dp_mf [wave_stub dp_mf $cases $bench::short {{mfy_n 2 0.05 0.5}} {MFY_N 0.91}]
} {0.000 0.000 0.000 0.050}

test bench-dead-5 {S that is held at 0 adds 1 in the sharing run} {
    figures sharing dp_sum [without [passing dp_sum sharing] Bs {Bs S VGND V = 0}]
} {1.000 0.000}

test bench-dead-6 {CO that is held at 0 adds 1 in the glitch run of dp_carry} {
    figures glitch dp_carry [without [wave_stub dp_carry \
        [lmap case [bench::glitch_cases dp_carry] {lindex $case 0}] $bench::short {}] Bco {Bco CO VGND V = 0}]
} {1.000 0.000}

# ---------------------------------------------------------------------------
# Cascade and hold of dp_dualrail
# ---------------------------------------------------------------------------

# Vector 1 has D low: Q and the carry load's CO must stay low
test bench-cascade-dr-1 {the logic stubs make no error} {
    errors dp_dualrail [logic_stub dp_dualrail {}]
} 0

test bench-cascade-dr-2 {Q high in one vector where it must be low counts 1} {
    errors dp_dualrail [logic_stub dp_dualrail {{Q 1 0 evaluation}}]
} 1

test bench-cascade-dr-3 {Q_N at 0.89 VDD in one vector where it must be high counts 1} {
    errors dp_dualrail [logic_stub dp_dualrail {{Q_N 0.89 0 evaluation}}]
} 1

test bench-cascade-dr-4 {Q_N at 0.91 VDD where it must be high counts 0} {
    errors dp_dualrail [logic_stub dp_dualrail {{Q_N 0.91 0 evaluation}}]
} 0

test bench-cascade-dr-5 {the carry load follows Q in the vector of D high and Q_N in the others} {
    set log [run cascade [dict create dp_dualrail [logic_stub dp_dualrail {}]]]
    lmap name {load_dr_carry_co_1 load_dr_carry_co_2 load_dr_carry_co_n_1 load_dr_carry_co_n_3} {
        expr {[value $log $name] > 0.9 * 1.8}
    }
} {0 1 1 1}

test bench-dead-dr-1 {Q that never rises above 0.89 VDD gives 0 in the hold run} {
    figures hold dp_dualrail [wave_stub dp_dualrail [bench::cell dp_dualrail states] $bench::hold {} {Q 0.89}]
} {0.000 1.000}

# ---------------------------------------------------------------------------
# Clock order
# ---------------------------------------------------------------------------

# Least order of the clock_order row of signoff/datapath.toml, in ps
proc clock_margin {} {
    set text [slurp signoff/datapath.toml]
    if {![regexp {\[\[spec\]\]\s*\nname\s*=\s*"clock_order"\s*\n(?:[^\[\n]*\n)*?min\s*=\s*([0-9.]+)} \
            $text -> margin]} {
        error "signoff/datapath.toml has no clock_order row with a min"
    }
    return $margin
}

# Times of a clock run in ps after CLK rises, from the dp_clkdrv stub's
# CK and CKD falls and STUBS for the other cells
proc clock_figures {ck_fall ckd_fall {stubs {}}} {
    set clock [dict create dp_clkdrv [clock_stub 1.1e-9 $ck_fall 1.1e-9 $ckd_fall]]
    set log [run clock [dict merge $clock $stubs]]
    lmap name {mf_fall_ps ckd_fall_ps order_ps valid_ps} {format %.1f [value $log $name]}
}

# CKD's fall start that gives an order of ORDER ps, with the footed
# outputs falling MF ps after CLK rises; the bench's ramp puts the 50 %
# point half a ramp after the start
proc ckd_start {mf order} {
    set rise [expr {$bench::clock_high + $bench::clock_edge / 2}]
    expr {$rise + ($mf + $order) * 1e-12 - $bench::ramp / 2}
}

# A stub of NAME whose output PIN is held at LEVEL of VDD from FROM to
# UNTIL, in seconds
proc held_stub {name pin level from until} {
    global templates
    set fields [dict create]
    foreach other [dict keys [bench::cell $name dynamic]] {
        dict set fields @${other}_LEVEL@ 0
        dict set fields @${other}_FORCE@ [pwl 0 {}]
    }
    dict set fields @${pin}_LEVEL@ $level
    dict set fields @${pin}_FORCE@ [pwl 0 [list [pulse $from $until 1 0]]]
    stub [dict get $templates $name logic] $fields
}

set clock_nominal [clock_figures 3.6e-9 4.0e-9]

test bench-clock-1 {the stand-ins give the times of their edges, and the order is their difference} {
    lassign $clock_nominal mf ckd order valid
    list [expr {abs($mf - 92) < 3}] [expr {abs($ckd - 485) < 3}] \
        [expr {abs($order - ($ckd - $mf)) < 0.2}] [expr {abs($valid - 492) < 3}]
} {1 1 1 1}

test bench-clock-2 {CKD falling 2 ps short of the margin gives an order just under it} {
    set margin [clock_margin]
    set mf [lindex $clock_nominal 0]
    set order [lindex [clock_figures 3.6e-9 [ckd_start $mf [expr {$margin - 2}]]] 2]
    list [expr {$order < $margin}] [expr {$order > $margin - 4}]
} {1 1}

test bench-clock-3 {CKD falling 2 ps past the margin gives an order just over it} {
    set margin [clock_margin]
    set mf [lindex $clock_nominal 0]
    set order [lindex [clock_figures 3.6e-9 [ckd_start $mf [expr {$margin + 2}]]] 2]
    list [expr {$order >= $margin}] [expr {$order < $margin + 4}]
} {1 1}

test bench-clock-4 {CKD falling before CK gives a negative order} {
    lassign [clock_figures 3.6e-9 3.5e-9] mf ckd order
    list [expr {$order < 0}] [expr {$ckd < $mf}]
} {1 1}

test bench-clock-5 {CK falling late against CKD takes the order down by as much} {
    set order [lindex [clock_figures 3.8e-9 4.0e-9] 2]
    expr {abs([lindex $clock_nominal 2] - $order - 200) < 2}
} 1

test bench-clock-6 {Q, the first footed output, falling late sets the latest fall} {
    set mf [lindex [clock_figures 3.6e-9 4.0e-9 [dict create dp_dualrail \
        [held_stub dp_dualrail Q 1 3e-9 3.9e-9]]] 0]
    expr {abs($mf - (3.925e-9 - 3.54e-9) * 1e12) < 3}
} 1

test bench-clock-7 {MFY, which the last bit row holds, falling late sets the latest fall} {
    set mf [lindex [clock_figures 3.6e-9 4.0e-9 [dict create dp_mf \
        [held_stub dp_mf MFY 1 3e-9 3.9e-9]]] 0]
    expr {abs($mf - (3.925e-9 - 3.54e-9) * 1e12) < 3}
} 1

test bench-clock-8 {a footed output that never rises fails the run} -body {
    clock_figures 3.6e-9 4.0e-9 [dict create dp_dualrail [held_stub dp_dualrail Q 0 0.5e-9 5.9e-9]]
} -returnCodes error -match glob -result {clock: *q_fall*}

test bench-clock-9 {CKD that never falls fails the run} -body {
    clock_figures 3.6e-9 7e-9
} -returnCodes error -match glob -result {clock: *ckd*_fall*}

# The value that ngspice gives bench::nested of FUNCTION over VALUES
proc nested_value {function values} {
    global scratch runs
    set names {}
    set lines [list "* nested $function" "R1 a 0 1k" "V1 a 0 1" ".tran 1p 10p" \
        ".meas tran level find v(a) at=5p"]
    set index 0
    foreach value $values {
        lappend lines ".meas tran value[incr index] param='$value'"
        lappend names value$index
    }
    lappend lines ".meas tran picked param='[bench::nested $function $names]'" ".end"
    set folder [file join $scratch run[incr runs]_nested]
    char::run_decks [dict create nested [list $folder [join $lines \n]]] 1
    set log [slurp [file join $folder deck.log]]
    char::check_log $log nested
    format %g [value $log picked]
}

test bench-clock-10 {the latest and earliest falls are picked in either order} {
    list [nested_value max {3 5 4}] [nested_value max {5 3 4}] [nested_value max {3 4 5}] \
        [nested_value min {3 5 4}] [nested_value min {5 4 3}]
} {5 5 5 3 3}

cleanupTests
