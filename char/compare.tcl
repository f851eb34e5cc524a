# ===========================================================================
# compare.tcl: Liberty figures that sign-off does not simulate
# ===========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info commands handcalc::run] eq ""} {
    source [file join $root char handcalc.tcl]
}
if {[info commands char::run_decks] eq ""} {
    source [file join $root char jobs.tcl]
}
if {[info commands char::clock_order] eq ""} {
    source [file join $root char stage.tcl]
}
if {[info commands chain::carry_deck] eq ""} {
    source [file join $root benches chain.tcl]
}

namespace eval compare {
    variable cell dp_carry
    variable clock CK

    # Grid point of every comparison, the one of the energy cycle
    variable slew $char::model_slew
    variable load $char::model_load

    # Leakage state with CO high, the one that sign-off does not simulate
    variable leakage_state {CK MFZ MFY_N CI_N}

    # Side states of the clock arcs. The Liberty gives the slowest of
    # them at each point, so both are simulated and the slowest is taken.
    variable clock_states {
        CO   {{MFZ} {CI MFY}}
        CO_N {{MFZ_N CI_N} {MFZ_N MFY_N}}
    }

    # One evaluation and one precharge per side state, in ns from the
    # start of its period: CK and the side inputs rise together, the
    # side inputs fall, then CK falls
    variable period    10.0
    variable rise_at   1.0
    variable side_fall 3.0
    variable fall_at   5.0

    # Bands. Leakage comes from the same models and netlist at the same
    # operating point, so 10 % leaves room for solver tolerance only. The
    # delays and slews may differ by 5 % or 2 ps, whichever is larger,
    # for time step and integration method; the CK rise and fall delays
    # of CO stand 16 % apart at the point and their slews a factor of
    # two, so an exchanged edge falls outside.
    variable leakage_band 0.10
    variable time_band    0.05
    variable time_floor   0.002

    # The clock bench against a sum of Liberty delays. The sum lumps each
    # clock's wire without its resistance and takes the footed outputs'
    # fall at CK's slew at the driver, which 15 % holds. An exchanged CKD
    # edge moves the order by the whole delay chain, and a factor of two
    # moves it by half.
    variable order_band  0.15
    variable order_cells {dp_clkdrv dp_mf dp_carry dp_sum dp_dualrail}

    # The carry chain bench against the Liberty's CI arcs, at the chain's
    # own CI slew and the input capacitance of the pins on each carry net.
    # The chain's edges are not ramps and its loads are gates rather than
    # fixed capacitors, so the 15 % band of the clock order is used. Each
    # row is {output related rail}.
    variable chain_band 0.15
    variable chain_arcs {
        {CO   CI   co}
        {CO_N CI_N co_n}
    }

    # The chain's precharge time against the Liberty's CK fall arcs. Bits
    # 1 to 7 precharge with CI still high, so XA charges NA as well, and
    # the tail from 50 % to 10 % is longer than a straight ramp. At tt the
    # chain's CO falls 8 % after the Liberty figure. 15 % holds that, and
    # fails CK's rise arcs taken for the fall arcs.
    variable precharge_band 0.15

    # The chain's energy per bit and cycle against a Liberty sum. The
    # keeper's contention is inside the arcs, and the quiet rail's clocked
    # nodes are inside CK's own energy. Two parts have no counterpart: NA
    # charged through the high CI of bits 1 to 7 in precharge (about 2 fJ
    # at tt), and NB, which MFZ_N finds still charged in the chain's
    # second cycle (0.2 fJ there against the 2.9 fJ of its Liberty rise).
    # Split into evaluation and precharge at tt, each part of the chain
    # lies within 6 % of its terms. 10 % holds that, and fails the load's
    # C VDD^2 (16 % of the sum) or CK's own energy (18 %) left out or
    # counted twice.
    variable energy_band 0.10

    # side inputs that the chain raises and lowers in every cycle
    variable chain_side_pins {MFY MFZ_N}
}

# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

