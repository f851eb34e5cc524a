# ===========================================================================
# sizing_study.tcl: output inverter and evaluation sizing of dp_carry
# ===========================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source char/setup.tcl
source char/decks.tcl
source char/jobs.tcl
source benches/decks.tcl
source benches/keeper_study.tcl
source benches/chain.tcl

namespace eval sizing {
    # p fingers of 0.84 um in each output inverter, and the n row width
    variable fingers {1 2 3}
    variable widths  {0.42 0.63 0.84}

    # margins on the locked rows that a chosen point must keep, in VDD
    variable hold_margin   0.02
    variable glitch_margin 0.02

    variable limits  signoff/datapath.limits.toml
    variable work    build/sizing
    variable report  reports/sizing_study.txt
    variable sum     build/extracted/dp_sum.spice
    variable links   {tech layout cells signoff lef}
    variable magicrc ""
}

# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

proc sizing::point_name {fingers width} {
    return "p${fingers}_n$width"
}

proc sizing::points {} {
    variable fingers
    variable widths
    set points {}
    foreach count $fingers {
        foreach width $widths {
            lappend points [point_name $count $width] [dict create p_fingers $count n_w $width]
        }
    }
    return $points
}

# Sign-off subset of one point: the drawn CELL and the committed tap
proc sizing::config {cell} {
    join [list \
        {include = "signoff/datapath.limits.toml"} \
        {} \
        {[library]} \
        "cells     = \[\"$cell\", \"dp_tap\"\]" \
        {layout    = "build/gds/{cell}.gds"} \
        {schematic = "build/schematic/{cell}.spice"} \
        {lef       = ["build/lef/{cell}.lef", "lef/dp12t.lef"]} \
        {verilog   = "cells/{cell}.v"} \
        {tap       = "dp_tap"} \
    ] \n
}

# A run folder for one point: the sources linked in, the tap's views beside
proc sizing::prepare {folder cell} {
    variable links
    file delete -force $folder
    file mkdir [file join $folder build gds] [file join $folder build lef] \
        [file join $folder build schematic]
    foreach link $links {
        file link -symbolic [file join $folder $link] [file join [pwd] $link]
    }
    file copy build/gds/dp_tap.gds [file join $folder build gds dp_tap.gds]
    file copy lef/dp_tap.lef [file join $folder build lef dp_tap.lef]
    file copy cells/dp_tap.spice [file join $folder build schematic dp_tap.spice]
    set out [open [file join $folder point.toml] w]
    puts $out [config $cell]
    close $out
}

# Draws, checks and extracts CELL at one point in FOLDER. Returns a dict
# of the width in um, the area in um2, the verdict line of the sign-off
# subset and the count of single cuts with room for two.
proc sizing::draw {folder sizes {cell dp_carry}} {
    prepare $folder $cell
    set here [pwd]
    set rc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
    cd $folder
    try {
        set ::env(DP_SIZES) $sizes
        set ::env(CELL) $cell
        if {[catch {exec magic -dnull -noconsole -rcfile $rc layout/build.tcl </dev/null >build.log 2>@1}]
                || ![regexp -line "^built $cell\$" [char::slurp build.log "Magic log"]]} {
            error "$folder: Magic did not draw $cell (build.log)"
        }
        unset ::env(DP_SIZES)
        catch {exec signoff run point.toml --only drc,lvs,lef,abutment,original >signoff.log 2>@1}
        set verdict [lindex [split [string trim [char::slurp signoff.log "sign-off log"]] \n] end]
        if {[catch {exec signoff extract point.toml $cell >extract.log 2>@1}]} {
            error "$folder: signoff extract failed (extract.log)"
        }
        if {[catch {exec $::env(PYTHON_EXE) [file join $here tech cuts.py] --out cuts.csv \
                $cell=build/gds/$cell.gds >cuts.log 2>@1}]} {
            error "$folder: the cut count failed (cuts.log)"
        }
        set room [cut_room [char::slurp cuts.csv "cut count"]]
        lassign [char::lef_size build/lef/$cell.lef $cell] width height
    } finally {
        catch {unset ::env(DP_SIZES)}
        cd $here
    }
    dict create width $width area [expr {$width * $height}] verdict $verdict room $room
}

