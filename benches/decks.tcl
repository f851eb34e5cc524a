# ===========================================================================
# decks.tcl: writes the domino benches of the carry slice
# ===========================================================================

namespace eval bench {
    # cycle timing in seconds
    variable ramp    50e-12
    variable lag     100e-12
    variable settle  1e-9
    variable short   2e-9
    variable hold    1e-6

    # sample levels of the cascade, as a share of VDD
    variable high    0.9
    variable low     0.1

    variable inputs  {MFZ MFZ_N MFY MFY_N CI CI_N}
    variable gates   {CO {MFZ CI MFY} CO_N {MFZ_N CI_N MFY_N}}
    variable dynamic {CO XA CO_N XB}
}

# ---------------------------------------------------------------------------
# Input states
# ---------------------------------------------------------------------------

# The six legal states {MFZ MFY CI} of the carry inputs: MFZ and MFY come
# from one dp_mf, so they are never high together
proc bench::states {} {
    list {0 0 0} {0 0 1} {0 1 0} {0 1 1} {1 0 0} {1 0 1}
}

# Rail levels {input 0|1} of a state
proc bench::rails {state} {
    lassign $state z y c
    dict create MFZ $z MFZ_N [expr {!$z}] MFY $y MFY_N [expr {!$y}] CI $c CI_N [expr {!$c}]
}

# Output levels {CO 0|1 CO_N 0|1} of a state
proc bench::outputs {state} {
    lassign $state z y c
    set co [expr {$z || ($c && $y)}]
    dict create CO $co CO_N [expr {!$co}]
}

# The output that must stay low in a state
proc bench::holding {state} {
    dict for {pin level} [outputs $state] {
        if {!$level} {
            return $pin
        }
    }
}

# Inputs of the holding gate that are off in a state
proc bench::off_inputs {state} {
    variable gates
    set rails [rails $state]
    set off {}
    foreach pin [dict get $gates [holding $state]] {
        if {![dict get $rails $pin]} {
            lappend off $pin
        }
    }
    return $off
}

# ---------------------------------------------------------------------------
# Cycle times
# ---------------------------------------------------------------------------

# Times of cycle INDEX when each evaluation lasts LENGTH: start, CK rise,
# evaluation start, input rise, input fall, evaluation end, next start.
# The inputs stay high for LENGTH, from LAG after CK is high to LAG before
# CK falls.
proc bench::cycle {index length} {
    variable ramp
    variable lag
    variable settle
    set evaluation [expr {$length + 2 * $lag + 2 * $ramp}]
    set period     [expr {$settle + $ramp + $evaluation + $ramp}]
    set start      [expr {$index * $period}]
    set rise       [expr {$start + $settle}]
    set open       [expr {$rise + $ramp}]
    set input      [expr {$open + $lag}]
    set end        [expr {$open + $evaluation}]
    set fall       [expr {$end - $lag - $ramp}]
    dict create start $start rise $rise open $open input $input \
        fall $fall end $end next [expr {$end + $ramp}]
}

# Time in ngspice's notation, to the femtosecond
proc bench::time {seconds} {
    set femto [expr {round($seconds * 1e15)}]
    if {$femto % 1000 == 0} {
        return "[expr {$femto / 1000}]p"
    }
    return "${femto}f"
}

# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

# PWL of the clock over CYCLES evaluations of LENGTH
proc bench::clock_pwl {cycles length} {
    set points {0 0}
    for {set index 0} {$index < $cycles} {incr index} {
        set times [cycle $index $length]
        lappend points [time [dict get $times rise]] 0 \
            [time [dict get $times open]] {{vdd}} \
            [time [dict get $times end]] {{vdd}} \
            [time [dict get $times next]] 0
    }
    wrap $points
}