proc compare::check_numbers {args} {
    foreach value $args {
        if {![handcalc::is_number $value]} {
            error "'$value' is not a number"
        }
    }
}

# Leakage of the operating point against the Liberty, both in nW
proc compare::judge_leakage {value reference} {
    variable leakage_band
    compare::check_numbers $value $reference
    if {$reference <= 0 || $value <= 0} {
        return [list - fail]
    }
    set ratio [expr {$value / $reference}]
    list $ratio [expr {abs($ratio - 1) <= $leakage_band ? "pass" : "fail"}]
}

# A delay or slew of the transient against the Liberty, both in ns
proc compare::judge_time {value reference} {
    variable time_band
    variable time_floor
    compare::check_numbers $value $reference
    if {$reference <= 0 || $value <= 0} {
        return [list - fail]
    }
    set limit [expr {max($time_band * $reference, $time_floor)}]
    list [expr {$value / $reference}] \
        [expr {abs($value - $reference) <= $limit ? "pass" : "fail"}]
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

proc compare::seconds {ns} {
    format %.6g [expr {$ns * 1e-9}]
}

# Models, netlist, supplies and the cell; SOURCES maps each input to
# its source text
proc compare::deck_head {title corner netlist ports sources} {
    variable cell
    set vdd [dict get $corner vdd]
    set lines [list $title "* written by char/compare.tcl; do not edit"]
    lappend lines ".lib \"[file join $::env(PDK_ROOT) $::env(PDK) $handcalc::kit_lib]\" [dict get $corner process]"
    lappend lines ".include \"[file normalize $netlist]\""
    lappend lines ".option seed=1" ".temp [dict get $corner temp]" ""
    lappend lines "vvpwr vpwr 0 $vdd" "vvpb vpb 0 $vdd" "vvgnd vgnd 0 0" "vvnb vnb 0 0"
    foreach pin [dict keys $sources] {
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 [dict get $sources $pin]"
    }
    lappend lines "xdut [string tolower [join $ports]] $cell"
    return $lines
}

proc compare::inputs {ports} {
    set inputs {}
    foreach port $ports {
        if {$port ni {CO CO_N VPWR VGND VPB VNB}} {
            lappend inputs $port
        }
    }
    return $inputs
}

# DC operating point with the pins of STATE high and the other inputs low
proc compare::leakage_deck {corner netlist ports state} {
    variable cell
    set vdd [dict get $corner vdd]
    set sources [dict create]
    foreach pin [compare::inputs $ports] {
        dict set sources $pin [expr {$pin in $state ? $vdd : 0}]
    }
    set lines [compare::deck_head "* $cell leakage, [join $state] high, at [dict get $corner name]" \
        $corner $netlist $ports $sources]
    lappend lines ".op" ".end"
    join $lines \n
}

# Transient of the clock arcs to OUTPUT: one period for each side state
# of STATES, with every edge at SLEW ns (20 % to 80 %) and LOAD pF on
# both outputs. Returns {deck measures}.
proc compare::clock_deck {corner netlist ports output states slew load} {
    variable cell
    variable clock
    variable period
    variable rise_at
    variable side_fall
    variable fall_at
    set vdd [dict get $corner vdd]
    set ramp [expr {$slew / 0.6}]
    set count [llength $states]
    set stop [expr {$count * $period}]

    set edges [dict create]
    foreach pin [compare::inputs $ports] {
        dict set edges $pin {}
    }
    set index 0
    foreach state $states {
        set start [expr {$index * $period}]
        dict lappend edges $clock [list [expr {$start + $rise_at}] $vdd] \
            [list [expr {$start + $fall_at}] 0]
        foreach pin $state {
            if {![dict exists $edges $pin]} {
                error "side input $pin is not an input of $cell"
            }
            dict lappend edges $pin [list [expr {$start + $rise_at}] $vdd] \
                [list [expr {$start + $side_fall}] 0]
        }
        incr index
    }
    set sources [dict create]
    dict for {pin list} $edges {
        set points [list 0 0]
        set level 0
        foreach edge $list {
            lassign $edge time next
            lappend points [compare::seconds $time] $level \
                [compare::seconds [expr {$time + $ramp}]] $next
            set level $next
        }
        dict set sources $pin "pwl([join $points])"
    }

    set out [string tolower $output]
    set other [expr {$out eq "co" ? "co_n" : "co"}]
    set ck [string tolower $clock]
    set title "* $cell clock arcs to $output at [dict get $corner name], slew $slew ns, load $load pF"
    set lines [compare::deck_head $title $corner $netlist $ports $sources]
    lappend lines "cload_co co 0 [format %.6g [expr {$load * 1e-12}]]"
    lappend lines "cload_co_n co_n 0 [format %.6g [expr {$load * 1e-12}]]" ""
    lappend lines ".tran 1p [compare::seconds $stop] 0 5p"

    set half [format %.6g [expr {0.5 * $vdd}]]
    set low  [format %.6g [expr {0.2 * $vdd}]]
    set high [format %.6g [expr {0.8 * $vdd}]]
    set measures {}
    for {set index 0} {$index < $count} {incr index} {
        set start [expr {$index * $period}]
        set k [expr {$index + 1}]
        set td_rise [compare::seconds [expr {$start + $rise_at - 0.5}]]
        set td_fall [compare::seconds [expr {$start + $fall_at - 0.5}]]
        lappend lines ".meas tran rise_$k trig v($ck) val=$half td=$td_rise rise=1 targ v($out) val=$half td=$td_rise rise=1"
        lappend lines ".meas tran rslew_$k trig v($out) val=$low td=$td_rise rise=1 targ v($out) val=$high td=$td_rise rise=1"
        lappend lines ".meas tran high_$k find v($out) at=[compare::seconds [expr {$start + $fall_at - 0.1}]]"
        lappend lines ".meas tran fall_$k trig v($ck) val=$half td=$td_fall fall=1 targ v($out) val=$half td=$td_fall fall=1"
        lappend lines ".meas tran fslew_$k trig v($out) val=$high td=$td_fall fall=1 targ v($out) val=$low td=$td_fall fall=1"
        lappend lines ".meas tran low_$k find v($out) at=[compare::seconds [expr {$start + $period - 0.1}]]"
        lappend measures rise_$k rslew_$k high_$k fall_$k fslew_$k low_$k
    }
    lappend lines ".meas tran other max v($other) from=0 to=[compare::seconds $stop]"
    lappend measures other
    lappend lines ".end"
    list [join $lines \n] $measures
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Text of an ngspice log; any error, failed measure or fatal line fails
proc compare::read_log {path} {
    if {![file isfile $path]} {
        error "no ngspice log $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    char::check_log $text $path
    return $text
}

# Every measure of NAMES from a log, as a dict of name to value
proc compare::read_measures {path names} {
    set text [compare::read_log $path]
    set values [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*[string tolower $name]\\s*=\\s*(\\S+)" $text]
        if {[llength $found] != 2} {
            error "$path: measure $name failed"
        }
        set value [lindex $found 1]
        if {![handcalc::is_number $value]} {
            error "$path: measure $name is '$value'"
        }
        dict set values $name $value
    }
    return $values
}

# Value of one line "NAME VALUE" of the operating-point print
proc compare::op_value {text path name} {
    set found [regexp -all -inline -line "^\\s*[regsub -all {[#.]} $name {\\\0}]\\s+(\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "$path: no single value of $name"
    }
    set value [lindex $found 1]
    if {![handcalc::is_number $value]} {
        error "$path: $name is '$value'"
    }
    return $value
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# The Liberty's leakage_power value for the state with exactly HIGH high
proc compare::liberty_leakage {library cell high} {
    set group [char::find_group $library cell $cell]
    set inputs {}
    foreach pin [char::children $group pin] {
        if {[char::attribute $pin direction] eq "input"} {
            lappend inputs [lindex $pin 1 0]
        }
    }
    set due [lsort [lmap pin $inputs {expr {$pin in $high ? $pin : "!$pin"}}]]
    set found {}
    foreach leakage [char::children $group leakage_power] {
        set terms [lsort [lmap term [split [char::attribute $leakage when] &] {string trim $term}]]
        if {$terms eq $due} {
            lappend found [char::attribute $leakage value]
        }
    }
    if {[llength $found] != 1} {
        error "Liberty: $cell has [llength $found] leakage_power groups for [join $high { & }], not one"
    }
    set value [lindex $found 0]
    compare::check_numbers $value
    return $value
}

# Leakage row from the operating point in FOLDER; the outputs must show
# the state, CO high and CO_N low
proc compare::leakage_row {library folder corner} {
    variable cell
    variable leakage_state
    set vdd [dict get $corner vdd]
    set path [file join $folder deck.log]
    set text [compare::read_log $path]
    set supply [expr {-[compare::op_value $text $path vvpwr#branch] - [compare::op_value $text $path vvpb#branch]}]
    set co [compare::op_value $text $path co]
    set co_n [compare::op_value $text $path co_n]
    if {abs($co - $vdd) > 0.1 * $vdd || $co_n > 0.1 * $vdd} {
        error "$path: CO at $co V and CO_N at $co_n V, not the state of [join $leakage_state]"
    }
    set value [expr {$supply * $vdd * 1e9}]
    set reference [compare::liberty_leakage $library $cell $leakage_state]
    list "leakage [join $leakage_state] (nW)" $reference $value {*}[compare::judge_leakage $value $reference] \
        "[expr {round(100 * $compare::leakage_band)}] %"
}

# Delay and slew rows of the clock arcs to OUTPUT from the transient in
# FOLDER: the slowest side state of each edge, as in the Liberty
proc compare::clock_rows {library folder corner output states} {
    variable cell
    variable clock
    variable slew
    variable load
    set vdd [dict get $corner vdd]
    set path [file join $folder deck.log]
    set names {}
    for {set k 1} {$k <= [llength $states]} {incr k} {
        lappend names rise_$k rslew_$k high_$k fall_$k fslew_$k low_$k
    }
    set values [compare::read_measures $path [concat $names other]]
    if {[dict get $values other] > 0.1 * $vdd} {
        error "$path: the other output reaches [dict get $values other] V"
    }
    set slowest [dict create rise 0 fall 0]
    for {set k 1} {$k <= [llength $states]} {incr k} {
        if {[dict get $values high_$k] < 0.9 * $vdd || [dict get $values low_$k] > 0.1 * $vdd} {
            error "$path: $output of side state [lindex $states $k-1] is not high after evaluation and low after precharge"
        }
        foreach edge {rise fall} {
            if {[dict get $values ${edge}_$k] > [dict get $slowest $edge]} {
                dict set slowest $edge [dict get $values ${edge}_$k]
                dict set slowest ${edge}_slew [dict get $values [string index $edge 0]slew_$k]
                dict set slowest ${edge}_state [lindex $states $k-1]
            }
        }
    }
    set band "[expr {round(100 * $compare::time_band)}] % or [expr {round(1000 * $compare::time_floor)}] ps"
    set rows {}
    foreach edge {rise fall} delay_kind {cell_rise cell_fall} slew_kind {rise_transition fall_transition} {
        set state [join [dict get $slowest ${edge}_state]]
        foreach kind [list $delay_kind $slew_kind] key [list $edge ${edge}_slew] what {delay slew} {
            set reference [char::table_point $library $cell $output $clock $kind $slew $load]
            set value [expr {[dict get $slowest $key] * 1e9}]
            lappend rows [list "$clock $edge to $output $what, $state (ns)" $reference $value \
                {*}[compare::judge_time $value $reference] $band]
        }
    }
    return $rows
}

# The clock bench on the extracted slices of CELLS in FOLDER, with the
# corner's models, supply and temperature in place of sign-off's
proc compare::order_deck {corner folder cells} {
    set text [char::slurp benches/clock.spice "the clock bench"]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines end] ne ".end"} {
        error "benches/clock.spice does not end in .end"
    }
    set deck [list "* clock bench at [dict get $corner name] on the extracted slices" \
        "* written by char/compare.tcl; do not edit"]
    lappend deck ".lib \"[file join $::env(PDK_ROOT) $::env(PDK) $handcalc::kit_lib]\" [dict get $corner process]"
    foreach cell $cells {
        lappend deck ".include \"[file normalize [file join $folder $cell.spice]]\""
    }
    lappend deck ".option seed=1" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    join [concat $deck [lrange $lines 1 end]] \n
}

# A figure against its counterpart within BAND, as a share of it
proc compare::judge_ratio {value reference band} {
    compare::check_numbers $value $reference
    if {$reference <= 0 || $value <= 0} {
        return [list - fail]
    }
    set ratio [expr {$value / $reference}]
    list $ratio [expr {abs($ratio - 1) <= $band ? "pass" : "fail"}]
}

# A time of the bench against the Liberty sum, both in ps
proc compare::judge_order {value reference} {
    compare::judge_ratio $value $reference $compare::order_band
}

# Rows of the clock bench's run in FOLDER against the Liberty sum
proc compare::order_rows {library folder} {
    set values [compare::read_measures [file join $folder deck.log] {mf_fall_ps ckd_fall_ps order_ps}]
    set hand [char::clock_order $library]
    set band "[expr {round(100 * $compare::order_band)}] %"
    set rows {}
    foreach {what key measure} {
        "CLK rise to last footed fall (ps)" mf_fall   mf_fall_ps
        "CLK rise to first CKD fall (ps)"   ckd_delay ckd_fall_ps
        "clock order (ps)"                  order     order_ps
    } {
        set reference [expr {1000 * [dict get $hand $key]}]
        set value [dict get $values $measure]
        lappend rows [list $what $reference $value {*}[compare::judge_order $value $reference] $band]
    }
    return $rows
}

# A per-bit delay of the chain against the Liberty arc, both in ps
proc compare::judge_chain {value reference} {
    compare::judge_ratio $value $reference $compare::chain_band
}

# Load of a carry net in the chain for EDGE, in pF: the pins RELATED of the
# next dp_carry and of the dp_sum on it
proc compare::carry_load {library related edge} {
    variable cell
    expr {[char::input_capacitance $library $cell $related $edge]
        + [char::input_capacitance $library dp_sum $related $edge]}
}

# Rows of the dp_carry chain's run in FOLDER: the largest step per bit of
# each rail against the Liberty arc into it, at the slew of CI at that bit
# and the rise capacitance of the dp_carry and dp_sum pins on the net
proc compare::chain_rows {library folder corner} {
    variable cell
    variable chain_arcs
    set figures [chain::carry_figures [file join $folder deck.log] [dict get $corner vdd]]
    set band "[expr {round(100 * $compare::chain_band)}] %"
    set rows {}
    foreach arc $chain_arcs {
        lassign $arc output related rail
        set load [compare::carry_load $library $related rise]
        set slew [expr {[dict get $figures slew_${rail}_ps] / 1000.0}]
        set table [lindex [char::edge_tables $library $cell $output $related rise] 0]
        set reference [expr {1000 * [char::interpolate $library $table $slew $load \
            "$cell $related to $output cell_rise"]}]
        set value [dict get $figures delay_${rail}_ps]
        lappend rows [list "$related rise to $output per bit, chain (ps)" $reference $value \
            {*}[compare::judge_chain $value $reference] $band]
    }
    return $rows
}

# The chain's precharge time against the Liberty figure, both in ps
proc compare::judge_precharge {value reference} {
    compare::judge_ratio $value $reference $compare::precharge_band
}

# The chain's energy per bit and cycle against the Liberty sum, both in fJ
proc compare::judge_chain_energy {value reference} {
    compare::judge_ratio $value $reference $compare::energy_band
}

# 20 % to 80 % slew in ns of the chain's CK, which the deck drives with
# straight ramps of chain::ramp from rail to rail
proc compare::chain_clock_slew {} {
    expr {($char::slew_high - $char::slew_low) * $chain::ramp}
}

# Precharge time of the chain from the Liberty, in ps, for the slower
# rail: the CK fall arc at the chain's CK slew into the fall capacitance
# of the carry net, and the output's fall on from 50 % to 10 % of VDD.
# Returns {ps output}.
proc compare::liberty_precharge {library} {
    variable cell
    variable clock
    variable chain_arcs
    set slew [compare::chain_clock_slew]

    # The output is taken to fall as a straight ramp, so that its fall
    # from 50 % to 10 % lasts 40/60 of its 80 % to 20 % transition
    set tail [expr {($char::delay_level - $chain::fallen) / ($char::slew_high - $char::slew_low)}]

    set slowest ""
    set worst ""
    foreach arc $chain_arcs {
        lassign $arc output related
        set load [compare::carry_load $library $related fall]
        lassign [char::edge_tables $library $cell $output $clock fall] delay_table slew_table
        set name "$cell $clock to $output"
        set delay [char::interpolate $library $delay_table $slew $load "$name cell_fall"]
        set transition [char::interpolate $library $slew_table $slew $load "$name fall_transition"]
        set time [expr {1000 * ($delay + $tail * $transition)}]
        if {$slowest eq "" || $time > $slowest} {
            set slowest $time
            set worst $output
        }
    }
    list $slowest $worst
}

# Energy in pJ of the KIND table of the internal power of PIN related to
# RELATED, at SLEW and LOAD between its grid points
proc compare::arc_energy {library pin related kind slew load} {
    variable cell
    set group [handcalc::power_group $library $cell $pin $related]
    set tables [char::children $group $kind]
    if {[llength $tables] != 1} {
        error "Liberty: $cell $related to $pin has [llength $tables] $kind tables, not one"
    }
    char::interpolate $library [lindex $tables 0] $slew $load "$cell $related to $pin $kind"
}

# Energy in pJ of one edge, rise or fall, of an input pin of its own
proc compare::pin_energy {library pin edge} {
    variable cell
    handcalc::table_value $library [handcalc::power_group $library $cell $pin ""] ${edge}_power 0 0
}

# Liberty energy in fJ of one bit and one cycle of the chain, term by
# term, the mean of the cycle that raises CO and the one that raises
# CO_N. The evaluating arc is taken at the chain's CI slew of that rail
# (FIGURES), the precharge arc at its CK slew. Returns {terms total}, a
# term being {name fJ}.
proc compare::liberty_chain_energy {library figures} {
    variable clock
    variable chain_arcs
    variable chain_side_pins
    set vdd [handcalc::liberty_vdd $library]
    set clock_slew [compare::chain_clock_slew]
    set sums [dict create]
    foreach arc $chain_arcs {
        lassign $arc output related rail
        set slew [expr {[dict get $figures slew_${rail}_ps] / 1000.0}]
        set rise_load [compare::carry_load $library $related rise]
        set fall_load [compare::carry_load $library $related fall]
        set terms [list \
            "$clock pin rise"   [compare::pin_energy $library $clock rise] \
            "$clock pin fall"   [compare::pin_energy $library $clock fall] \
            "carry pin rise"    [compare::pin_energy $library $related rise] \
            "carry pin fall"    [compare::pin_energy $library $related fall]]
        foreach pin $chain_side_pins {
            lappend terms "$pin pin rise" [compare::pin_energy $library $pin rise] \
                "$pin pin fall" [compare::pin_energy $library $pin fall]
        }
        lappend terms \
            "carry arc rise"    [compare::arc_energy $library $output $related rise_power $slew $rise_load] \
            "$clock arc fall"   [compare::arc_energy $library $output $clock fall_power $clock_slew $fall_load] \
            "load C x VDD^2"    [expr {$rise_load * $vdd * $vdd}]
        foreach {name value} $terms {
            compare::check_numbers $value
            set share [expr {1000.0 * $value / [llength $chain_arcs]}]
            if {[dict exists $sums $name]} {
                set share [expr {$share + [dict get $sums $name]}]
            }
            dict set sums $name $share
        }
    }
    set total 0.0
    set terms {}
    dict for {name value} $sums {
        lappend terms [list $name $value]
        set total [expr {$total + $value}]
    }
    list $terms $total
}

# Precharge row of the dp_carry chain's run in FOLDER
proc compare::precharge_row {library folder corner} {
    set figures [chain::carry_figures [file join $folder deck.log] [dict get $corner vdd]]
    lassign [compare::liberty_precharge $library] reference output
    set value [dict get $figures precharge_ps]
    list "chain precharge, CK fall to $output 10 % (ps)" $reference $value \
        {*}[compare::judge_precharge $value $reference] "[expr {round(100 * $compare::precharge_band)}] %"
}

# Energy row of the dp_carry chain's run in FOLDER
proc compare::chain_energy_row {library folder corner} {
    set figures [chain::carry_figures [file join $folder deck.log] [dict get $corner vdd]]
    lassign [compare::liberty_chain_energy $library $figures] terms reference
    set value [dict get $figures energy_fj]
    list "chain energy per bit and cycle (fJ)" $reference $value \
        {*}[compare::judge_chain_energy $value $reference] "[expr {round(100 * $compare::energy_band)}] %"
}

proc compare::energy_rows {result} {
    set band "ratio [join $handcalc::band { to }]"
    list [list "energy per cycle (pJ)" [dict get $result liberty] [dict get $result hand] \
            [dict get $result ratio] [dict get $result cycle_verdict] $band] \
        [list "CK pin fall energy (pJ)" [dict get $result clock_fall_liberty] \
            [dict get $result clock_fall_hand] [dict get $result clock_fall_ratio] \
            [dict get $result clock_fall_verdict] $band] \
        [list "CK pin rise energy over its fall" [dict get $result clock_rise_liberty] \
            [dict get $result clock_fall_liberty] [dict get $result clock_rise_share] \
            [dict get $result clock_rise_verdict] "share below $handcalc::rise_share"]
}

proc compare::table {rows} {
    set lines [list [format "%-42s %11s %11s %7s %-7s %s" figure Liberty comparison ratio verdict band]]
    foreach row $rows {
        lassign $row figure reference value ratio verdict band
        set numbers {}
        foreach number [list $reference $value] {
            if {[string is double -strict $number]} {
                set number [format %.6g $number]
            }
            lappend numbers $number
        }
        if {[string is double -strict $ratio]} {
            set ratio [format %.4f $ratio]
        }
        lappend lines [format "%-42s %11s %11s %7s %-7s %s" $figure {*}$numbers $ratio $verdict $band]
    }
    join $lines \n
}

# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

proc compare::main {argv} {
    global root
    variable cell
    variable slew
    variable load
    variable leakage_state
    variable clock_states
    set options [dict create -corner tt -liberty lib/datapath_tt.lib \
        -netlist build/extracted/dp_carry.spice -limits signoff/datapath.limits.toml \
        -work build/compare]
    if {[llength $argv] % 2} {
        error "options come in pairs"
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            error "unknown option '$key'; options are [dict keys $options]"
        }
        dict set options $key $value
    }
    dict with options {}
    cd $root
    foreach name {PDK_ROOT PDK} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set corner [char::find_corner ${-limits} ${-corner}]

    set library [handcalc::read_liberty ${-liberty}]
    if {abs([handcalc::liberty_vdd $library] - [dict get $corner vdd]) > 1e-6
            || abs([char::attribute $library nom_temperature] - [dict get $corner temp]) > 1e-6} {
        error "${-liberty} is not at the [dict get $corner name] corner's supply and temperature"
    }
    set ports [dict get [handcalc::read_netlist ${-netlist} $cell] ports]

    set started [clock seconds]
    set folders [dict create leakage [file join ${-work} leakage]]
    set tasks [dict create leakage [list [dict get $folders leakage] \
        [compare::leakage_deck $corner ${-netlist} $ports $leakage_state]]]
    dict for {output states} $clock_states {
        set name clock_[string tolower $output]
        dict set folders $name [file join ${-work} $name]
        lassign [compare::clock_deck $corner ${-netlist} $ports $output $states $slew $load] deck
        dict set tasks $name [list [dict get $folders $name] $deck]
    }
    dict set folders order [file join ${-work} order]
    dict set tasks order [list [dict get $folders order] \
        [compare::order_deck $corner [file dirname ${-netlist}] $compare::order_cells]]
    dict set folders chain [file join ${-work} chain]
    dict set tasks chain [list [dict get $folders chain] [chain::carry_deck [dict get $corner name] \
        ${-netlist} [file join [file dirname ${-netlist}] dp_sum.spice]]]

    set rows {}
    set problems {}
    if {[catch {handcalc::run $cell ${-liberty} ${-netlist} [dict get $corner process] \
            [dict get $corner vdd]} result]} {
        lappend rows [list "energy per cycle (pJ)" - - - error]
        lappend problems "energy: $result"
    } else {
        lappend rows {*}[compare::energy_rows $result]
    }

    file delete -force {*}[dict values $folders]
    set jobs [expr {min([dict size $tasks], [char::core_count])}]
    dict for {name code} [char::run_decks $tasks $jobs] {
        if {$code != 0} {
            lappend problems "$name: ngspice exited with $code"
        }
    }
    if {[catch {compare::leakage_row $library [dict get $folders leakage] $corner} row]} {
        lappend rows [list "leakage [join $leakage_state] (nW)" - - - error]
        lappend problems "leakage: $row"
    } else {
        lappend rows $row
    }
    dict for {output states} $clock_states {
        set folder [dict get $folders clock_[string tolower $output]]
        if {[catch {compare::clock_rows $library $folder $corner $output $states} found]} {
            lappend rows [list "CK to $output delays and slews" - - - error]
            lappend problems "$output: $found"
        } else {
            lappend rows {*}$found
        }
    }

    if {[catch {compare::order_rows $library [dict get $folders order]} found]} {
        lappend rows [list "clock order" - - - error]
        lappend problems "clock order: $found"
    } else {
        lappend rows {*}$found
    }

    if {[catch {compare::chain_rows $library [dict get $folders chain] $corner} found]} {
        lappend rows [list "carry chain" - - - error]
        lappend problems "carry chain: $found"
    } else {
        lappend rows {*}$found
    }
    foreach {name what} {precharge_row "chain precharge" chain_energy_row "chain energy"} {
        if {[catch {compare::$name $library [dict get $folders chain] $corner} found]} {
            lappend rows [list $what - - - error]
            lappend problems "$what: $found"
        } else {
            lappend rows $found
        }
    }

    puts "$cell at [dict get $corner name] against ${-liberty},\
        [clock format $started -format {%Y-%m-%d %H:%M:%S}], slew $slew ns, load $load pF"
    puts [compare::table $rows]
    foreach problem $problems {
        puts "error: $problem"
    }
    set failed [llength [lsearch -all -index 4 $rows fail]]
    set broken [llength [lsearch -all -index 4 $rows error]]
    puts "[llength $rows] figures: [expr {[llength $rows] - $failed - $broken}] pass,\
        $failed fail, $broken not compared"
    expr {$failed == 0 && $broken == 0 && ![llength $problems]}
}

if {[info script] eq $::argv0} {
    if {[catch {compare::main $argv} passed]} {
        puts stderr "compare: $passed"
        exit 1
    }
    exit [expr {!$passed}]
}
