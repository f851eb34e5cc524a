# ===========================================================================
# decks.tcl: writes the domino benches of the datapath slices
# ===========================================================================

namespace eval bench {
    # cycle timing in seconds
    variable ramp     50e-12
    variable lag      100e-12
    variable settle   1e-9
    variable short    2e-9
    variable hold     1e-6

    # fall of CKD_MF after CK_MF, in seconds
    variable delay    400e-12

    # sample levels of the cascade, as a share of VDD
    variable high     0.9
    variable low      0.1

    # register input on each sum rail
    variable register 5f

    variable order    {dp_carry dp_mf dp_sum dp_dualrail}
    variable cells    [dict create]
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

# A state gives a value to each field, and the rails that a bench drives
# and the outputs are expressions of the fields. The pins of a static cell
# change only while CK is low and hold through evaluation. Every other cell
# is footless: its rails are low while CK is low and one rail of each pair
# rises during evaluation. Gates lists the inputs of the gate of each
# output, and dynamic its dynamic node. A sharing pair is {discharging
# state, sharing state}, and "every" stands for every ordered pair of
# distinct states. The tag ends the names of a cell's clock, sources and
# instances, so that the benches of all cells share one deck.

# MFZ and MFY come from one dp_mf, so they are never high together. NA sits
# between CI and MFY, NB below MFZ_N, and neither is precharged.
dict set bench::cells dp_carry {
    tag      ""
    static   0
    ports    {MFZ MFZ_N MFY MFY_N CI CI_N CK CO CO_N}
    fields   {MFZ MFY CI}
    states   {{0 0 0} {0 0 1} {0 1 0} {0 1 1} {1 0 0} {1 0 1}}
    rails    {MFZ $MFZ MFZ_N !$MFZ MFY $MFY MFY_N !$MFY CI $CI CI_N !$CI}
    outputs  {CO {$MFZ || $CI && $MFY} CO_N {!($MFZ || $CI && $MFY)}}
    gates    {CO {MFZ CI MFY} CO_N {MFZ_N CI_N MFY_N}}
    dynamic  {CO XA CO_N XB}
    sharing  {{{0 1 0} {0 0 1}} {{1 0 0} {0 1 1}}}
    supplies {vpwr vgnd vpwr vgnd}
}

# A_N and B_N are made inside the slice, so A and B are the only pins. The
# slice ties its own wells, so it has no VPB and VNB.
dict set bench::cells dp_mf {
    tag      _mf
    static   1
    ports    {A B CK MFZ MFZ_N MFY MFY_N}
    fields   {A B}
    states   {{0 0} {0 1} {1 0} {1 1}}
    rails    {A $A B $B}
    outputs  {MFZ {$A && $B} MFZ_N {!($A && $B)} MFY {$A != $B} MFY_N {$A == $B}}
    dynamic  {MFZ XZ MFZ_N XZN MFY XY MFY_N XYN}
    sharing  every
    supplies {vpwr vgnd}
}

# Each branch has CI or CI_N at the top and its MF rail at VGND
dict set bench::cells dp_sum {
    tag      _sum
    static   0
    ports    {MFY MFY_N CI CI_N CK S S_N}
    fields   {MFY CI}
    states   {{0 0} {0 1} {1 0} {1 1}}
    rails    {MFY $MFY MFY_N !$MFY CI $CI CI_N !$CI}
    outputs  {S {$CI != $MFY} S_N {$CI == $MFY}}
    gates    {S {CI MFY_N CI_N MFY} S_N {CI MFY CI_N MFY_N}}
    dynamic  {S XS S_N XSN}
    sharing  {{{0 0} {1 1}} {{1 1} {0 0}} {{1 0} {0 1}} {{0 1} {1 0}}}
    supplies {vpwr vgnd vpwr vgnd}
}

# D comes from a flip-flop and D_N is made inside the slice, so D is the
# only pin, and it moves only while CK is low
dict set bench::cells dp_dualrail {
    tag      _dr
    static   1
    ports    {D CK Q Q_N}
    fields   {D}
    states   {{0} {1}}
    rails    {D $D}
    outputs  {Q {$D} Q_N {!$D}}
    dynamic  {Q XQ Q_N XQN}
    sharing  every
    supplies {vpwr vgnd vpwr vgnd}
}

proc bench::cell {name key} {
    variable cells
    dict get $cells $name $key
}

# Value of field KEY in STATE
proc bench::field {name state key} {
    lindex $state [lsearch -exact [cell $name fields] $key]
}

# {name 0|1} of each of the expressions {name expression} in STATE
proc bench::evaluate {name expressions state} {
    set values [dict create]
    dict for {key expression} $expressions {
        set body [list expr "($expression) ? 1 : 0"]
        dict set values $key [apply [list [cell $name fields] $body] {*}$state]
    }
    return $values
}

proc bench::rail_values {name state} {
    evaluate $name [cell $name rails] $state
}

proc bench::output_values {name state} {
    evaluate $name [cell $name outputs] $state
}

# Outputs that must stay low in a state
proc bench::low_outputs {name state} {
    set low {}
    dict for {pin level} [output_values $name $state] {
        if {!$level} {
            lappend low $pin
        }
    }
    return $low
}

# Inputs of the holding gates that are off in a state
proc bench::off_inputs {name state} {
    set rails [rail_values $name $state]
    set off {}
    foreach output [low_outputs $name $state] {
        foreach pin [dict get [cell $name gates] $output] {
            if {![dict get $rails $pin] && $pin ni $off} {
                lappend off $pin
            }
        }
    }
    return $off
}

# A closed walk through every ordered pair of distinct STATES, each once
proc bench::tour {states} {
    set arcs [dict create]
    foreach from $states {
        dict set arcs $from [lsearch -all -inline -not -exact $states $from]
    }
    set stack [list [lindex $states 0]]
    set walk {}
    while {[llength $stack]} {
        set here [lindex $stack end]
        set ahead [dict get $arcs $here]
        if {[llength $ahead]} {
            dict set arcs $here [lrange $ahead 1 end]
            lappend stack [lindex $ahead 0]
        } else {
            set walk [linsert $walk 0 $here]
            set stack [lrange $stack 0 end-1]
        }
    }
    return $walk
}

# {states, indices of the sharing evaluations} of the sharing bench. A pair
# whose discharging state is the last sharing state follows on from it.
proc bench::sharing_run {name} {
    set pairs [cell $name sharing]
    if {$pairs eq "every"} {
        set walk [tour [cell $name states]]
        set pairs {}
        foreach from [lrange $walk 0 end-1] to [lrange $walk 1 end] {
            lappend pairs [list $from $to]
        }
    }
    set sequence {}
    set sharing  {}
    foreach pair $pairs {
        lassign $pair discharging shared
        if {![llength $sequence] || [lindex $sequence end] ne $discharging} {
            lappend sequence $discharging
        }
        lappend sharing [llength $sequence]
        lappend sequence $shared
    }
    list $sequence $sharing
}

# ---------------------------------------------------------------------------
# Cycle times
# ---------------------------------------------------------------------------

# Times of cycle INDEX when each evaluation lasts LENGTH: start, CK rise,
# evaluation start, input rise, input fall, evaluation end, next start.
# The inputs of a footless cell stay high for LENGTH, from LAG after CK is
# high to LAG before CK falls.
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

# End of the window in which the outputs are judged: the input fall of a
# footless cell, the CK fall of a static one
proc bench::until {name times} {
    dict get $times [expr {[cell $name static] ? "end" : "fall"}]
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

# PWL of a clock over CYCLES evaluations of LENGTH, falling LATE after CK
proc bench::clock_pwl {cycles length {late 0}} {
    variable ramp
    set points {0 0}
    for {set index 0} {$index < $cycles} {incr index} {
        set times [cycle $index $length]
        set end [expr {[dict get $times end] + $late}]
        lappend points [time [dict get $times rise]] 0 \
            [time [dict get $times open]] {{vdd}} \
            [time $end] {{vdd}} \
            [time [expr {$end + $ramp}]] 0
    }
    wrap $points
}

# A PWL level: 0 or an expression in braces
proc bench::level {expression} {
    if {$expression eq "0"} {
        return 0
    }
    return "{$expression}"
}

# Triangle from BASE to PEAK and back, glitch_base_ps wide, starting AT
proc bench::triangle {at base peak} {
    set width {glitch_base_ps*1e-12}
    set from [format %.6e $at]
    list [time $at] [level $base] \
        "{$from+$width/2}" [level $peak] \
        "{$from+$width}" [level $base]
}

# A cycle level is {level} or {level peak}. The second form puts a triangle
# to PEAK on the level at the input rise.

# PWL of a footless input over a list of cycle levels: high for the
# evaluation at a nonzero level
proc bench::pulse_pwl {levels length} {
    variable ramp
    set points {0 0}
    set index 0
    foreach cycle $levels {
        lassign $cycle base peak
        set times [cycle $index $length]
        set input [dict get $times input]
        set fall  [dict get $times fall]
        if {$peak ne ""} {
            lappend points {*}[triangle $input 0 $peak]
        } elseif {$base ne "0"} {
            lappend points [time $input] 0 \
                [time [expr {$input + $ramp}]] [level $base] \
                [time $fall] [level $base] \
                [time [expr {$fall + $ramp}]] 0
        }
        incr index
    }
    wrap $points
}

# PWL of a static pin over a list of cycle levels: each level is reached
# LAG after the start of its cycle, while CK is low, and held
proc bench::step_pwl {levels length} {
    variable ramp
    variable lag
    set before [lindex $levels 0 0]
    set points [list 0 [level $before]]
    set index 0
    foreach cycle $levels {
        lassign $cycle base peak
        set times [cycle $index $length]
        if {$index > 0} {
            set change [expr {[dict get $times start] + $lag}]
            lappend points [time $change] [level $before] \
                [time [expr {$change + $ramp}]] [level $base]
        }
        if {$peak ne ""} {
            lappend points {*}[triangle [dict get $times input] $base $peak]
        }
        set before $base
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

# Source lines of the pins of PREFIX from {pin {cycle levels}}
proc bench::sources {prefix levels length {static 0}} {
    set lines {}
    dict for {pin cycles} $levels {
        set node [string tolower "${prefix}_$pin"]
        if {$static} {
            lappend lines "V$node $node 0 [step_pwl $cycles $length]"
        } else {
            lappend lines "V$node $node 0 [pulse_pwl $cycles $length]"
        }
    }
    return $lines
}

# Cycle levels of the driven pins of a cell over STATES, with ON and OFF
# the levels of a pin or rail that is high or low
proc bench::state_levels {name states {off 0} {on vdd}} {
    set levels [dict create]
    foreach pin [dict keys [cell $name rails]] {
        dict set levels $pin {}
    }
    foreach state $states {
        dict for {pin value} [rail_values $name $state] {
            dict lappend levels $pin [expr {$value ? $on : $off}]
        }
    }
    return $levels
}

# {0|1 ...} of one output of a cell over STATES
proc bench::expected {name output states} {
    lmap state $states {dict get [output_values $name $state] $output}
}

# ---------------------------------------------------------------------------
# Instances and loads
# ---------------------------------------------------------------------------

# Instance X<PREFIX> of a cell, with CK on CLOCK, NODES {pin node} where
# given and every other pin on <prefix>_<pin>
proc bench::instance {prefix name clock {nodes {}}} {
    set line "X$prefix"
    foreach pin [cell $name ports] {
        if {[dict exists $nodes $pin]} {
            append line " [dict get $nodes $pin]"
        } elseif {$pin eq "CK"} {
            append line " $clock"
        } else {
            append line " [string tolower ${prefix}_$pin]"
        }
    }
    append line " [cell $name supplies] $name"
}

# The cell under test, with its outputs on their own names
proc bench::dut {name} {
    set tag [cell $name tag]
    set outputs {}
    foreach pin [dict keys [cell $name dynamic]] {
        dict set outputs $pin [string tolower $pin]
    }
    instance dut$tag $name ck$tag $outputs
}

# Every load is given the evaluation LENGTH and the carries of its
# cycles, which only the load of dp_mf uses.

# A second carry slice that takes CO and CO_N as its carry in, with MFY and
# MFZ_N high, so that it passes both rails on
proc bench::load_dp_carry {length carries} {
    list "Vload_mfy load_mfy 0 {vdd}" \
        "Vload_mfz_n load_mfz_n 0 {vdd}" \
        "Vload_mfz load_mfz 0 0" \
        "Vload_mfy_n load_mfy_n 0 0" \
        [instance load dp_carry ck {CI co CI_N co_n}]
}

# The register input and wire on each rail
proc bench::load_dp_sum {length carries} {
    variable register
    list "Cload_sum_s s vgnd $register" "Cload_sum_s_n s_n vgnd $register"
}

# The fanout in the macro: a dp_carry on all four MF rails and a dp_sum on
# MFY and MFY_N, both on CKD_MF, with their CI high in the cycles of
# CARRIES that are 1 and CI_N high in the others
proc bench::load_dp_mf {length carries} {
    variable delay
    set levels [dict create CI {} CI_N {}]
    foreach carry $carries {
        dict lappend levels CI   [expr {$carry ? "vdd" : 0}]
        dict lappend levels CI_N [expr {$carry ? 0 : "vdd"}]
    }
    set rails {MFZ mfz MFZ_N mfz_n MFY mfy MFY_N mfy_n CI load_mf_ci CI_N load_mf_ci_n}
    set carry [dict merge $rails {CO load_mf_co CO_N load_mf_co_n}]
    set sum   [dict merge $rails {S load_mf_s S_N load_mf_s_n}]
    concat [list "Vckd_mf ckd_mf 0 [clock_pwl [llength $carries] $length $delay]"] \
        [sources load_mf $levels $length] \
        [list [instance load_mf_carry dp_carry ckd_mf $carry] \
            [instance load_mf_sum dp_sum ckd_mf $sum]]
}

# The fanout of c4 in adder8: the carry in of a dp_carry and a dp_sum,
# both on CKD_DR, with MFY and MFZ_N high, so that the dp_carry passes
# both rails on
proc bench::load_dp_dualrail {length carries} {
    variable delay
    set rails {MFZ load_dr_mfz MFZ_N load_dr_mfz_n MFY load_dr_mfy MFY_N load_dr_mfy_n
               CI q CI_N q_n}
    list "Vckd_dr ckd_dr 0 [clock_pwl [llength $carries] $length $delay]" \
        "Vload_dr_mfy load_dr_mfy 0 {vdd}" \
        "Vload_dr_mfz_n load_dr_mfz_n 0 {vdd}" \
        "Vload_dr_mfz load_dr_mfz 0 0" \
        "Vload_dr_mfy_n load_dr_mfy_n 0 0" \
        [instance load_dr_carry dp_carry ckd_dr $rails] \
        [instance load_dr_sum dp_sum ckd_dr $rails]
}

# A dp_carry that makes CI and CI_N of the cell under test from CARRIES:
# MFZ makes its CO, MFZ_N with MFY_N its CO_N
proc bench::driver {name carries length} {
    set tag [cell $name tag]
    set levels [dict create MFZ {} MFZ_N {} MFY {} MFY_N {}]
    foreach carry $carries {
        dict lappend levels MFZ   [expr {$carry ? "vdd" : 0}]
        dict lappend levels MFZ_N [expr {$carry ? 0 : "vdd"}]
        dict lappend levels MFY   0
        dict lappend levels MFY_N [expr {$carry ? 0 : "vdd"}]
    }
    set prefix drv$tag
    concat [list "V${prefix}_ci ${prefix}_ci 0 0" "V${prefix}_ci_n ${prefix}_ci_n 0 0"] \
        [sources $prefix $levels $length] \
        [list [instance $prefix dp_carry ck$tag [list CO dut${tag}_ci CO_N dut${tag}_ci_n]]]
}

# ---------------------------------------------------------------------------
# Deck frame
# ---------------------------------------------------------------------------

# A part is one cell's bench: its cycle count and length, source and
# instance lines, measures and stop time. Each bench takes the cells whose
# parts it holds, dp_carry alone where none are given, which is what the
# keeper study of dp_carry reads; the committed decks hold every cell.

proc bench::part {name count length lines measures stop} {
    dict create name $name count $count length $length lines $lines \
        measures $measures stop $stop
}

# Deck of the parts of CELLS
proc bench::deck {bench title about cells parts step {options ""}} {
    set lines [list "* Domino $bench bench of [join $cells {, }]" \
        "* ===========================================================================" \
        "* $bench.spice: $title" \
        "* Generated by benches/decks.tcl; do not edit." \
        "* ==========================================================================="]
    foreach line $about {
        lappend lines [string trimright "* $line"]
    }
    lappend lines "" "Vpwr vpwr 0 {vdd}" "Vgnd vgnd 0 0"

    set stop 0
    foreach part $parts {
        set name [dict get $part name]
        set tag  [cell $name tag]
        set clock [clock_pwl [dict get $part count] [dict get $part length]]
        lappend lines "" "* $name" "Vck$tag ck$tag 0 $clock" {*}[dict get $part lines]
        set stop [expr {max($stop, [dict get $part stop])}]
    }
    lappend lines "" [string trimright ".tran $step [time $stop] $options"]

    foreach part $parts {
        lappend lines "" {*}[dict get $part measures]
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

# Figure lines <cell>_<output> = FUNCTION of the names {output {names}}.
# An output that never rises above the high sample level in the run makes a
# least 0 and adds 1 to a highest, because a floating output reads 0 V.
proc bench::figures {name function found} {
    variable high
    set lines {}
    dict for {pin names} $found {
        set node  [string tolower $pin]
        set value "[nested $function $names]/vdd"
        if {$function eq "min"} {
            append value "*(${node}_top > $high*vdd)"
        } else {
            append value "+(${node}_top < $high*vdd)"
        }
        lappend lines ".meas tran ${node}_top max v($node)" \
            ".meas tran ${name}_$node param='$value'"
    }
    return $lines
}

# ---------------------------------------------------------------------------
# Cascade: every state between a driver and a load
# ---------------------------------------------------------------------------

proc bench::cascade {{cells dp_carry}} {
    deck cascade "domino slices between drivers and loads" {
        "Each cell runs its own cascade on its own clock, side by side."
        ""
        "dp_carry steps through the six legal states of (MFZ, MFY, CI). A driving"
        "dp_carry makes CI and CI_N, and a loading dp_carry passes CO and CO_N on."
        ""
        "dp_mf steps through the four states of (A, B), first with the CI of its"
        "loads low and then high. A and B change 100 ps after CK_MF is low and"
        "hold through evaluation. The load is the fanout of dp_mf in adder8, a"
        "dp_carry on all four MF rails and a dp_sum on MFY and MFY_N, both on"
        "CKD_MF. CKD_MF rises with CK_MF and falls 400 ps after it, later than the"
        "MF rails fall, so that no footless load precharges while an MF rail is"
        "still high."
        ""
        "dp_sum steps through the four states of (MFY, CI), with CI and CI_N from a"
        "driving dp_carry. S and S_N each carry 5 fF, which stands for the D input"
        "of a register flip-flop (1.7 fF on sky130_fd_sc_hd__dfxtp_1) and a short"
        "met3 wire."
        ""
        "dp_dualrail takes D low, high and low again, changing 100 ps after CK_DR"
        "is low and holding through evaluation. Its load is the fanout of c4 in"
        "adder8, the carry in of a dp_carry and a dp_sum on CKD_DR, which falls"
        "400 ps after CK_DR."
        ""
        "A vector is wrong when an output of the cell under test or of a load is"
        "on the wrong side of 0.9 VDD or 0.1 VDD 150 ps before CK starts to fall"
        "(as the inputs of a footless cell start to fall) or as its own clock"
        "starts to fall, or above 0.1 VDD at the end of the precharge that follows."
    } $cells [lmap name $cells {cascade_$name}] 5p
}

# A check is {node, 0|1 of each vector, delay of its clock after CK}

# Cascade of a footless cell over its states: a driving dp_carry makes CI
# and CI_N, and FOLLOWERS {output node} are load outputs that take the
# level of an output
proc bench::cascade_footless {name followers} {
    variable short
    set tag     [cell $name tag]
    set states  [cell $name states]
    set carries [lmap state $states {field $name $state CI}]
    set pins    [state_levels $name $states]
    dict unset pins CI
    dict unset pins CI_N
    set lines [concat [driver $name $carries $short] [sources dut$tag $pins $short] \
        [list [dut $name]] [load_$name $short $carries]]

    set checks {}
    foreach pin [dict keys [cell $name dynamic]] {
        set levels [expected $name $pin $states]
        lappend checks [list [string tolower $pin] $levels 0]
        if {[dict exists $followers $pin]} {
            lappend checks [list [dict get $followers $pin] $levels 0]
        }
    }
    cascade_part $name $lines $checks
}

proc bench::cascade_dp_carry {} {
    cascade_footless dp_carry {CO load_co CO_N load_co_n}
}

proc bench::cascade_dp_sum {} {
    cascade_footless dp_sum {}
}

# {states, carries of the loads} of the dp_mf cascade: every state with CI
# of the loads low, then every state with CI high
proc bench::mf_vectors {} {
    set vectors {}
    set carries {}
    foreach carry {0 1} {
        foreach state [cell dp_mf states] {
            lappend vectors $state
            lappend carries $carry
        }
    }
    list $vectors $carries
}

proc bench::cascade_dp_mf {} {
    variable short
    variable delay
    lassign [mf_vectors] vectors carries
    set lines [concat [sources dut_mf [state_levels dp_mf $vectors] $short 1] \
        [list [dut dp_mf]] [load_dp_mf $short $carries]]

    set checks {}
    foreach pin {MFZ MFZ_N MFY MFY_N} {
        lappend checks [list [string tolower $pin] [expected dp_mf $pin $vectors] 0]
    }
    set carry_states {}
    set sum_states {}
    foreach state $vectors carry $carries {
        set mf [output_values dp_mf $state]
        lappend carry_states [list [dict get $mf MFZ] [dict get $mf MFY] $carry]
        lappend sum_states [list [dict get $mf MFY] $carry]
    }
    foreach pin {CO CO_N} {
        set node load_mf_[string tolower $pin]
        lappend checks [list $node [expected dp_carry $pin $carry_states] $delay]
    }
    foreach pin {S S_N} {
        set node load_mf_[string tolower $pin]
        lappend checks [list $node [expected dp_sum $pin $sum_states] $delay]
    }
    cascade_part dp_mf $lines $checks
}

# Samples of every check in every vector, the wrong vectors and their count
# D low, high and low again, so that each output rises and D moves both
# ways; the load dp_carry's outputs follow Q and Q_N
proc bench::cascade_dp_dualrail {} {
    variable short
    variable delay
    set vectors {{0} {1} {0}}
    set lines [concat [sources dut_dr [state_levels dp_dualrail $vectors] $short 1] \
        [list [dut dp_dualrail]] [load_dp_dualrail $short [lrepeat [llength $vectors] 0]]]

    set checks {}
    foreach pin {Q Q_N} node {load_dr_carry_co load_dr_carry_co_n} {
        set levels [expected dp_dualrail $pin $vectors]
        lappend checks [list [string tolower $pin] $levels 0]
        lappend checks [list $node $levels $delay]
    }
    cascade_part dp_dualrail $lines $checks
}

proc bench::cascade_part {name lines checks} {
    variable short
    variable high
    variable low
    variable ramp
    set tag   [cell $name tag]
    set count [llength [lindex $checks 0 1]]

    set measures {}
    set wrong {}
    for {set index 0} {$index < $count} {incr index} {
        set times  [cycle $index $short]
        set after  [cycle [expr {$index + 1}] $short]
        set vector [expr {$index + 1}]
        set terms {}
        foreach check $checks {
            lassign $check node levels late
            set level [lindex $levels $index]
            set held [expr {[dict get $times end] + $late}]
            foreach {key at} [list "" [dict get $times fall] _held $held] {
                set value "${node}${key}_$vector"
                lappend measures ".meas tran $value find v($node) at=[time $at]"
                if {$level} {
                    lappend terms "($value < $high*vdd)"
                } else {
                    lappend terms "($value > $low*vdd)"
                }
            }
            set idle "${node}_idle_$vector"
            lappend measures ".meas tran $idle find v($node) at=[time [dict get $after rise]]"
            lappend terms "($idle > $low*vdd)"
        }
        lappend measures ".meas tran wrong${tag}_$vector param='([join $terms +]) > 0'"
        lappend wrong "wrong${tag}_$vector"
    }
    lappend measures ".meas tran ${name}_errors param='[join $wrong +]'"
    set stop [expr {[dict get [cycle $count $short] rise] + $ramp}]
    part $name $count $short $lines $measures $stop
}

# ---------------------------------------------------------------------------
# Hold: every state through a 1 us evaluation with the off inputs at noise
# ---------------------------------------------------------------------------

proc bench::hold {{cells dp_carry}} {
    deck hold "domino keepers through a long evaluation" {
        "Every state of each cell in turn, each held for 1 us. The on rails of"
        "dp_carry and dp_sum sit at VDD and their off rails at noise times VDD."
        "A pin of dp_mf or dp_dualrail that is low sits at noise times VDD and one"
        "that is high at (1 - noise) times VDD, since A_N, B_N and D_N are made"
        "inside the slice."
        "Each cell has the load of the cascade, and the loads of dp_mf have CI"
        "low. The figure of an output is the least voltage of its dynamic node,"
        "over the evaluations in which the output must stay low, as a share of"
        "VDD. An output that never rises above 0.9 VDD makes the figure 0."
    } $cells [lmap name $cells {hold_part $name}] 10p "0 1n"
}

proc bench::hold_part {name} {
    variable hold
    set tag    [cell $name tag]
    set static [cell $name static]
    set states [cell $name states]
    set count  [llength $states]
    if {$static} {
        set levels [state_levels $name $states noise*vdd (1-noise)*vdd]
    } else {
        set levels [state_levels $name $states noise*vdd vdd]
    }
    set lines [concat [sources dut$tag $levels $hold $static] [list [dut $name]] \
        [load_$name $hold [lrepeat $count 0]]]

    set measures {}
    set least [dict create]
    set index 0
    foreach state $states {
        set times [cycle $index $hold]
        incr index
        foreach pin [low_outputs $name $state] {
            set node [string tolower [dict get [cell $name dynamic] $pin]]
            lappend measures ".meas tran ${node}_$index min v(xdut$tag.$node)\
                from=[time [dict get $times open]] to=[time [until $name $times]]"
            dict lappend least $pin ${node}_$index
        }
    }
    lappend measures {*}[figures $name min $least]
    part $name $count $hold $lines $measures [dict get [cycle $count $hold] start]
}

# ---------------------------------------------------------------------------
# Glitch: a triangle on one input at a time while an output must stay low
# ---------------------------------------------------------------------------

proc bench::glitch {{cells dp_carry}} {
    deck glitch "domino slices against a glitch on one input" {
        "A triangle with a base of glitch_base_ps starts 100 ps after CK is high."
        "In dp_carry and dp_sum it rises from 0 to glitch_peak times VDD on each"
        "off input of the gate that must stay low, one input at a time, in every"
        "state. In dp_mf and dp_dualrail it moves each pin in turn by glitch_peak"
        "times VDD away from its level, in every state: a low pin rises to"
        "glitch_peak times VDD and a high pin falls to (1 - glitch_peak) times"
        "VDD. Each cell has the load of the cascade, and the loads of dp_mf have"
        "CI low. The figure of an output is its highest voltage over the"
        "evaluations in which it must stay low, as a share of VDD, plus 1 if it"
        "never rises above 0.9 VDD."
    } $cells [lmap name $cells {glitch_part $name}] 5p
}

# {state, glitched pin} of each evaluation: every off input of the holding
# gates of a footless cell, every pin of a static one
proc bench::glitch_cases {name} {
    set cases {}
    foreach state [cell $name states] {
        if {[cell $name static]} {
            set pins [dict keys [cell $name rails]]
        } else {
            set pins [off_inputs $name $state]
        }
        foreach pin $pins {
            lappend cases [list $state $pin]
        }
    }
    return $cases
}

proc bench::glitch_part {name} {
    variable short
    set tag   [cell $name tag]
    set cases [glitch_cases $name]
    set count [llength $cases]

    set levels [dict create]
    foreach pin [dict keys [cell $name rails]] {
        dict set levels $pin {}
    }
    foreach case $cases {
        lassign $case state glitched
        dict for {pin value} [rail_values $name $state] {
            if {$pin ne $glitched} {
                dict lappend levels $pin [expr {$value ? "vdd" : 0}]
            } elseif {$value} {
                dict lappend levels $pin {vdd (1-glitch_peak)*vdd}
            } else {
                dict lappend levels $pin {0 glitch_peak*vdd}
            }
        }
    }
    set lines [concat [sources dut$tag $levels $short [cell $name static]] \
        [list [dut $name]] [load_$name $short [lrepeat $count 0]]]

    set measures {}
    set highest [dict create]
    set index 0
    foreach case $cases {
        set times [cycle $index $short]
        incr index
        foreach pin [low_outputs $name [lindex $case 0]] {
            set node [string tolower $pin]
            lappend measures ".meas tran ${node}_$index max v($node)\
                from=[time [dict get $times open]] to=[time [until $name $times]]"
            dict lappend highest $pin ${node}_$index
        }
    }
    lappend measures {*}[figures $name max $highest]
    part $name $count $short $lines $measures [dict get [cycle $count $short] start]
}

# ---------------------------------------------------------------------------
# Sharing: discharge an inner node, then turn on the device above it alone
# ---------------------------------------------------------------------------

proc bench::sharing {{cells dp_carry}} {
    deck sharing "domino slices after an inner node is discharged" {
        "A pair of evaluations first discharges the node between a branch's"
        "series devices and then turns on only the device above it, so that the"
        "dynamic node shares its charge."
        ""
        "dp_carry: NA and then CI above it for CO, NB and then MFZ_N for CO_N."
        "dp_sum, states of (MFY, CI): 00 to 11 and 11 to 00 for S, 10 to 01 and"
        "01 to 10 for S_N."
        "dp_mf: one walk of 13 evaluations through every ordered pair of"
        "distinct states of (A, B), with A and B changing only while CK_MF is low."
        "dp_dualrail: D low to high and high to low, changing only while CK_DR is"
        "low."
        ""
        "Each cell has the load of the cascade, and the loads of dp_mf have CI"
        "low. The figure of an output is its highest voltage over the second"
        "evaluations of the pairs in which it must stay low, as a share of VDD,"
        "plus 1 if it never rises above 0.9 VDD."
    } $cells [lmap name $cells {sharing_part $name}] 5p
}

proc bench::sharing_part {name} {
    variable short
    set tag [cell $name tag]
    lassign [sharing_run $name] sequence sharing
    set count [llength $sequence]
    set lines [concat [sources dut$tag [state_levels $name $sequence] $short [cell $name static]] \
        [list [dut $name]] [load_$name $short [lrepeat $count 0]]]

    set measures {}
    set highest [dict create]
    foreach index $sharing {
        set times [cycle $index $short]
        set evaluation [expr {$index + 1}]
        foreach pin [low_outputs $name [lindex $sequence $index]] {
            set node [string tolower $pin]
            lappend measures ".meas tran ${node}_$evaluation max v($node)\
                from=[time [dict get $times open]] to=[time [until $name $times]]"
            dict lappend highest $pin ${node}_$evaluation
        }
    }
    lappend measures {*}[figures $name max $highest]
    part $name $count $short $lines $measures [dict get [cycle $count $short] start]
}

# ---------------------------------------------------------------------------
# Clock order: dp_clkdrv driving the columns of eight bit rows
# ---------------------------------------------------------------------------

namespace eval bench {
    # one 200 MHz cycle: CLK falls (evaluation), then rises (precharge)
    variable clock_low   1e-9
    variable clock_high  3.5e-9
    variable clock_stop  6e-9
    variable clock_edge  80e-12

    # column wire of each clock, at the sky130hd platform's RC per um: a
    # met3 run from the driver to the column top, then met2 down the rows
    variable run_r  23.5
    variable run_c  32.2e-15
    variable row_r  3.64
    variable row_c  0.556e-15

    # A and B of each bit row, bottom up
    variable clock_rows {{1 0} {1 1} {0 0} {0 1} {1 0} {1 1} {0 0} {0 1}}
}

# Wire lines of a column from NODE_drv down the rows: a pi section for the
# run to row 8 and one for each row below it
proc bench::column {node} {
    variable run_r
    variable run_c
    variable row_r
    variable row_c
    set half_run [format %.4g [expr {$run_c / 2}]]
    set half_row [format %.4g [expr {$row_c / 2}]]
    set lines [list "R${node}_run ${node}_drv ${node}_8 $run_r" \
        "C${node}_run_a ${node}_drv 0 $half_run" "C${node}_run_b ${node}_8 0 $half_run"]
    for {set row 8} {$row > 0} {incr row -1} {
        set below [expr {$row - 1}]
        lappend lines "R${node}_$below ${node}_$row ${node}_$below $row_r" \
            "C${node}_${below}_a ${node}_$row 0 $half_row" \
            "C${node}_${below}_b ${node}_$below 0 $half_row"
    }
    return $lines
}

# Levels {MFZ MFZ_N MFY MFY_N CO CO_N S S_N} of a bit row with carry in CI
proc bench::bit_levels {a b ci} {
    set mfz [expr {$a && $b}]
    set mfy [expr {$a != $b}]
    set co  [expr {$mfz || ($ci && $mfy)}]
    set s   [expr {$ci != $mfy}]
    list $mfz [expr {!$mfz}] $mfy [expr {!$mfy}] $co [expr {!$co}] $s [expr {!$s}]
}

proc bench::clock_order {} {
    variable clock_low
    variable clock_high
    variable clock_stop
    variable clock_edge
    variable clock_rows
    variable register

    set lines [list "* Clock order bench of dp_clkdrv" \
        "* ===========================================================================" \
        "* clock.spice: column clocks against the footed and footless gates" \
        "* Generated by benches/decks.tcl; do not edit." \
        "* ===========================================================================" \
        "* dp_clkdrv sits in row 8 and drives CK and CKD down the columns of eight" \
        "* bit rows, each a dp_mf on CK and a dp_carry and a dp_sum on CKD, with a" \
        "* dp_dualrail on CK in row 8 that makes the carry in of row 0 from D high." \
        "* Each clock runs 150 um of met3 to row 8 and 4.08 um of met2 a row, at" \
        "* the sky130hd platform's RC per um. A and B take 10, 11, 00 and 01 up" \
        "* the rows, twice, so that every MF, carry and sum rail rises somewhere." \
        "* Each sum rail and the last carry carry 5 fF for a register input." \
        "*" \
        "* CLK falls at 1 ns and rises at 3.5 ns, with 80 ps edges. Times are 50 %" \
        "* crossings after CLK rises. mf_fall_ps is the latest fall of a footed" \
        "* output that was high, ckd_fall_ps the earliest fall of CKD at a" \
        "* dp_carry, and order_ps their difference, the time for which every" \
        "* footless gate stays in evaluation after its inputs have precharged." \
        "* valid_ps is the earliest fall of a footless output that was high: the" \
        "* time for which the outputs that the registers capture stay valid."]
    lappend lines "" "Vpwr vpwr 0 {vdd}" "Vgnd vgnd 0 0"

    # clock and driver
    set edge [time $clock_edge]
    set low  [time $clock_low]
    set high [time $clock_high]
    lappend lines "" "* clock driver in row 8" \
        "Vclk clk 0 pwl(0 {vdd} $low {vdd} [time [expr {$clock_low + $clock_edge}]] 0\
            $high 0 [time [expr {$clock_high + $clock_edge}]] {vdd})" \
        "Xdrv clk ck_drv ckd_drv vpwr vgnd dp_clkdrv" \
        {*}[column ck] {*}[column ckd] \
        "Vd d 0 {vdd}" \
        "Xdualrail d ck_8 q q_n vpwr vgnd vpwr vgnd dp_dualrail"

    # bit rows
    set footed {q}
    set footless {}
    set ci 1
    set carry_in {q q_n}
    set row 0
    foreach operands $clock_rows {
        lassign $operands a b
        lassign [bit_levels $a $b $ci] mfz mfz_n mfy mfy_n co co_n s s_n
        set mf [list mf${row}_mfz mf${row}_mfz_n mf${row}_mfy mf${row}_mfy_n]
        lassign $carry_in cin cin_n
        set carry [list carry${row}_co carry${row}_co_n]
        set sum   [list sum${row}_s sum${row}_s_n]
        lappend lines "" "* bit row $row: A = $a, B = $b, carry in $ci" \
            "Va$row a$row 0 [expr {$a ? "{vdd}" : 0}]" \
            "Vb$row b$row 0 [expr {$b ? "{vdd}" : 0}]" \
            "Xmf$row a$row b$row ck_$row [join $mf] vpwr vgnd dp_mf" \
            "Xcarry$row [join $mf] $cin $cin_n ckd_$row [join $carry] vpwr vgnd vpwr vgnd dp_carry" \
            "Xsum$row [lindex $mf 2] [lindex $mf 3] $cin $cin_n ckd_$row [join $sum]\
                vpwr vgnd vpwr vgnd dp_sum" \
            "Csum${row}_s [lindex $sum 0] 0 $register" "Csum${row}_s_n [lindex $sum 1] 0 $register"
        foreach node $mf level [list $mfz $mfz_n $mfy $mfy_n] {
            if {$level} {
                lappend footed $node
            }
        }
        foreach node [concat $carry $sum] level [list $co $co_n $s $s_n] {
            if {$level} {
                lappend footless $node
            }
        }
        set ci $co
        set carry_in $carry
        incr row
    }
    lappend lines "Ccarry_co [lindex $carry_in 0] 0 $register" \
        "Ccarry_co_n [lindex $carry_in 1] 0 $register"

    lappend lines "" ".tran 2p [time $clock_stop]" ""

    # Every crossing is taken after CLK falls, so that a rail that never
    # rose has no falling edge to find and its measure fails
    set after "td=$low"
    lappend lines ".meas tran clk_rise when v(clk)='vdd/2' rise=1 $after"
    set names {}
    foreach node $footed {
        lappend lines ".meas tran ${node}_fall when v($node)='vdd/2' fall=1 $after"
        lappend names ${node}_fall
    }
    set mf_fall [nested max $names]
    set names {}
    for {set row 0} {$row < [llength $clock_rows]} {incr row} {
        lappend lines ".meas tran ckd${row}_fall when v(ckd_$row)='vdd/2' fall=1 $after"
        lappend names ckd${row}_fall
    }
    set ckd_fall [nested min $names]
    set names {}
    foreach node $footless {
        lappend lines ".meas tran ${node}_fall when v($node)='vdd/2' fall=1 $after"
        lappend names ${node}_fall
    }
    set valid [nested min $names]
    lappend lines ".meas tran mf_fall_ps param='($mf_fall - clk_rise)*1e12'" \
        ".meas tran ckd_fall_ps param='($ckd_fall - clk_rise)*1e12'" \
        ".meas tran order_ps param='ckd_fall_ps - mf_fall_ps'" \
        ".meas tran valid_ps param='($valid - clk_rise)*1e12'" "" ".end"
    join $lines \n
}

# ---------------------------------------------------------------------------
# dp_carry alone, as the keeper study reads it
# ---------------------------------------------------------------------------

namespace eval bench {
    variable inputs  [dict keys [cell dp_carry rails]]
    variable dynamic [cell dp_carry dynamic]
}

proc bench::states {} {
    cell dp_carry states
}

proc bench::rails {state} {
    rail_values dp_carry $state
}

proc bench::holding {state} {
    lindex [low_outputs dp_carry $state] 0
}

# Nodes of a dp_carry instance in port order, with the carry in and out on
# the nodes given
proc bench::ports {prefix {ci ""} {ci_n ""} {co ""} {co_n ""}} {
    set nodes {}
    foreach pin {CI CI_N CO CO_N} node [list $ci $ci_n $co $co_n] {
        if {$node ne ""} {
            dict set nodes $pin $node
        }
    }
    lrange [instance $prefix dp_carry ck $nodes] 1 end-1
}

proc bench::load_lines {} {
    load_dp_carry 0 {}
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc bench::write {folder} {
    variable order
    foreach name {cascade hold glitch sharing} {
        set out [open [file join $folder $name.spice] w]
        puts $out [$name $order]
        close $out
    }
    set out [open [file join $folder clock.spice] w]
    puts $out [clock_order]
    close $out
}

if {[info script] eq $::argv0} {
    bench::write [lindex [concat $argv benches] 0]
}
