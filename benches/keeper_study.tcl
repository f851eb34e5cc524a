# ===========================================================================
# keeper_study.tcl: keeper sizing sweeps of dp_carry and dp_mf
# ===========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source char/setup.tcl
source char/decks.tcl
source char/jobs.tcl
source benches/decks.tcl

namespace eval study {
    variable netlist build/extracted/dp_carry.spice
    variable mf      build/extracted/dp_mf.spice
    variable limits  signoff/datapath.limits.toml
    variable work    build/study
    variable report  reports/keeper_study.txt
    variable noises  {0 0.30 0.33 0.36}

    # strong keeper W/L in um, the drawn one second
    variable strong  {{0.42 0.25} {0.42 0.19} {0.42 0.15} {0.55 0.15} {0.84 0.15}}
    # weak keeper lengths in um at W = 0.42
    variable weak    {0.5 0.75 1.0 1.5}

    # late input of the delay deck, after CK is high
    variable late 1e-9

    # glitch peaks (share of VDD), bases (ps) and starts after CK (s)
    variable peaks   {0.6 0.7 0.8 0.9}
    variable bases   {200 400}
    variable starts  {0 100e-12 300e-12 1e-9}

    # mismatch samples of the hold bench at the fast corner
    variable samples 30
    variable sampled {{0.42 0.25} {0.42 0.19} {0.42 0.15}}
}

# Lines of the [[spec]] table of the limits file whose name is ROW
proc study::row_body {path row} {
    set in [open $path]
    set lines [split [read $in] \n]
    close $in

    # the lines of each [[spec]] table, up to the next table header
    set body ""
    set current ""
    foreach line [concat $lines {[end]}] {
        set text [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*} $text]} {
            if {$current ne "" && [regexp {(?n)^name\s*=\s*"([^"]*)"} $current -> name] && $name eq $row} {
                set body $current
                break
            }
            set current [expr {$text eq {[[spec]]} ? "\n" : ""}]
        } elseif {$current ne ""} {
            append current $text \n
        }
    }
    if {$body eq ""} {
        error "$path: no row $row"
    }
    return $body
}

# Parameters {name value} of the at = {...} of a row of the limits file
proc study::row_params {path row} {
    set body [row_body $path $row]
    if {![regexp {(?n)^at\s*=\s*\{([^\}]*)\}\s*$} $body -> pairs]} {
        error "$path: row $row has no parameters"
    }
    set params [dict create]
    foreach pair [split $pairs ,] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $pair -> key value] || ![string is double -strict $value]} {
            error "$path: row $row: can't read '$pair'"
        }
        dict set params $key $value
    }
    return $params
}

# Bound KEY (min or max) of a row of the limits file
proc study::row_bound {path row key} {
    set body [row_body $path $row]
    if {![regexp "(?n)^$key\\s*=\\s*(\\S+)\\s*\$" $body -> value]} {
        error "$path: row $row has no $key"
    }
    if {![string is double -strict $value]} {
        error "$path: row $row: can't read $key '$value'"
    }
    return $value
}

# pass when FIGURE is at or above the least value BAR
proc study::verdict {figure bar} {
    foreach value [list $figure $bar] {
        if {![string is double -strict $value]} {
            error "can't judge '$value'"
        }
    }
    expr {$figure >= $bar ? "pass" : "fail"}
}

# ---------------------------------------------------------------------------
# Netlist variants
# ---------------------------------------------------------------------------

# Device lines of the extracted netlist as {line name d g s b model rest}
proc study::device {line} {
    if {![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> name d g s b model rest]} {
        return ""
    }
    list $name [string tolower $d] [string tolower $g] [string tolower $s] [string tolower $b] $model $rest
}

# Role of a device in a keeper: strong (P2), switch (P3), weak (P5) or ""
proc study::role {device} {
    lassign $device name d g s b model
    set ends [list $d $s]
    if {[string match *pfet_01v8_hvt $model] && $g in {co co_n}} {
        return weak
    }
    if {[string match *pfet_01v8 $model] && $g in {za zb} && ("xa" in $ends || "xb" in $ends)} {
        return strong
    }
    if {[string match *pfet_01v8 $model] && $g in {co co_n} && "y" in $ends} {
        return switch
    }
    return ""
}