# PWL of one input over a list of cycle levels; a level is 0, an
# expression of the high level in braces, or {glitch} for a triangle of
# glitch_peak and glitch_base_ps from the input rise
proc bench::input_pwl {levels length} {
    variable ramp
    set points {0 0}
    set index 0
    foreach level $levels {
        set times [cycle $index $length]
        set input [dict get $times input]
        if {$level eq "glitch"} {
            set base {glitch_base_ps*1e-12}
            set at [format %.6e $input]
            lappend points [time $input] 0 \
                "{$at+$base/2}" {{glitch_peak*vdd}} \
                "{$at+$base}" 0
        } elseif {$level ne "0"} {
            lappend points [time $input] 0 \
                [time [expr {$input + $ramp}]] $level \
                [time [dict get $times fall]] $level \
                [time [expr {[dict get $times fall] + $ramp}]] 0
        }
        incr index
    }
    wrap $points
}

# pwl() of a list of times and levels, six points a line
proc bench::wrap {points} {
    set lines {}
    for {set at 0} {$at < [llength $points]} {incr at 12} {
        lappend lines [join [lrange $points $at [expr {$at + 11}]]]
    }
    return "pwl([join $lines "\n+ "])"
}

# Source lines for every input of INSTANCE from {pin {levels}}
proc bench::sources {instance levels length} {
    set lines {}
    dict for {pin values} $levels {
        set node [string tolower "${instance}_$pin"]
        lappend lines "V[string tolower ${instance}$pin] $node 0 [input_pwl $values $length]"
    }
    return $lines
}

# Nodes of a dp_carry instance in port order
proc bench::ports {prefix {ci ""} {ci_n ""} {co ""} {co_n ""}} {
    set nodes {}
    foreach pin {MFZ MFZ_N MFY MFY_N CI CI_N} {
        lappend nodes [string tolower "${prefix}_$pin"]
    }
    if {$ci ne ""} {
        lset nodes 4 $ci
        lset nodes 5 $ci_n
    }
    lappend nodes ck
    lappend nodes [expr {$co eq "" ? "[string tolower $prefix]_co" : $co}]
    lappend nodes [expr {$co_n eq "" ? "[string tolower $prefix]_co_n" : $co_n}]
    concat $nodes vpwr vgnd vpwr vgnd
}

# ---------------------------------------------------------------------------
# Deck frame
# ---------------------------------------------------------------------------

proc bench::head {name title about} {
    set lines [list "* dp_carry $name bench" \
        "* ===========================================================================" \
        "* $name.spice: $title" \
        "* Generated by benches/decks.tcl; do not edit." \
        "* ==========================================================================="]
    foreach line $about {
        lappend lines "* $line"
    }
    lappend lines "" "Vpwr vpwr 0 {vdd}" "Vgnd vgnd 0 0"
    return $lines
}

# The load: a second carry slice that takes CO and CO_N as its carry in,
# with MFY and MFZ_N high, so that it passes both rails on
proc bench::load_lines {} {
    list "Vload_mfy load_mfy 0 {vdd}" \
        "Vload_mfz_n load_mfz_n 0 {vdd}" \
        "Vload_mfz load_mfz 0 0" \
        "Vload_mfy_n load_mfy_n 0 0" \
        "Xload [ports load co co_n] dp_carry"
}

# Levels of the six inputs over a list of states, with OFF the level of an
# input that is logically low
proc bench::state_levels {states {off 0}} {
    variable inputs
    set levels [dict create]
    foreach pin $inputs {
        dict set levels $pin {}
    }
    foreach state $states {
        set rails [rails $state]
        foreach pin $inputs {
            dict lappend levels $pin [expr {[dict get $rails $pin] ? "{vdd}" : $off}]
        }
    }
    return $levels
}

# ---------------------------------------------------------------------------
# Cascade: driver, carry under test and load over every state
# ---------------------------------------------------------------------------

