# ===========================================================================
# chain.tcl: eight-bit ripple-carry chains of dp_carry and kit cells
# ===========================================================================

namespace eval chain {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

if {[info commands char::read_corners] eq ""} {
    source [file join $chain::root char setup.tcl]
}
if {[info commands char::run_decks] eq ""} {
    source [file join $chain::root char jobs.tcl]
}
if {[info commands char::pwl] eq ""} {
    source [file join $chain::root char decks.tcl]
}
if {[info commands bench::cycle] eq ""} {
    source [file join $chain::root benches decks.tcl]
}

namespace eval chain {
    variable limits      [file join $root signoff datapath.limits.toml]
    variable extracted   [file join $root build extracted]
    variable sum_netlist [file join $extracted dp_sum.spice]

    # Cycle times in ns. Each cycle starts as CK rises, and CK is high for
    # the evaluation and low for the precharge. The inputs fall before CK
    # by the CKD delay of the domino benches, so that no footless gate
    # precharges against a high input.
    variable lead        1.0
    variable evaluate    5.0
    variable precharge   5.0
    variable mf_rise     0.1
    variable carry_rise  0.2
    variable late        [expr {$::bench::delay * 1e9}]
    variable ramp        [expr {$::bench::ramp * 1e9}]

    # The kit chains hold each carry-in level longer, because the fa_1
    # carry falls about 0.66 ns a bit at ss, which is over 5 ns for the
    # eight bits.
    variable kit_half    10.0

    variable bits        8
    variable sum_load    2e-15

    # Thresholds in fractions of VDD. An output has precharged once it is
    # below fallen.
    variable delay_level $::char::delay_level
    variable slew_low    $::char::slew_low
    variable slew_high   $::char::slew_high
    variable fallen      0.1

    # Kit cells in propagate: the carry input and output, and the inputs
    # held high and low. With A high and B low the carry path of maj3_1 is
    # C, and the SUM output of fa_1 is left open.
    variable kit_cells {
        sky130_fd_sc_hd__fa_1   {in CIN out COUT high A low B}
        sky130_fd_sc_hd__maj3_1 {in C   out X    high A low B}
    }
}

# ---------------------------------------------------------------------------
# Deck parts
# ---------------------------------------------------------------------------

proc chain::corner {name} {
    variable limits
    char::find_corner $limits $name
}

proc chain::short_name {cell} {
    string map {sky130_fd_sc_hd__ ""} $cell
}

proc chain::seconds {ns} {
    format %.6g [expr {$ns * 1e-9}]
}

proc chain::volts {corner share} {
    format %.6g [expr {$share * [dict get $corner vdd]}]
}

# Start of cycle INDEX, from 0, as CK starts to rise
proc chain::cycle_start {index} {
    variable lead
    variable evaluate
    variable precharge
    expr {$lead + $index * ($evaluate + $precharge)}
}

# PWL of an input that rises AT ns into each cycle of INDICES and falls
# before CK does
proc chain::input_pwl {corner indices at} {
    variable evaluate
    variable late
    variable ramp
    set edges {}
    foreach index $indices {
        set start [cycle_start $index]
        lappend edges [list [expr {$start + $at}] 1 $ramp] \
            [list [expr {$start + $evaluate - $late}] 0 $ramp]
    }
    return "pwl([join [char::pwl $edges [dict get $corner vdd]]])"
}

proc chain::clock_pwl {corner indices} {
    variable evaluate
    variable ramp
    set edges {}
    foreach index $indices {
        set start [cycle_start $index]
        lappend edges [list $start 1 $ramp] [list [expr {$start + $evaluate}] 0 $ramp]
    }
    return "pwl([join [char::pwl $edges [dict get $corner vdd]]])"
}

# Title, models, netlists and the two supplies. The chain cells run on
# vchain and the load cells on vload, so that vchain's charge is the
# chain's own.
proc chain::header {title corner netlists} {
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set vdd [dict get $corner vdd]
    set lines [list "* $title" "* written by benches/chain.tcl; do not edit"]
    lappend lines ".lib \"$::env(PDK_ROOT)/$::env(PDK)/$char::kit_lib\" [dict get $corner process]"
    foreach netlist $netlists {
        lappend lines ".include \"[file normalize $netlist]\""
    }
    lappend lines ".option seed=1" ".temp [dict get $corner temp]"
    lappend lines ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 abstol=1e-13" ""
    lappend lines "vchain vdd_chain 0 $vdd" "vload vdd_load 0 $vdd"
    return $lines
}

# Instance line of CELL with each of PORTS on its node in NODES, every
# node on a port
proc chain::instance {name cell ports nodes} {
    foreach port [dict keys $nodes] {
        if {$port ni $ports} {
            error "$cell has no port $port"
        }
    }
    set line [list x$name]
    foreach port $ports {
        if {![dict exists $nodes $port]} {
            error "$cell: no node for port $port"
        }
        lappend line [dict get $nodes $port]
    }
    join [concat $line $cell]
}

# ---------------------------------------------------------------------------
# Measure names
# ---------------------------------------------------------------------------

# Rail of the dp_carry chain that evaluates in cycle C, 1 or 2, and the
# one that stays low
proc chain::rail {cycle} {
    lindex {{} CO CO_N} $cycle
}

proc chain::quiet_rail {cycle} {
    lindex {{} CO_N CO} $cycle
}

proc chain::carry_names {} {
    variable bits
    set names {}
    foreach cycle {1 2} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend names rise${cycle}_$bit fall${cycle}_$bit quiet${cycle}_$bit
            if {$bit < $bits - 1} {
                lappend names slew${cycle}_$bit
            }
        }
        lappend names ckfall$cycle charge$cycle
    }
    return $names
}