# {W L} of the devices of ROLE in the netlist, which must all be alike;
# the role "evaluation" is the nfet on MFZ, and ROLES names the procedure
# that gives every other role
proc study::drawn_size {text role {roles role}} {
    set sizes {}
    foreach line [split $text \n] {
        set device [device $line]
        if {$device eq ""} {
            continue
        }
        set found [expr {$role eq "evaluation" ? ([lindex $device 2] eq "mfz" \
            && [string match *nfet_01v8 [lindex $device 5]]) : [$roles $device] eq $role}]
        if {$found} {
            if {![regexp {\yw=(\S+)} $line -> width] || ![regexp {\yl=(\S+)} $line -> length]} {
                error "no w and l in '$line'"
            }
            lappend sizes [list $width $length]
        }
    }
    set sizes [lsort -unique $sizes]
    if {[llength $sizes] != 1} {
        error "the $role devices have [llength $sizes] sizes: $sizes"
    }
    lindex $sizes 0
}

# The netlist with CHANGES applied: a dict that may hold strong {W L},
# weak {W L}, weak_model NAME, cut 1 (P3 no longer drives P2's gate) or
# nostrong 1
proc study::variant {text changes} {
    set lines {}
    set found [dict create strong 0 weak 0 switch 0]
    foreach line [split $text \n] {
        set device [device $line]
        set role [expr {$device eq "" ? "" : [role $device]}]
        if {$role ne ""} {
            dict incr found $role
        }
        if {$role in {strong weak} && [dict exists $changes $role]} {
            lassign [dict get $changes $role] width length
            regsub {\yw=\S+} $line "w=$width" line
            regsub {\yl=\S+} $line "l=$length" line
        }
        if {$role eq "weak" && [dict exists $changes weak_model]} {
            regsub {sky130_fd_pr__pfet_01v8_hvt} $line [dict get $changes weak_model] line
        }
        if {$role eq "strong" && [dict exists $changes nostrong] && [dict get $changes nostrong]} {
            continue
        }
        if {$role eq "switch" && [dict exists $changes cut] && [dict get $changes cut]} {
            regsub -nocase {\y(za|zb)\y} $line {\1_cut} line
        }
        lappend lines $line
    }
    dict for {role count} $found {
        if {$count != 2} {
            error "expected two $role keeper devices in the netlist, found $count"
        }
    }
    join $lines \n
}

# Role of a device of the MFZ_N gate of dp_mf: pulldown (the two devices
# on XZN gated by A_N2 and B_N2), strong (P2), switch (P3) or ""
proc study::mf_role {device} {
    lassign $device name d g s b model
    set ends [list $d $s]
    if {[string match *nfet_01v8 $model] && $g in {a_n2 b_n2} && "xzn" in $ends} {
        return pulldown
    }
    if {[string match *pfet_01v8 $model] && $g eq "zzn" && "xzn" in $ends} {
        return strong
    }
    if {[string match *pfet_01v8 $model] && $g eq "mfz_n" && "zzn" in $ends} {
        return switch
    }
    return ""
}

# The dp_mf netlist with the gates of MFZ_N's two pull-down devices moved
# to a new last port OFF and, with CUT, P3 of MFZ_N moved off ZZN so that
# P2 stays off
proc study::mf_branch {text {cut 0}} {
    set lines {}
    set gates {}
    set switches 0
    set headers 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+dp_mf\s} $line]} {
            append line " OFF"
            incr headers
        }
        set device [device $line]
        set role [expr {$device eq "" ? "" : [mf_role $device]}]
        if {$role eq "pulldown"} {
            lappend gates [lindex $device 2]
            regsub {^(\S+\s+\S+\s+)\S+} $line {\1off} line
        }
        if {$role eq "switch"} {
            incr switches
            if {$cut} {
                regsub -nocase {\yzzn\y} $line zzn_cut line
            }
        }
        lappend lines $line
    }
    if {$headers != 1} {
        error "expected one .subckt dp_mf line, found $headers"
    }
    if {[lsort $gates] ne {a_n2 b_n2}} {
        error "expected pull-down devices on xzn gated by a_n2 and b_n2, found gates {[lsort $gates]}"
    }
    if {$cut && $switches != 1} {
        error "expected one switch of MFZ_N, found $switches"
    }
    join $lines \n
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Title, models, seed, temperature and supply of a study deck; a SEED of 1
# or more draws that mismatch sample from the corner's _mm section
proc study::header {title corner temp {seed 0}} {
    variable ::char::kit_lib
    set section [expr {$seed ? "[dict get $corner process]_mm" : [dict get $corner process]}]
    list "* keeper study: $title" \
        ".lib \"$::env(PDK_ROOT)/$::env(PDK)/$kit_lib\" $section" \
        ".option seed=[expr {max($seed, 1)}]" ".temp $temp" ".param vdd=[dict get $corner vdd]"
}