proc bench::cascade {} {
    variable short
    variable high
    variable low
    set states [states]
    set count  [llength $states]

    # driver: MFZ makes its CO, MFZ_N with MFY_N its CO_N
    set driver [dict create MFZ {} MFZ_N {} MFY {} MFY_N {}]
    foreach state $states {
        set carry [lindex $state 2]
        dict lappend driver MFZ   [expr {$carry ? "{vdd}" : 0}]
        dict lappend driver MFZ_N [expr {$carry ? 0 : "{vdd}"}]
        dict lappend driver MFY   0
        dict lappend driver MFY_N [expr {$carry ? 0 : "{vdd}"}]
    }
    set dut [state_levels $states]
    dict unset dut CI
    dict unset dut CI_N

    set lines [head cascade "dp_carry between a driver and a load" {
        "Every legal state of the carry inputs in turn. A driving dp_carry makes"
        "CI and CI_N, and a loading dp_carry passes CO and CO_N on. A vector is"
        "wrong when an output of the carry under test or of the load is on the"
        "wrong side of 0.9 VDD or 0.1 VDD as the inputs start to fall or as CK"
        "starts to fall, or above 0.1 VDD at the end of the precharge that follows."
    }]
    lappend lines "Vck ck 0 [clock_pwl $count $short]" "Vdrv_ci drv_ci 0 0" "Vdrv_ci_n drv_ci_n 0 0"
    lappend lines {*}[sources drv $driver $short] {*}[sources dut $dut $short]
    lappend lines "Xdrv [ports drv drv_ci drv_ci_n ci ci_n] dp_carry" \
        "Xdut [ports dut ci ci_n co co_n] dp_carry" {*}[load_lines] ""
    set stop [expr {[dict get [cycle $count $short] rise] + $bench::ramp}]
    lappend lines ".tran 5p [time $stop]" ""

    set wrong {}
    set index 0
    foreach state $states {
        set times  [cycle $index $short]
        set after  [cycle [expr {$index + 1}] $short]
        incr index
        set terms {}
        dict for {pin level} [outputs $state] {
            set name [string tolower $pin]
            foreach {node prefix} [list $name "" load_$name load_] {
                foreach {key at} [list "" fall _held end] {
                    set value "${prefix}${name}${key}_$index"
                    lappend lines ".meas tran $value find v($node) at=[time [dict get $times $at]]"
                    if {$level} {
                        lappend terms "($value < $high*vdd)"
                    } else {
                        lappend terms "($value > $low*vdd)"
                    }
                }
                set idle "${prefix}${name}_idle_$index"
                lappend lines ".meas tran $idle find v($node) at=[time [dict get $after rise]]"
                lappend terms "($idle > $low*vdd)"
            }
        }
        lappend lines ".meas tran wrong_$index param='([join $terms +]) > 0'"
        lappend wrong "wrong_$index"
    }
    lappend lines ".meas tran dp_carry_errors param='[join $wrong +]'" "" ".end"
    join $lines \n
}

# ---------------------------------------------------------------------------
# Hold: every state for a 1 us evaluation with the off inputs at noise
# ---------------------------------------------------------------------------

proc bench::hold {} {
    variable hold
    variable dynamic
    set states [states]
    set count  [llength $states]

    set lines [head hold "dp_carry keepers through a long evaluation" {
        "Every legal state in turn, each held for 1 us. Inputs that are on sit at"
        "VDD and inputs that are off at noise times VDD. The figure of an output"
        "is the least voltage of its dynamic node, over the evaluations in which"
        "the output must stay low, as a share of VDD."
    }]
    lappend lines "Vck ck 0 [clock_pwl $count $hold]"
    lappend lines {*}[sources dut [state_levels $states {{noise*vdd}}] $hold]
    lappend lines "Xdut [ports dut dut_ci dut_ci_n co co_n] dp_carry" {*}[load_lines] ""
    set stop [dict get [cycle $count $hold] start]
    lappend lines ".tran 10p [time $stop] 0 1n" ""

    set least [dict create CO {} CO_N {}]
    set index 0
    foreach state $states {
        set times [cycle $index $hold]
        incr index
        set pin  [holding $state]
        set node [string tolower [dict get $dynamic $pin]]
        set name "${node}_$index"
        lappend lines ".meas tran $name min v(xdut.$node)\
            from=[time [dict get $times open]] to=[time [dict get $times fall]]"
        dict lappend least $pin $name
    }
    dict for {pin names} $least {
        lappend lines ".meas tran dp_carry_[string tolower $pin] param='[nested min $names]/vdd'"
    }
    lappend lines "" ".end"
    join $lines \n
}

# min(a,min(b,c)) of a list of names
proc bench::nested {function names} {
    if {[llength $names] == 1} {
        return [lindex $names 0]
    }
    return "$function\([lindex $names 0],[nested $function [lrange $names 1 end]])"
}