# Crossing measures of the dp_carry chain, each with what its failure means
proc chain::carry_crossings {} {
    variable bits
    set crossings [dict create]
    foreach cycle {1 2} {
        set rail [rail $cycle]
        for {set bit 0} {$bit < $bits} {incr bit} {
            dict set crossings rise${cycle}_$bit \
                "the chain does not propagate: $rail of bit $bit never crosses 50 % in cycle $cycle"
            dict set crossings fall${cycle}_$bit \
                "$rail of bit $bit never falls to 10 % in the precharge of cycle $cycle"
        }
    }
    return $crossings
}

proc chain::kit_names {} {
    variable bits
    set names {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend names rise_$bit fall_$bit
    }
    lappend names charge
}

proc chain::kit_crossings {} {
    variable bits
    set crossings [dict create]
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set crossings rise_$bit "the chain does not propagate: the carry out of bit $bit never rises through 50 %"
        dict set crossings fall_$bit "the chain does not propagate: the carry out of bit $bit never falls through 50 %"
    }
    return $crossings
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Eight extracted dp_carry in a ripple, every bit in propagate. Each carry
# net drives the next dp_carry and a dp_sum, and bit 7 drives one more of
# each as load. Cycle 1 raises CI of bit 0 and cycle 2 CI_N.
proc chain::carry_deck {corner carry_netlist sum_netlist} {
    variable bits
    variable evaluate
    variable precharge
    variable mf_rise
    variable carry_rise
    variable sum_load
    variable delay_level
    variable slew_low
    variable slew_high
    variable fallen
    set carry_ports [char::read_netlist $carry_netlist dp_carry]
    set sum_ports [char::read_netlist $sum_netlist dp_sum]
    set corner [corner $corner]
    set period [expr {$evaluate + $precharge}]
    set stop [cycle_start 2]

    set lines [header "dp_carry chain of $bits bits at [dict get $corner name]" $corner \
        [list $carry_netlist $sum_netlist]]
    lappend lines "vck ck 0 [clock_pwl $corner {0 1}]"
    lappend lines "vmfy mfy 0 [input_pwl $corner {0 1} $mf_rise]"
    lappend lines "vmfz_n mfz_n 0 [input_pwl $corner {0 1} $mf_rise]"
    lappend lines "vci ci 0 [input_pwl $corner 0 $carry_rise]"
    lappend lines "vci_n ci_n 0 [input_pwl $corner 1 $carry_rise]" ""

    # Chain and its loads
    for {set bit 0} {$bit <= $bits} {incr bit} {
        set supply [expr {$bit < $bits ? "vdd_chain" : "vdd_load"}]
        set ci   [expr {$bit ? "co_[expr {$bit - 1}]" : "ci"}]
        set ci_n [expr {$bit ? "co_n_[expr {$bit - 1}]" : "ci_n"}]
        lappend lines [instance carry_$bit dp_carry $carry_ports [dict create \
            MFZ 0 MFZ_N mfz_n MFY mfy MFY_N 0 CI $ci CI_N $ci_n CK ck CO co_$bit CO_N co_n_$bit \
            VPWR $supply VGND 0 VPB $supply VNB 0]]
        if {$bit > 0} {
            lappend lines [instance sum_$bit dp_sum $sum_ports [dict create \
                MFY mfy MFY_N 0 CI $ci CI_N $ci_n CK ck S s_$bit S_N s_n_$bit \
                VPWR vdd_load VGND 0 VPB vdd_load VNB 0]]
            lappend lines "cs_$bit s_$bit 0 $sum_load" "cs_n_$bit s_n_$bit 0 $sum_load"
        }
    }
    lappend lines "" ".[char::tran_line $stop]"

    # Measures
    set half [volts $corner $delay_level]
    set low  [volts $corner $slew_low]
    set high [volts $corner $slew_high]
    set gone [volts $corner $fallen]
    foreach cycle {1 2} {
        set start [cycle_start [expr {$cycle - 1}]]
        set td [seconds $start]
        set to [seconds [expr {$start + $period}]]
        set rail [string tolower [rail $cycle]]
        set quiet [string tolower [quiet_rail $cycle]]
        for {set bit 0} {$bit < $bits} {incr bit} {
            set node v(${rail}_$bit)
            lappend lines ".meas tran rise${cycle}_$bit when $node=$half rise=1 td=$td"
            if {$bit < $bits - 1} {
                lappend lines ".meas tran slew${cycle}_$bit trig $node val=$low rise=1 td=$td\
                    targ $node val=$high rise=1 td=$td"
            }
            lappend lines ".meas tran fall${cycle}_$bit when $node=$gone fall=1 td=$td"
            lappend lines ".meas tran quiet${cycle}_$bit max v(${quiet}_$bit) from=$td to=$to"
        }
        lappend lines ".meas tran ckfall$cycle when v(ck)=$half fall=1 td=$td"
        lappend lines ".meas tran charge$cycle integ i(vchain) from=$td to=$to"
    }
    lappend lines ".end"
    join $lines \n
}