# A bench deck of benches/decks.tcl at CORNER, with the netlist inline,
# parameters PARAMS and more lines before .end
proc study::bench_deck {name corner temp netlist params {extra {}} {seed 0}} {
    set lines [header "$name at [dict get $corner name], $temp C" $corner $temp $seed]
    dict for {key value} $params {
        lappend lines ".param $key=$value"
    }
    lappend lines $netlist
    set body [split [bench::$name] \n]
    set end [lsearch -exact $body .end]
    lappend lines {*}[lrange $body 1 [expr {$end - 1}]] {*}$extra .end
    join $lines \n
}

# Gate level of P2 over a CO-holding evaluation of the hold deck
proc study::gate_measures {} {
    set times [bench::cycle 0 $bench::hold]
    set open [dict get $times open]
    set lines {}
    foreach {name after} {z_100p 100e-12 z_1n 1e-9 z_100n 100e-9 z_1u 1e-6} {
        lappend lines ".meas tran $name find v(xdut.za) at=[bench::time [expr {$open + $after}]]"
    }
    return $lines
}

# Dynamic node at the end of each holding evaluation of the hold deck,
# after the sharing at the start has recovered
proc study::end_measures {} {
    set lines {}
    set index 0
    foreach state [bench::states] {
        set times [bench::cycle $index $bench::hold]
        incr index
        set pin [bench::holding $state]
        set node [string tolower [dict get $bench::dynamic $pin]]
        lappend lines ".meas tran end_${node}_$index find v(xdut.$node) at=[bench::time [dict get $times fall]]"
    }
    return $lines
}

# Least end value of each output as a share of VDD
proc study::end_values {results task vdd} {
    set least [dict create CO 1e9 CO_N 1e9]
    set index 0
    foreach state [bench::states] {
        incr index
        set pin [bench::holding $state]
        set node [string tolower [dict get $bench::dynamic $pin]]
        set value [expr {[value $results $task end_${node}_$index] / $vdd}]
        dict set least $pin [expr {min([dict get $least $pin], $value)}]
    }
    list [dict get $least CO] [dict get $least CO_N]
}

# Supply current of two cells held evaluated at CORNER and TEMP, one with
# CO high and one with CO_N high, so that each weak keeper of the gate that
# fell is off across VPWR and X. Every input is off, so the nodes inside
# the pull-down stacks are set by leakage alone. ngspice's dynamic gmin
# stepping can fail on them at ff and -40 C before its true gmin stepping
# finds the point, and that warning fails the log check, so the operating
# point is found by the fixed gmin ladder instead.
proc study::leakage_deck {corner temp netlist} {
    set lines [header "leakage at [dict get $corner name], $temp C" $corner $temp]
    lappend lines ".option gminsteps=20" $netlist "Vck ck 0 {vdd}" "Vgnd vgnd 0 0" "Vhigh high 0 {vdd}" \
        "Vlow low 0 0"
    foreach {name state} {co {1 0 0} co_n {0 0 0}} {
        set rails [bench::rails $state]
        set nodes [lmap pin $bench::inputs {expr {[dict get $rails $pin] ? "high" : "low"}}]
        lappend lines "Vpwr_$name pwr_$name 0 {vdd}" \
            "Xcell_$name $nodes ck out_$name out_n_$name pwr_$name vgnd pwr_$name vgnd dp_carry" \
            "Cout_$name out_$name 0 2f" "Cout_n_$name out_n_$name 0 2f"
    }
    lappend lines ".tran 100p 20n"
    foreach name {co co_n} {
        lappend lines ".meas tran leak_$name avg par('-i(vpwr_$name)*vdd') from=10n to=20n"
    }
    lappend lines .end
    join $lines \n
}