# Single cuts with room for two, summed over the layers of a cuts.csv
proc sizing::cut_room {text} {
    set total 0
    set rows 0
    foreach line [split $text \n] {
        if {$line eq "" || [string match #* $line] || [string match design,* $line]} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is integer -strict [lindex $fields 4]]} {
            error "cuts.csv: can't read '$line'"
        }
        incr total [lindex $fields 4]
        incr rows
    }
    if {!$rows} {
        error "cuts.csv holds no row"
    }
    return $total
}

# ---------------------------------------------------------------------------
# Simulations
# ---------------------------------------------------------------------------

# Decks of one point: the chain, and the hold, glitch and sharing benches
# of the locked rows, at every corner; the weak keeper alone at ff
proc sizing::tasks {name folder corners} {
    variable limits
    variable sum
    set netlist [file join $folder build extracted dp_carry.spice]
    set text [char::slurp $netlist "extracted netlist"]
    set held [study::row_params $limits hold_dp_carry_co]
    set glitch [study::row_params $limits glitch_dp_carry_co]
    set hot [dict get $held temp]
    set noise [dict create noise [dict get $held noise]]
    set tasks [dict create]
    foreach corner $corners {
        set cname [dict get $corner name]
        set base [file join $folder runs]
        dict set tasks "$name/chain_$cname" [list [file join $base chain_$cname] \
            [chain::carry_deck $cname $netlist $sum]]
        dict set tasks "$name/hold_$cname" [list [file join $base hold_$cname] \
            [study::bench_deck hold $corner $hot [study::variant $text {}] $noise]]
        dict set tasks "$name/glitch_$cname" [list [file join $base glitch_$cname] \
            [study::bench_deck glitch $corner [dict get $corner temp] [study::variant $text {}] $glitch]]
        dict set tasks "$name/sharing_$cname" [list [file join $base sharing_$cname] \
            [study::bench_deck sharing $corner [dict get $corner temp] [study::variant $text {}] {}]]
        if {$cname eq "ff"} {
            dict set tasks "$name/alone_$cname" [list [file join $base alone_$cname] \
                [study::bench_deck hold $corner $hot [study::variant $text {cut 1}] $noise]]
        }
    }
    return $tasks
}

# ---------------------------------------------------------------------------
# Figures and the choice
# ---------------------------------------------------------------------------

# The figure of a bench over CO and CO_N: the least dynamic node of a hold
# run, the higher output of a glitch or sharing run
proc sizing::pair_figure {bench co co_n} {
    foreach value [list $co $co_n] {
        if {![string is double -strict $value]} {
            error "$bench: '$value' is not a number"
        }
    }
    switch -- $bench {
        hold            {return [expr {min($co, $co_n)}]}
        glitch - sharing {return [expr {max($co, $co_n)}]}
        default         {error "no bench '$bench'"}
    }
}

# Figures of one point at each corner from its finished runs
proc sizing::collect {name folder corners} {
    set figures [dict create]
    foreach corner $corners {
        set cname [dict get $corner name]
        set vdd [dict get $corner vdd]
        set base [file join $folder runs]
        set chain [chain::figures dp_carry [file join $base chain_$cname deck.log] $vdd]
        foreach key {delay_ps energy_fj precharge_ps} {
            dict set figures $cname $key [dict get $chain $key]
        }
        foreach {bench key} {hold hold glitch glitch sharing sharing} {
            set values [study::measures [file join $base ${bench}_$cname]]
            foreach output {co co_n} {
                if {![dict exists $values dp_carry_$output]} {
                    error "$name: the $bench run at $cname printed no dp_carry_$output"
                }
            }
            dict set figures $cname $key [pair_figure $bench [dict get $values dp_carry_co] \
                [dict get $values dp_carry_co_n]]
        }
        if {$cname eq "ff"} {
            set values [study::measures [file join $base alone_$cname]]
            dict set figures $cname alone [expr {min([dict get $values dp_carry_co], [dict get $values dp_carry_co_n])}]
        }
    }
    return $figures
}

# Whether a point keeps the locked rows with the margins at every corner,
# with its drawing clean and two cuts wherever they fit; the reason if not
proc sizing::judge {drawn figures hold_bar glitch_bar sharing_bar} {
    variable hold_margin
    variable glitch_margin
    if {![string match "SIGNOFF PARTIAL*" [dict get $drawn verdict]]} {
        return "drawing: [dict get $drawn verdict]"
    }
    if {[dict get $drawn room] != 0} {
        return "[dict get $drawn room] single cuts with room for two"
    }
    dict for {cname values} $figures {
        if {[dict get $values hold] < $hold_bar + $hold_margin} {
            return [format "hold %.3f at %s" [dict get $values hold] $cname]
        }
        if {[dict get $values glitch] > $glitch_bar - $glitch_margin} {
            return [format "glitch %.3f at %s" [dict get $values glitch] $cname]
        }
        if {[dict get $values sharing] > $sharing_bar - $glitch_margin} {
            return [format "sharing %.3f at %s" [dict get $values sharing] $cname]
        }
    }
    return ""
}

# The passing point of least delay-energy product at ss; on a tie the
# smaller area
proc sizing::choose {results} {
    set best ""
    set best_key ""
    dict for {name result} $results {
        if {[dict get $result reason] ne ""} {
            continue
        }
        set ss [dict get $result figures ss]
        set key [list [expr {[dict get $ss delay_ps] * [dict get $ss energy_fj]}] \
            [dict get $result drawn area]]
        if {$best eq "" || [lindex $key 0] < [lindex $best_key 0]
                || ([lindex $key 0] == [lindex $best_key 0] && [lindex $key 1] < [lindex $best_key 1])} {
            set best $name
            set best_key $key
        }
    }
    if {$best eq ""} {
        error "no point keeps the locked rows"
    }
    return $best
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

proc sizing::report_lines {results chosen corners seconds runs} {
    variable hold_margin
    variable glitch_margin
    set lines [list "# sizing_study.txt: results of benches/sizing_study.tcl" \
        "# Generated by benches/sizing_study.tcl on [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC;\
            $runs ngspice runs in [format %.0f $seconds] s." \
        "# Each point redrawn by Magic, checked (drc, lvs, lef, abutment, original), extracted by signoff extract." \
        "# Chain: 8 dp_carry, each carry loaded by the next dp_carry and a dp_sum (benches/chain.tcl)." \
        "# Hold, glitch and sharing: the benches of the locked rows; hold is the least, glitch and sharing the" \
        "# greatest of CO and CO_N, in VDD. Alone: hold with the weak keeper alone at ff." \
        [format "# Margins kept by a chosen point: hold %.2f VDD, glitch and sharing %.2f VDD." $hold_margin $glitch_margin] ""]
    lappend lines [format "%-9s %6s %5s %8s %7s %7s %7s %7s %7s %7s %7s" \
        point p_um area_um2 corner delay_ps fj_bit pre_ps hold glitch sharing alone]
    dict for {name result} $results {
        set sizes [dict get $result sizes]
        foreach corner $corners {
            set cname [dict get $corner name]
            set values [dict get $result figures $cname]
            set alone [expr {[dict exists $values alone] ? [format %.3f [dict get $values alone]] : "-"}]
            lappend lines [format "%-9s %6.2f %5.1f %8s %7.1f %7.2f %7.1f %7.3f %7.3f %7.3f %7s" \
                $name [expr {0.84 * [dict get $sizes p_fingers]}] [dict get $result drawn area] $cname \
                [dict get $values delay_ps] [dict get $values energy_fj] [dict get $values precharge_ps] \
                [dict get $values hold] [dict get $values glitch] [dict get $values sharing] $alone]
        }
    }
    lappend lines "" "## Verdicts"
    dict for {name result} $results {
        set reason [dict get $result reason]
        set ss [dict get $result figures ss]
        lappend lines [format "%-9s %-5s delay-energy at ss %8.1f ps fJ%s" $name \
            [expr {$reason eq "" ? "pass" : "fail"}] \
            [expr {[dict get $ss delay_ps] * [dict get $ss energy_fj]}] \
            [expr {$reason eq "" ? "" : "; $reason"}]]
    }
    lappend lines "" "chosen $chosen [dict get $results $chosen sizes]"
    return $lines
}

proc sizing::main {argv} {
    variable limits
    variable work
    variable report
    set corners [char::read_corners $limits]
    set hold_bar [study::row_bound $limits hold_dp_carry_co min]
    set glitch_bar [study::row_bound $limits glitch_dp_carry_co max]
    set sharing_bar [study::row_bound $limits sharing_dp_carry_co max]
    foreach path [list build/gds/dp_tap.gds build/extracted/dp_sum.spice] {
        if {![file isfile $path]} {
            error "no $path: run make liberty first"
        }
    }

    # draw every point
    set results [dict create]
    set tasks [dict create]
    foreach {name sizes} [points] {
        if {[llength $argv] && $name ni $argv} {
            continue
        }
        set folder [file join $work $name]
        set drawn [draw $folder $sizes]
        puts "drew $name: [dict get $drawn width] um, [dict get $drawn room] cuts with room for two"
        dict set results $name [dict create sizes $sizes drawn $drawn]
        set tasks [dict merge $tasks [tasks $name $folder $corners]]
    }

    # simulate every point at once
    set start [clock milliseconds]
    set status [char::run_decks $tasks [char::core_count]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    dict for {task code} $status {
        if {$code != 0} {
            error "ngspice failed on $task (exit $code)"
        }
    }
    dict for {name result} $results {
        set figures [collect $name [file join $work $name] $corners]
        dict set results $name figures $figures
        dict set results $name reason [judge [dict get $result drawn] $figures $hold_bar $glitch_bar $sharing_bar]
    }
    set chosen [choose $results]
    set lines [report_lines $results $chosen $corners $seconds [dict size $tasks]]
    puts [join $lines \n]
    if {![llength $argv]} {
        set out [open $report w]
        puts $out [join $lines \n]
        close $out
    }
}

if {[info script] eq $::argv0} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr "sizing study: $message"
        exit 1
    }
}