# Eight kit cells in a ripple, carry out to carry in, with one more as
# load. The carry in of bit 0 rises at the start of the cycle and falls
# half a cycle later.
proc chain::kit_deck {corner cell netlist} {
    variable kit_cells
    variable bits
    variable lead
    variable kit_half
    variable ramp
    variable delay_level
    if {![dict exists $kit_cells $cell]} {
        error "no chain of kit cell $cell; cells are [dict keys $kit_cells]"
    }
    set pins [dict get $kit_cells $cell]
    set ports [char::read_netlist $netlist $cell]
    set corner [corner $corner]
    set vdd [dict get $corner vdd]
    set stop [expr {$lead + 2 * $kit_half}]

    set lines [header "[short_name $cell] chain of $bits bits at [dict get $corner name]" $corner \
        [list $netlist]]
    lappend lines "vhigh high 0 $vdd"
    set edges [list [list $lead 1 $ramp] [list [expr {$lead + $kit_half}] 0 $ramp]]
    lappend lines "vci ci 0 pwl([join [char::pwl $edges $vdd]])" ""

    # Chain and its load, other outputs open
    for {set bit 0} {$bit <= $bits} {incr bit} {
        set supply [expr {$bit < $bits ? "vdd_chain" : "vdd_load"}]
        set nodes [dict create VPWR $supply VPB $supply VGND 0 VNB 0 \
            [dict get $pins high] high [dict get $pins low] 0 \
            [dict get $pins in] [expr {$bit ? "co_[expr {$bit - 1}]" : "ci"}] \
            [dict get $pins out] co_$bit]
        foreach port $ports {
            if {![dict exists $nodes $port]} {
                dict set nodes $port open_${bit}_[string tolower $port]
            }
        }
        lappend lines [instance cell_$bit $cell $ports $nodes]
    }
    lappend lines "" ".[char::tran_line $stop]"

    set half [volts $corner $delay_level]
    set rise_td [seconds $lead]
    set fall_td [seconds [expr {$lead + $kit_half}]]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines ".meas tran rise_$bit when v(co_$bit)=$half rise=1 td=$rise_td"
        lappend lines ".meas tran fall_$bit when v(co_$bit)=$half fall=1 td=$fall_td"
    }
    lappend lines ".meas tran charge integ i(vchain) from=$rise_td to=[seconds $stop]"
    lappend lines ".end"
    join $lines \n
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