# Late-input delay: MFY (then MFZ_N) with CK, CI (then CI_N) LATE after
proc study::delay_deck {corner netlist} {
    variable late
    set ramp $bench::ramp
    set lines [header "late input at [dict get $corner name]" $corner [dict get $corner temp]]
    lappend lines $netlist "Vpwr vpwr 0 {vdd}" "Vgnd vgnd 0 0"
    set first  [bench::cycle 0 3e-9]
    set second [bench::cycle 1 3e-9]
    set clock {0 0}
    foreach times [list $first $second] {
        lappend clock [bench::time [dict get $times rise]] 0 [bench::time [dict get $times open]] {{vdd}} \
            [bench::time [dict get $times end]] {{vdd}} [bench::time [dict get $times next]] 0
    }
    lappend lines "Vck ck 0 pwl([join $clock])"
    set sources [dict create]
    foreach {early late_pin times} [list MFY CI $first MFZ_N CI_N $second] {
        set input [dict get $times input]
        set fall [dict get $times fall]
        dict set sources $early [list $input $fall]
        dict set sources $late_pin [list [expr {$input + $late}] $fall]
    }
    foreach pin {MFZ MFZ_N MFY MFY_N CI CI_N} {
        set node "dut_[string tolower $pin]"
        if {[dict exists $sources $pin]} {
            lassign [dict get $sources $pin] up down
            lappend lines "V$node $node 0 pwl(0 0 [bench::time $up] 0 [bench::time [expr {$up + $ramp}]] {vdd}\
                [bench::time $down] {vdd} [bench::time [expr {$down + $ramp}]] 0)"
        } else {
            lappend lines "V$node $node 0 0"
        }
    }
    lappend lines "Xdut [bench::ports dut dut_ci dut_ci_n co co_n] dp_carry" {*}[bench::load_lines]
    lappend lines ".tran 2p [bench::time [dict get [bench::cycle 2 3e-9] start]]"
    lappend lines ".meas tran co_late trig v(dut_ci) val='vdd/2' rise=1 targ v(co) val='vdd/2' rise=1"
    lappend lines ".meas tran co_n_late trig v(dut_ci_n) val='vdd/2' rise=1 targ v(co_n) val='vdd/2' rise=1"
    lappend lines .end
    join $lines \n
}

# MFZ_N of dp_mf with both pull-down gates at noise times VDD, A and B
# high, and CK high for the hold length after one precharge
proc study::branch_deck {corner temp netlist params} {
    set lines [header "worst branch of MFZ_N at [dict get $corner name], $temp C" $corner $temp]
    dict for {key value} $params {
        lappend lines ".param $key=$value"
    }
    set times [bench::cycle 0 $bench::hold]
    set open [dict get $times open]
    set stop [expr {$open + $bench::hold}]
    lappend lines $netlist "Vpwr vpwr 0 {vdd}" "Vgnd vgnd 0 0" "Va a 0 {vdd}" "Vb b 0 {vdd}" \
        "Voff off 0 {noise*vdd}" \
        "Vck ck 0 pwl(0 0 [bench::time [dict get $times rise]] 0 [bench::time $open] {vdd})" \
        "Xdut a b ck mfz mfz_n mfy mfy_n vpwr vgnd off dp_mf"
    foreach pin {mfz mfz_n mfy mfy_n} {
        lappend lines "C$pin $pin 0 2f"
    }
    lappend lines ".tran 10p [bench::time $stop] 0 1n" \
        ".meas tran xzn min v(xdut.xzn) from=[bench::time $open] to=[bench::time $stop]" .end
    join $lines \n
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

proc study::measures {folder} {
    set path [file join $folder deck.log]
    set in [open $path]
    set text [read $in]
    close $in
    char::check_log $text $folder
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s+=\s+(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc study::value {results task name} {
    if {![dict exists $results $task]} {
        error "no run $task"
    }
    set values [dict get $results $task]
    if {![dict exists $values $name]} {
        error "$task printed no $name"
    }
    dict get $values $name
}

# Mean, sample standard deviation and least of a list
proc study::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs two values, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ($count - 1))}] [tcl::mathfunc::min {*}$values]
}

