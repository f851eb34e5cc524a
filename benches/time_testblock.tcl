# ===========================================================================
# time_testblock.tcl: times one transient of the extracted test block
# ===========================================================================

namespace eval timing {
    variable supply  1.8
    variable gds     build/testblock/testblock.gds
    variable netlist build/testblock/testblock.spice
    variable deck    benches/testblock_tt.spice
    variable verilog macro/testblock.v
}

# Ports of the block netlist and its supplies, in the name order that
# macro/extract.tcl gives them
proc timing::block_ports {verilog} {
    if {![file isfile $verilog]} {
        error "$verilog can't be read"
    }
    set in [open $verilog]
    set text [read $in]
    close $in
    set ports {}
    foreach {-> name} [regexp -all -inline {\m(?:input|output|inout)\s+(?:wire\s+)?([A-Za-z_][A-Za-z0-9_]*)} $text] {
        lappend ports $name
    }
    if {$ports eq {}} {
        error "$verilog declares no port"
    }
    lsort -unique [concat $ports VGND VPWR]
}

# The deck's Xblock line must name every port in that order
proc timing::check_instance {deck verilog} {
    set ports [block_ports $verilog]
    set in [open $deck]
    set text [read $in]
    close $in
    if {![regexp -line -nocase {^Xblock\s+(.*)$((?:\n\+.*$)*)} $text -> first rest]} {
        error "$deck has no Xblock line"
    }
    regsub -all -line {^\+} $rest {} rest
    set nodes [lrange [concat $first $rest] 0 end-1]
    if {$nodes ne $ports} {
        error "Xblock of $deck connects {$nodes}, not the ports {$ports}"
    }
}

# Devices and capacitors of an extracted netlist
proc timing::count_devices {netlist} {
    if {![file isfile $netlist]} {
        error "$netlist was not written"
    }
    set in [open $netlist]
    set text [read $in]
    close $in
    set devices    [llength [regexp -all -line -inline {^[XM]\S*\s} $text]]
    set capacitors [llength [regexp -all -line -inline {^C\S*\s} $text]]
    if {$devices == 0} {
        error "$netlist holds no device"
    }
    list $devices $capacitors
}

# Step, stop time and largest step of the deck's .tran line
proc timing::tran_limits {deck} {
    set in [open $deck]
    set text [read $in]
    close $in
    set time {[0-9.]+(?:e[-+]?[0-9]+)?[a-z]*}
    if {![regexp -line -nocase "^\\.tran\\s+($time)\\s+($time)(?:\\s+$time\\s+($time))?\\s*\$" \
            $text -> step stop largest]} {
        error "$deck has no .tran line of literal times"
    }
    if {$largest eq ""} {
        error "$deck sets no largest step"
    }
    list $step $stop $largest
}

# Analysis seconds and every .meas of the deck, from the ngspice log
proc timing::measures {deck log} {
    set in [open $deck]
    set names [regexp -all -line -inline -nocase {^\.meas\S*\s+tran\s+(\S+)} [read $in]]
    close $in
    if {![file isfile $log]} {
        error "$log was not written"
    }
    set in [open $log]
    set text [read $in]
    close $in

    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $text -> analysis]
            || ![string is double -strict $analysis]} {
        error "$log gives no analysis time"
    }
    set values [dict create analysis $analysis]
    foreach {-> name} $names {
        set name [string tolower $name]
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]
                || ![string is double -strict $value]} {
            error "measure $name failed"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 1} {
        error "$deck has no measure"
    }
    return $values
}

# Rails within a tenth of the supply, delays positive
proc timing::check_levels {values} {
    variable supply
    set levels 0
    dict for {name value} [dict remove $values analysis] {
        if {[regexp {_high\d+$} $name]} {
            incr levels
            if {$value < 0.9 * $supply} {
                error "$name is $value V, under [expr {0.9 * $supply}] V"
            }
        } elseif {[regexp {_low\d+$} $name]} {
            incr levels
            if {$value > 0.1 * $supply} {
                error "$name is $value V, over [expr {0.1 * $supply}] V"
            }
        } elseif {$value <= 0} {
            error "$name is $value s"
        }
    }
    if {$levels == 0} {
        error "no output level is measured"
    }
}

# CPU seconds of the children that have ended, from /proc
proc timing::child_cpu {} {
    set in [open /proc/self/stat]
    set stat [read $in]
    close $in
    set fields [split [string trim [string range $stat [string last ) $stat]+1 end]]]
    expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}
}

# Run a command into a log; wall and CPU seconds
proc timing::run {log args} {
    set cpu   [child_cpu]
    set start [clock milliseconds]
    if {[catch {exec {*}$args </dev/null >& $log}]} {
        error "[lindex $args 0] failed, see $log"
    }
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    list $wall [expr {[child_cpu] - $cpu}]
}

proc timing::main {} {
    variable gds
    variable netlist
    variable deck
    variable verilog

    check_instance $deck $verilog
    foreach tool {magic ngspice getconf} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set magicrc $::env(PDK_ROOT)/$pdk/libs.tech/magic/$pdk.magicrc

    # Extraction
    set ::env(GDS) $gds
    set ::env(TOP) testblock
    set ::env(OUT) $netlist
    lassign [run build/testblock/extract.log \
        magic -dnull -noconsole -rcfile $magicrc macro/extract.tcl] extract_wall
    lassign [count_devices $netlist] devices capacitors

    # Transient
    set log build/testblock/testblock_tt.log
    set ::env(SPICE_USERINIT_DIR) [file normalize benches]
    lassign [run $log ngspice -b $deck] wall cpu
    set values [measures $deck $log]
    check_levels $values

    lassign [tran_limits $deck] step stop largest
    puts [format "testblock tt: %d devices, %d capacitors, %s simulated,\
        step %s, largest step %s, extraction %.1f s, ngspice %.1f s wall\
        %.1f s CPU %.1f s analysis" $devices $capacitors $stop $step $largest \
        $extract_wall $wall $cpu [dict get $values analysis]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    cd [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {timing::main} message]} {
        puts stderr "time_testblock: $message"
        exit 1
    }
}