# ---------------------------------------------------------------------------
# Glitch: a triangle on each off input of the holding gate in turn
# ---------------------------------------------------------------------------

proc bench::glitch {} {
    variable short
    variable inputs
    set cases {}
    foreach state [states] {
        foreach pin [off_inputs $state] {
            lappend cases $state $pin
        }
    }
    set count [expr {[llength $cases] / 2}]

    set levels [dict create]
    foreach pin $inputs {
        dict set levels $pin {}
    }
    foreach {state glitched} $cases {
        set rails [rails $state]
        foreach pin $inputs {
            if {$pin eq $glitched} {
                dict lappend levels $pin glitch
            } else {
                dict lappend levels $pin [expr {[dict get $rails $pin] ? "{vdd}" : 0}]
            }
        }
    }

    set lines [head glitch "dp_carry against a glitch on an off input" {
        "Every legal state, with a triangle of glitch_peak times VDD and a base of"
        "glitch_base_ps on each off input of the gate that must stay low, one"
        "input at a time, starting 100 ps after CK is high. The figure of an"
        "output is its highest voltage over those evaluations, as a share of VDD."
    }]
    lappend lines "Vck ck 0 [clock_pwl $count $short]"
    lappend lines {*}[sources dut $levels $short]
    lappend lines "Xdut [ports dut dut_ci dut_ci_n co co_n] dp_carry" {*}[load_lines] ""
    set stop [dict get [cycle $count $short] start]
    lappend lines ".tran 5p [time $stop]" ""

    set highest [dict create CO {} CO_N {}]
    set index 0
    foreach {state glitched} $cases {
        set times [cycle $index $short]
        incr index
        set pin  [holding $state]
        set name "[string tolower $pin]_$index"
        lappend lines ".meas tran $name max v([string tolower $pin])\
            from=[time [dict get $times open]] to=[time [dict get $times fall]]"
        dict lappend highest $pin $name
    }
    dict for {pin names} $highest {
        lappend lines ".meas tran dp_carry_[string tolower $pin] param='[nested max $names]/vdd'"
    }
    lappend lines "" ".end"
    join $lines \n
}

# ---------------------------------------------------------------------------
# Sharing: discharge the inner node, then raise the input above it alone
# ---------------------------------------------------------------------------

# {discharging state, sharing state} of each output. NA sits between CI and
# MFY, NB below MFZ_N, and neither is precharged.
proc bench::sharing_pairs {} {
    dict create CO {{0 1 0} {0 0 1}} CO_N {{1 0 0} {0 1 1}}
}

proc bench::sharing {} {
    variable short
    set states {}
    dict for {pin pair} [sharing_pairs] {
        lappend states {*}$pair
    }
    set count [llength $states]

    set lines [head sharing "dp_carry after its inner node is discharged" {
        "For each output, one evaluation discharges the node between the gate's"
        "series devices, and the next raises only the device above it, so that the"
        "dynamic node shares its charge. The figure of an output is its highest"
        "voltage over that second evaluation, as a share of VDD."
    }]
    lappend lines "Vck ck 0 [clock_pwl $count $short]"
    lappend lines {*}[sources dut [state_levels $states] $short]
    lappend lines "Xdut [ports dut dut_ci dut_ci_n co co_n] dp_carry" {*}[load_lines] ""
    set stop [dict get [cycle $count $short] start]
    lappend lines ".tran 5p [time $stop]" ""

    set index 0
    dict for {pin pair} [sharing_pairs] {
        set times [cycle [expr {$index + 1}] $short]
        incr index 2
        set name [string tolower $pin]
        lappend lines ".meas tran ${name}_peak max v($name)\
            from=[time [dict get $times open]] to=[time [dict get $times fall]]" \
            ".meas tran dp_carry_$name param='${name}_peak/vdd'"
    }
    lappend lines "" ".end"
    join $lines \n
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc bench::write {folder} {
    foreach name {cascade hold glitch sharing} {
        set out [open [file join $folder $name.spice] w]
        puts $out [$name]
        close $out
    }
}

if {[info script] eq $::argv0} {
    bench::write [lindex [concat $argv benches] 0]
}