# Lines of a glitch table: a row for each corner and keeper set, a column
# for each {title key} of COLUMNS, holding the higher of the two outputs of
# the task KIND_keepers_corner_key
proc study::highest_table {title results names kind columns} {
    set header [format "%-6s %-12s" corner keepers]
    foreach {heading key} $columns {
        append header [format " %9s" $heading]
    }
    set lines [list $title $header]
    foreach name $names {
        foreach which {drawn weak_alone} {
            set row [format "%-6s %-12s" $name $which]
            foreach {heading key} $columns {
                set task "${kind}_${which}_${name}_$key"
                append row [format " %9.4f" [expr {max([value $results $task dp_carry_co],\
                    [value $results $task dp_carry_co_n])}]]
            }
            lappend lines $row
        }
    }
    return $lines
}

proc study::main {} {
    variable netlist
    variable mf
    variable limits
    variable work
    variable report
    variable noises
    variable strong
    variable weak
    variable samples
    variable sampled
    variable peaks
    variable bases
    variable starts

    exec signoff extract signoff/datapath.toml dp_carry >@stdout 2>@stderr
    exec signoff extract signoff/datapath.toml dp_mf >@stdout 2>@stderr
    set in [open $netlist]
    set text [read $in]
    close $in
    set in [open $mf]
    set mf_text [read $in]
    close $in
    set corners [char::read_corners $limits]
    set held [row_params $limits hold_dp_carry_co]
    set noise [dict get $held noise]
    set hot [dict get $held temp]
    set glitch [row_params $limits glitch_dp_carry_co]
    set names [lmap corner $corners {dict get $corner name}]
    set branch_row hold_dp_mf_mfz_n
    set branch [row_params $limits $branch_row]
    set branch_bar [row_bound $limits $branch_row min]
    set branch_netlists [dict create drawn [mf_branch $mf_text] weak_alone [mf_branch $mf_text 1]]

    set netlists [dict create drawn [variant $text {}] weak_alone [variant $text {cut 1}] \
        no_strong [variant $text {nostrong 1}]]
    foreach size $strong {
        dict set netlists "strong_[join $size x]" [variant $text [dict create strong $size]]
    }
    foreach length $weak {
        dict set netlists "weak_$length" [variant $text [dict create cut 1 weak [list 0.42 $length]]]
        dict set netlists "both_$length" [variant $text [dict create weak [list 0.42 $length]]]
    }
    dict set netlists weak_svt [variant $text {weak_model sky130_fd_pr__pfet_01v8}]
    dict set netlists alone_svt [variant $text {cut 1 weak_model sky130_fd_pr__pfet_01v8}]

    # hold against noise, both keepers and the weak one alone
    set tasks [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        foreach which {drawn weak_alone} {
            foreach level $noises {
                set task "hold_${which}_${name}_$level"
                dict set tasks $task [list [file join $work $task] \
                    [bench_deck hold $corner $hot [dict get $netlists $which] [dict create noise $level] [gate_measures]]]
            }
        }
        foreach size $strong {
            set which "strong_[join $size x]"
            set task "hold_${which}_$name"
            dict set tasks $task [list [file join $work $task] \
                [bench_deck hold $corner $hot [dict get $netlists $which] [dict create noise $noise]]]
        }
        foreach length $weak {
            set task "leak_${length}_$name"
            dict set tasks $task [list [file join $work $task] \
                [bench_deck hold $corner $hot [dict get $netlists weak_$length] [dict create noise 0] [end_measures]]]
            set task "alone_${length}_$name"
            dict set tasks $task [list [file join $work $task] \
                [bench_deck hold $corner $hot [dict get $netlists weak_$length] [dict create noise $noise] [end_measures]]]
            set task "both_${length}_$name"
            dict set tasks $task [list [file join $work $task] \
                [bench_deck hold $corner $hot [dict get $netlists both_$length] [dict create noise $noise] [end_measures]]]
        }
        foreach which {drawn weak_alone} {
            set task "glitch_${which}_$name"
            dict set tasks $task [list [file join $work $task] \
                [bench_deck glitch $corner [dict get $corner temp] [dict get $netlists $which] \
                    $glitch]]
            foreach peak $peaks {
                foreach base $bases {
                    set task "peak_${which}_${name}_${peak}_$base"
                    dict set tasks $task [list [file join $work $task] \
                        [bench_deck glitch $corner [dict get $corner temp] [dict get $netlists $which] \
                            [dict create glitch_peak $peak glitch_base_ps $base]]]
                }
            }
            foreach start $starts {
                set task "start_${which}_${name}_$start"
                set lag $bench::lag
                set bench::lag $start
                dict set tasks $task [list [file join $work $task] \
                    [bench_deck glitch $corner [dict get $corner temp] [dict get $netlists $which] $glitch]]
                set bench::lag $lag
            }
        }
        foreach which [concat drawn no_strong [lmap size $strong {string cat strong_ [join $size x]}] \
                [lmap length $weak {string cat both_ $length}]] {
            set task "late_${which}_$name"
            dict set tasks $task [list [file join $work $task] [delay_deck $corner [dict get $netlists $which]]]
        }
    }
    foreach corner $corners {
        set name [dict get $corner name]
        foreach which {drawn weak_alone} {
            set task "branch_${which}_$name"
            dict set tasks $task [list [file join $work $task] [branch_deck $corner [dict get $branch temp] \
                [dict get $branch_netlists $which] [dict create noise [dict get $branch noise]]]]
        }
        foreach which {drawn weak_svt} {
            set task "hold_${which}_$name"
            if {![dict exists $tasks $task]} {
                dict set tasks $task [list [file join $work $task] \
                    [bench_deck hold $corner $hot [dict get $netlists $which] [dict create noise $noise]]]
            }
            foreach temp [list [dict get $corner temp] $hot] {
                set task "leakage_${which}_${name}_$temp"
                dict set tasks $task [list [file join $work $task] \
                    [leakage_deck $corner $temp [dict get $netlists $which]]]
            }
            set task "late_${which}_$name"
            dict set tasks $task [list [file join $work $task] [delay_deck $corner [dict get $netlists $which]]]
        }
        set task "leak_svt_$name"
        dict set tasks $task [list [file join $work $task] \
            [bench_deck hold $corner $hot [dict get $netlists alone_svt] [dict create noise 0] [end_measures]]]
    }

    set fast [lindex $corners [lsearch -exact $names ff]]
    foreach size $sampled {
        set which "strong_[join $size x]"
        for {set seed 1} {$seed <= $samples} {incr seed} {
            set task "sample_${which}_$seed"
            dict set tasks $task [list [file join $work $task] \
                [bench_deck hold $fast $hot [dict get $netlists $which] [dict create noise $noise] {} $seed]]
        }
    }

    file delete -force $work
    set start [clock milliseconds]
    set status [char::run_decks $tasks [char::core_count]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set results [dict create]
    dict for {task code} $status {
        if {$code != 0} {
            error "ngspice failed on $task (exit $code)"
        }
        dict set results $task [measures [lindex [dict get $tasks $task] 0]]
    }

    # report
    set lines [list "# keeper_study.txt: results of benches/keeper_study.tcl" \
        "# Generated by benches/keeper_study.tcl on [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC;\
            [dict size $tasks] ngspice runs in [format %.0f $seconds] s." \
        "# Extracted dp_carry and dp_mf (signoff extract). X is the least dynamic node voltage" \
        "# over the hold bench, as a share of VDD, at $hot C." ""]
    set evaluation [drawn_size $text evaluation]
    set drawn_weak [drawn_size $text weak]
    set drawn_strong [drawn_size $text strong]
    set ratio [expr {[lindex $evaluation 0] / [lindex $evaluation 1]}]
    lappend lines "## K = (W/L) keeper / (W/L) evaluation, evaluation device [join $evaluation /] um"
    lappend lines [format "weak drawn %s um hvt K = %.3f; strong drawn %s um K = %.3f" [join $drawn_weak /] \
        [expr {[lindex $drawn_weak 0] / [lindex $drawn_weak 1] / $ratio}] [join $drawn_strong /] \
        [expr {[lindex $drawn_strong 0] / [lindex $drawn_strong 1] / $ratio}]] ""

    lappend lines "## X against noise, drawn keepers and the weak keeper alone; Z of the CO gate in V"
    lappend lines [format "%-6s %-12s %-6s %8s %8s %8s %8s %8s %8s" corner keepers noise \
        CO CO_N Z100p Z1n Z100n Z1u]
    foreach name $names {
        foreach which {drawn weak_alone} {
            foreach level $noises {
                set task "hold_${which}_${name}_$level"
                set row [format "%-6s %-12s %-6s %8.4f %8.4f" $name $which $level \
                    [value $results $task dp_carry_co] [value $results $task dp_carry_co_n]]
                foreach z {z_100p z_1n z_100n z_1u} {
                    append row [format " %8.3f" [value $results $task $z]]
                }
                lappend lines $row
            }
        }
    }
    lappend lines ""

    lappend lines "## Strong keeper sweep, noise $noise, $hot C"
    lappend lines [format "%-10s %7s %8s %8s %8s %8s %8s %8s" "W/L um" K CO_tt CO_N_tt CO_ss CO_N_ss CO_ff CO_N_ff]
    foreach size $strong {
        set which "strong_[join $size x]"
        set row [format "%-10s %7.3f" [join $size /] [expr {[lindex $size 0] / [lindex $size 1] / $ratio}]]
        foreach name $names {
            append row [format " %8.4f %8.4f" [value $results hold_${which}_$name dp_carry_co] \
                [value $results hold_${which}_$name dp_carry_co_n]]
        }
        lappend lines $row
    }
    lappend lines ""

    set pulldown [drawn_size $mf_text pulldown mf_role]
    set mf_strong [drawn_size $mf_text strong mf_role]
    lappend lines "## Worst branch of dp_mf: MFZ_N with both pull-down gates at noise [dict get $branch noise],\
        A and B high, [dict get $branch temp] C, least XZN / VDD over 1 us"
    lappend lines [format "%-6s %-12s %8s %8s" corner keepers XZN verdict]
    foreach corner $corners {
        set name [dict get $corner name]
        foreach which {drawn weak_alone} {
            set figure [expr {[value $results branch_${which}_$name xzn] / [dict get $corner vdd]}]
            lappend lines [format "%-6s %-12s %8.4f %8s" $name $which $figure [verdict $figure $branch_bar]]
        }
    }
    lappend lines [format "# Strong keeper of MFZ_N drawn %s um, K = %.3f against one pull-down device of %s um;" \
        [join $mf_strong /] [expr {[lindex $mf_strong 0] / [lindex $mf_strong 1] \
        / ([lindex $pulldown 0] / [lindex $pulldown 1])}] [join $pulldown /]]
    lappend lines "# the verdict is against min $branch_bar of row $branch_row. weak_alone has P3 of MFZ_N cut." ""

    lappend lines "## Mismatch at ff, noise $noise, $hot C, $samples samples (seeds 1 to $samples)"
    lappend lines [format "%-10s %7s %8s %8s %8s %8s %8s %8s" "W/L um" K CO_mean CO_sigma CO_least CO_N_mean CO_N_sigma CO_N_least]
    foreach size $sampled {
        set which "strong_[join $size x]"
        set row [format "%-10s %7.3f" [join $size /] [expr {[lindex $size 0] / [lindex $size 1] / $ratio}]]
        foreach figure {dp_carry_co dp_carry_co_n} {
            set values {}
            for {set seed 1} {$seed <= $samples} {incr seed} {
                lappend values [value $results sample_${which}_$seed $figure]
            }
            lassign [spread $values] mean sigma least
            append row [format " %8.4f %8.4f %8.4f" $mean $sigma $least]
        }
        lappend lines $row
    }
    lappend lines ""

    foreach {kind title} [list leak "Weak keeper alone, inputs at 0 V" alone "Weak keeper alone, noise $noise" \
            both "Weak keeper with the drawn strong keeper, noise $noise"] {
        foreach {figure what} {least "least over the evaluation" end "at the end of the evaluation"} {
            lappend lines "## $title, $hot C, X $what"
            lappend lines [format "%-10s %7s %8s %8s %8s %8s %8s %8s" "W/L um" K CO_tt CO_N_tt CO_ss CO_N_ss CO_ff CO_N_ff]
            foreach length $weak {
                set row [format "%-10s %7.3f" 0.42/$length [expr {0.42 / $length / $ratio}]]
                foreach corner $corners {
                    set task "${kind}_${length}_[dict get $corner name]"
                    if {$figure eq "least"} {
                        set pair [list [value $results $task dp_carry_co] [value $results $task dp_carry_co_n]]
                    } else {
                        set pair [end_values $results $task [dict get $corner vdd]]
                    }
                    append row [format " %8.4f %8.4f" {*}$pair]
                }
                lappend lines $row
            }
            lappend lines ""
        }
    }

    lappend lines "## Glitch of [dict get $glitch glitch_peak] VDD and [dict get $glitch glitch_base_ps] ps, corner temperatures, highest output / VDD"
    lappend lines [format "%-6s %-12s %8s %8s" corner keepers CO CO_N]
    foreach name $names {
        foreach which {drawn weak_alone} {
            set task "glitch_${which}_$name"
            lappend lines [format "%-6s %-12s %8.4f %8.4f" $name $which \
                [value $results $task dp_carry_co] [value $results $task dp_carry_co_n]]
        }
    }
    lappend lines ""

    set columns {}
    foreach peak $peaks {
        foreach base $bases {
            lappend columns $peak/$base "${peak}_$base"
        }
    }
    lappend lines {*}[highest_table "## Glitch peak and base, corner temperatures, highest of CO and CO_N / VDD" \
        $results $names peak $columns] ""

    set columns {}
    foreach start $starts {
        lappend columns "[format %.0f [expr {$start * 1e12}]]ps" $start
    }
    lappend lines {*}[highest_table "## Glitch start after CK is high, [dict get $glitch glitch_peak] VDD and\
        [dict get $glitch glitch_base_ps] ps, highest of CO and CO_N / VDD" $results $names start $columns] ""

    lappend lines "## Weak keeper threshold: hvt (drawn) against pfet_01v8 of the same size"
    lappend lines [format "%-6s %-10s %9s %9s %9s %9s %9s %9s %9s" corner weak leak_co leak_co_n \
        leak_co_hot leak_con_hot hold_co hold_co_n CI-CO]
    foreach corner $corners {
        set name [dict get $corner name]
        foreach which {drawn weak_svt} {
            set hold [expr {$which eq "drawn" ? "hold_drawn_${name}_$noise" : "hold_${which}_$name"}]
            set row [format "%-6s %-10s" $name [expr {$which eq "drawn" ? "hvt" : "svt"}]]
            foreach temp [list [dict get $corner temp] $hot] {
                set task "leakage_${which}_${name}_$temp"
                foreach figure {leak_co leak_co_n} {
                    append row [format " %9.3f" [expr {[value $results $task $figure] * 1e9}]]
                }
            }
            append row [format " %9.4f %9.4f %9.1f" [value $results $hold dp_carry_co] \
                [value $results $hold dp_carry_co_n] [expr {[value $results late_${which}_$name co_late] * 1e12}]]
            lappend lines $row
        }
    }
    lappend lines "# Leakage in nW, at the corner's temperature and at $hot C; hold at noise $noise and $hot C;"
    lappend lines "# CI-CO is the late-input delay in ps."
    set row "# svt weak keeper alone, inputs at 0 V, $hot C, least X (CO, CO_N):"
    foreach name $names {
        append row [format " %s %.4f %.4f" $name [value $results leak_svt_$name dp_carry_co] \
            [value $results leak_svt_$name dp_carry_co_n]]
    }
    lappend lines $row ""

    lappend lines "## Late input ([format %.0f [expr {$::study::late * 1e12}]] ps after CK), delay to the output in ps, corner temperatures"
    lappend lines [format "%-6s %-17s %8s %8s %9s %9s" corner keepers CI-CO CIN-CON penalty penalty_n]
    foreach name $names {
        set base_co [value $results late_no_strong_$name co_late]
        set base_con [value $results late_no_strong_$name co_n_late]
        foreach which [concat no_strong drawn [lmap size $strong {string cat strong_ [join $size x]}] \
                [lmap length $weak {string cat both_ $length}]] {
            set task "late_${which}_$name"
            set co [value $results $task co_late]
            set con [value $results $task co_n_late]
            lappend lines [format "%-6s %-17s %8.1f %8.1f %9.1f %9.1f" $name $which [expr {$co * 1e12}] \
                [expr {$con * 1e12}] [expr {($co - $base_co) * 1e12}] [expr {($con - $base_con) * 1e12}]]
        }
    }

    file mkdir [file dirname $report]
    set out [open $report w]
    puts $out [join $lines \n]
    close $out
    puts [join $lines \n]
}

if {[info script] eq $::argv0} {
    study::main
}