# Values of the measures NAMES in the ngspice log at PATH. A crossing of
# CROSSINGS that ngspice could not find fails with the entry's text; any
# other error, a measure that is missing or given twice, and a value that
# is not a plain number fail as well.
proc chain::read_measures {path names {crossings {}}} {
    set text [char::slurp $path "ngspice log"]
    dict for {name what} $crossings {
        if {[regexp -line -nocase "^\\s*(?:error: measure\\s+$name\\s|\\.meas\\S*\\s+tran\\s+$name\\s.*failed)" $text]} {
            error "$path: $what"
        }
    }
    char::check_log $text $path
    set values [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
        if {![llength $found]} {
            error "$path: no measure $name"
        }
        if {[llength $found] > 2} {
            error "$path: measure $name is given [expr {[llength $found] / 2}] times"
        }
        set value [lindex $found 1]
        if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
            error "$path: measure $name is '$value', not a number"
        }
        dict set values $name $value
    }
    return $values
}

# Largest step between the crossing times TIMES of bits 0 to 7, in s, as
# {step bit}. A bit that crosses no later than the bit before it fails.
proc chain::largest_step {times what} {
    set largest ""
    set worst ""
    for {set bit 1} {$bit < [llength $times]} {incr bit} {
        set step [expr {[lindex $times $bit] - [lindex $times $bit-1]}]
        if {$step <= 0} {
            error "$what of bit $bit crosses at [lindex $times $bit] s, not after bit [expr {$bit - 1}]"
        }
        if {$largest eq "" || $step > $largest} {
            set largest $step
            set worst $bit
        }
    }
    list $largest $worst
}

# Figures of a dp_carry chain log at VDD: the carry delay per bit of each
# rail and the larger, the CI slew at the bit that sets each, energy per
# bit and cycle, and the precharge time. The precharge ends as the last
# output falls to 10 % of VDD.
proc chain::carry_figures {path vdd} {
    variable bits
    variable delay_level
    set values [read_measures $path [carry_names] [carry_crossings]]
    set figures [dict create]
    set energy 0.0
    set precharge ""
    foreach cycle {1 2} {
        set rail [rail $cycle]
        set key [string tolower $rail]
        set times {}
        for {set bit 0} {$bit < $bits} {incr bit} {
            set level [dict get $values quiet${cycle}_$bit]
            if {$level >= $delay_level * $vdd} {
                error "$path: [quiet_rail $cycle] of bit $bit reaches $level V in cycle $cycle, in which $rail evaluates"
            }
            lappend times [dict get $values rise${cycle}_$bit]
            set time [expr {[dict get $values fall${cycle}_$bit] - [dict get $values ckfall$cycle]}]
            if {$time <= 0} {
                error "$path: $rail of bit $bit falls before CK in cycle $cycle"
            }
            if {$precharge eq "" || $time > $precharge} {
                set precharge $time
            }
        }
        lassign [largest_step $times "$path: $rail"] step bit
        dict set figures delay_${key}_ps [expr {$step * 1e12}]
        dict set figures bit_$key $bit
        dict set figures slew_${key}_ps [expr {[dict get $values slew${cycle}_[expr {$bit - 1}]] * 1e12}]
        set energy [expr {$energy - [dict get $values charge$cycle] * $vdd}]
    }
    set worst [expr {[dict get $figures delay_co_n_ps] > [dict get $figures delay_co_ps] ? "co_n" : "co"}]
    dict set figures delay_ps [dict get $figures delay_${worst}_ps]
    dict set figures slew_ps [dict get $figures slew_${worst}_ps]
    dict set figures energy_fj [expr {$energy / 2 / $bits * 1e15}]
    dict set figures precharge_ps [expr {$precharge * 1e12}]
    return $figures
}

# Figures of a kit chain log at VDD: per-bit rise and fall delay of the
# carry out, and energy per bit and cycle
proc chain::kit_figures {path vdd} {
    variable bits
    set values [read_measures $path [kit_names] [kit_crossings]]
    set figures [dict create]
    foreach edge {rise fall} {
        set times {}
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend times [dict get $values ${edge}_$bit]
        }
        lassign [largest_step $times "$path: carry $edge"] step bit
        dict set figures ${edge}_ps [expr {$step * 1e12}]
        dict set figures bit_$edge $bit
    }
    dict set figures energy_fj [expr {-[dict get $values charge] * $vdd / $bits * 1e15}]
    return $figures
}

# Figures of the chain of CELL, dp_carry or a kit cell, from its log
proc chain::figures {cell path vdd} {
    if {$cell eq "dp_carry"} {
        return [carry_figures $path $vdd]
    }
    kit_figures $path $vdd
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Chains at each of CORNERS, by name, in folders under WORK. Returns a dict
# of corner to chain (dp_carry, fa_1, maj3_1) to figures; KIT 0 leaves the
# kit chains out.
proc chain::run {corners carry_netlist work {kit 1}} {
    variable sum_netlist
    variable extracted
    variable kit_cells
    if {![llength $corners]} {
        error "no corner to run"
    }
    set tasks [dict create]
    set jobs [dict create]
    foreach name $corners {
        set corner [corner $name]
        set folder [file join $work ${name}_dp_carry]
        dict set tasks ${name}_dp_carry [list $folder [carry_deck $name $carry_netlist $sum_netlist]]
        dict set jobs ${name}_dp_carry [list $name dp_carry dp_carry $folder [dict get $corner vdd]]
        if {!$kit} {
            continue
        }
        foreach cell [dict keys $kit_cells] {
            set short [short_name $cell]
            set folder [file join $work ${name}_$short]
            set netlist [file join $extracted $cell.spice]
            dict set tasks ${name}_$short [list $folder [kit_deck $name $cell $netlist]]
            dict set jobs ${name}_$short [list $name $short $cell $folder [dict get $corner vdd]]
        }
    }

    file delete -force {*}[lmap task [dict values $tasks] {lindex $task 0}]
    set status [char::run_decks $tasks [char::core_count]]

    set results [dict create]
    dict for {task job} $jobs {
        lassign $job name short cell folder vdd
        dict set results $name $short [figures $cell [file join $folder deck.log] $vdd]
        if {[dict get $status $task] != 0} {
            error "$task: ngspice exited with [dict get $status $task]"
        }
    }
    return $results
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# Printed figure lines of one corner's results
proc chain::figure_lines {name result} {
    set lines {}
    dict for {short figures} $result {
        set keys [expr {$short eq "dp_carry"
            ? {delay_ps delay_co_ps delay_co_n_ps slew_ps energy_fj precharge_ps}
            : {rise_ps fall_ps energy_fj}}]
        foreach key $keys {
            lappend lines [format "chain %s %s %s %.1f" $name $short $key [dict get $figures $key]]
        }
    }
    return $lines
}

proc chain::table {results} {
    set lines [list "Chains of 8 bits, per bit, in ps and fJ"]
    lappend lines [format "  %-6s %-9s %8s %8s %8s %8s %8s %8s %9s" \
        corner chain delay CO CO_N fall "CI slew" energy precharge]
    dict for {name result} $results {
        dict for {short figures} $result {
            if {$short eq "dp_carry"} {
                set row [lmap key {delay_ps delay_co_ps delay_co_n_ps} {dict get $figures $key}]
                lappend row - [dict get $figures slew_ps] [dict get $figures energy_fj] \
                    [dict get $figures precharge_ps]
            } else {
                set row [list [dict get $figures rise_ps] - - [dict get $figures fall_ps] - \
                    [dict get $figures energy_fj] -]
            }
            set cells [lmap value $row {expr {$value eq "-" ? "-" : [format %.1f $value]}}]
            lappend lines [format "  %-6s %-9s %8s %8s %8s %8s %8s %8s %9s" $name $short {*}$cells]
        }
    }
    return $lines
}

# The datasheet target: the dp_carry delay per bit at most half of fa_1's
# per-bit rise delay
proc chain::target_line {name carry_ps fa_ps} {
    set half [expr {$fa_ps / 2}]
    format "chain %s target: dp_carry %.1f ps per bit against half of fa_1's %.1f ps, %.1f ps: %s" \
        $name $carry_ps $fa_ps $half [expr {$carry_ps <= $half ? "met" : "not met"}]
}

proc chain::main {argv} {
    variable root
    variable extracted
    set corners [expr {[llength $argv] ? $argv : {tt ss}}]
    set started [clock milliseconds]
    set results [run $corners [file join $extracted dp_carry.spice] [file join $root build chain]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    dict for {name result} $results {
        puts [join [figure_lines $name $result] \n]
    }
    puts [join [table $results] \n]
    dict for {name result} $results {
        puts [target_line $name [dict get $result dp_carry delay_ps] [dict get $result fa_1 rise_ps]]
    }
    puts [format "chain: %d decks at %s in %.1f s" [expr {3 * [llength $corners]}] [join $corners] $seconds]
}

if {[info script] eq $::argv0} {
    if {[catch {chain::main $argv} message]} {
        puts stderr "chain: $message"
        exit 1
    }
}
