# ===========================================================================
# netlist.tcl: slice device list, SPICE and Verilog writers
# ===========================================================================

namespace eval dp {
    variable cellname  ""
    variable portlist  {}
    variable portinfo  [dict create]
    variable devices   [dict create]
    variable devorder  {}
    variable functions {}
    variable models    [dict create \
        nfet     sky130_fd_pr__nfet_01v8 \
        pfet     sky130_fd_pr__pfet_01v8 \
        pfet_hvt sky130_fd_pr__pfet_01v8_hvt]
}

# ---------------------------------------------------------------------------
# Description
# ---------------------------------------------------------------------------

proc dp::reset_netlist {name} {
    variable cellname $name
    variable portlist {}
    variable portinfo [dict create]
    variable devices  [dict create]
    variable devorder {}
    variable functions {}
}

# port NAME DIRECTION USE; ports keep their order
proc dp::port {name direction {use signal}} {
    variable portlist
    variable portinfo
    if {$direction ni {input output inout}} {
        error "port $name: direction '$direction' is not input, output or inout"
    }
    if {$use ni {signal clock power ground}} {
        error "port $name: use '$use' is not signal, clock, power or ground"
    }
    if {[dict exists $portinfo $name]} {
        error "port $name is given twice"
    }
    lappend portlist $name
    dict set portinfo $name [dict create direction $direction use $use]
}

# mos NAME KIND DRAIN GATE SOURCE BULK W L
proc dp::mos {name kind drain gate source bulk w l} {
    variable devices
    variable devorder
    variable models
    if {![dict exists $models $kind]} {
        error "device $name: kind '$kind' is not one of [dict keys $models]"
    }
    if {[dict exists $devices $name]} {
        error "device $name is given twice"
    }
    foreach {what value} [list w $w l $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "device $name: $what '$value' is not a positive length"
        }
    }
    if {$w < 0.42 || $l < 0.15} {
        error "device $name: W $w or L $l below the least size 0.42/0.15"
    }
    dict set devices $name [dict create kind $kind d $drain g $gate \
        s $source b $bulk w $w l $l]
    lappend devorder $name
}

# Size NAME of the slice being drawn: DEFAULT, or the value that the
# variable DP_SIZES of the environment (a Tcl dict) gives, so that a
# sizing sweep can draw each point from the one description
proc dp::size {name default} {
    if {![info exists ::env(DP_SIZES)] || $::env(DP_SIZES) eq ""} {
        return $default
    }
    set sizes $::env(DP_SIZES)
    if {[catch {dict size $sizes}]} {
        error "DP_SIZES '$sizes' is not a list of names and values"
    }
    if {![dict exists $sizes $name]} {
        return $default
    }
    set value [dict get $sizes $name]
    if {![string is double -strict $value] || $value <= 0} {
        error "DP_SIZES: $name '$value' is not a positive number"
    }
    return $value
}

# COUNT parallel fingers NAME0, NAME1, ... of one device, each W wide; a
# single finger keeps the name NAME
proc dp::fingers {name count kind drain gate source bulk w l} {
    if {![string is integer -strict $count] || $count < 1} {
        error "device $name: finger count '$count' is not a positive integer"
    }
    if {$count == 1} {
        dp::mos $name $kind $drain $gate $source $bulk $w $l
        return [list $name]
    }
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        dp::mos $name$i $kind $drain $gate $source $bulk $w $l
        lappend names $name$i
    }
    return $names
}

# Strip items of the fingers NAMES between OUT and SUPPLY, ending on
# SUPPLY: an odd count starts on OUT, an even one on SUPPLY
proc dp::finger_items {names out supply} {
    set node [expr {[llength $names] % 2 ? $out : $supply}]
    set items [list $node]
    foreach name $names {
        set node [expr {$node eq $out ? $supply : $out}]
        lappend items $name $node
    }
    return $items
}

# Keeper {W L} of ratio K = (W/L) keeper / (W/L) evaluation against one
# evaluation device W_EVAL/0.15: W held at 0.42 and L on the device
# generator's 0.01 um step, or W widened where L would fall under 0.15
proc dp::keeper_size {k w_eval} {
    foreach value [list $k $w_eval] {
        if {![string is double -strict $value] || $value <= 0} {
            error "keeper size: '$value' is not a positive number"
        }
    }
    set l [expr {round(0.42 * 0.15 / ($k * $w_eval) * 100) / 100.0}]
    if {$l >= 0.15} {
        return [list 0.42 $l]
    }
    return [list [expr {ceil($k * $w_eval * 100 - 1e-6) / 100.0}] 0.15]
}

# Precharge, keepers and output inverter of one footed domino gate with
# the differential-controlled keeper: X precharged on CK, OUT its
# inverter, Z the strong keeper's gate, Y the clock inverse, PBULK and
# NBULK the bodies, WEAK and STRONG the keepers' {W L}. The output
# inverter has P_FINGERS pfet fingers of 0.84 um and an nfet N_W wide.
# Devices are named with SUFFIX; returns the names of the pfet fingers.
proc dp::keeper_gate {suffix x out z y pbulk nbulk weak strong {p_fingers 1} {n_w 0.84}} {
    lassign $weak weak_w weak_l
    lassign $strong strong_w strong_l
    dp::mos MP_P$suffix  pfet     $x   CK   VPWR $pbulk 0.84 0.15
    dp::mos MP_KW$suffix pfet_hvt $x   $out VPWR $pbulk $weak_w $weak_l
    dp::mos MP_KS$suffix pfet     $x   $z   VPWR $pbulk $strong_w $strong_l
    dp::mos MP_S$suffix  pfet     $z   $out $y   $pbulk 0.42 0.15
    dp::mos MP_D$suffix  pfet     $z   $x   VPWR $pbulk 0.42 0.15
    dp::mos MN_O$suffix  nfet     $out $x   VGND $nbulk $n_w 0.15
    dp::fingers MP_O$suffix $p_fingers pfet $out $x VPWR $pbulk 0.84 0.15
}

# function OUTPUT EXPRESSION, in Verilog syntax over the input ports
proc dp::function {output expression} {
    variable functions
    lappend functions $output $expression
}

proc dp::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "no device $name in cell $dp::cellname"
    }
    return [dict get $devices $name]
}

proc dp::model {kind} {
    variable models
    return [dict get $models $kind]
}

# ---------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------

proc dp::banner {comment title {generator layout/build.tcl} {sources ""}} {
    if {$sources eq ""} {
        set sources cells/$dp::cellname.tcl
    }
    set rule [string repeat = 75]
    return [join [list "$comment $rule" \
        "$comment $title" \
        "$comment Generated by $generator from $sources;" \
        "$comment do not edit." \
        "$comment $rule"] \n]
}

# Ports, functions and tie centres of the slice, for the model writer that
# runs after characterisation and for the tiler, and the width that each row
# of devices needs, for the datasheet
proc dp::write_model {path} {
    variable cellname
    variable portlist
    variable portinfo
    variable functions
    variable ties
    variable strips
    variable width
    # a row's strips packed at the diffusion spacing, with the ties and
    # the side clearances
    set ties_width 0.0
    dict for {centre tie} $ties {
        set ties_width [expr {$ties_width + $tie + 2 * [dp::rule difftap.3]}]
    }
    set rows [dict create]
    foreach row {p n} {
        set length 0.0
        set count 0
        dict for {name info} $strips {
            if {[dict get $info row] eq $row} {
                set length [expr {$length + [dict get $info right] - [dict get $info left]}]
                incr count
            }
        }
        set packed [expr {$length + max($count - 1, 0) * [dp::rule difftap.3] \
            + 2 * [dp::side_clearance] + $ties_width}]
        dict set rows $row [dp::snap [expr {$count ? $packed : 0.0}]]
    }
    set out [open $path w]
    puts $out [list cellname $cellname portlist $portlist portinfo $portinfo \
        functions $functions ties [dict keys $ties] width $width rows $rows]
    close $out
}

proc dp::read_model {path} {
    variable cellname
    variable portlist
    variable portinfo
    variable functions
    if {![file isfile $path]} {
        error "no slice model $path"
    }
    set in [open $path]
    set model [read $in]
    close $in
    foreach key {cellname portlist portinfo functions} {
        if {[catch {dict get $model $key} value]} {
            error "$path has no $key"
        }
        set $key $value
    }
}

proc dp::write_spice {path} {
    variable cellname
    variable portlist
    variable devices
    variable devorder
    set out [open $path w]
    puts $out "* [string range [dp::banner * "$cellname.spice: schematic netlist"] 2 end]"
    puts $out ""
    puts $out ".subckt $cellname [join $portlist]"
    foreach name $devorder {
        set d [dict get $devices $name]
        puts $out [format "X%-6s %-6s %-6s %-6s %-4s %s w=%s l=%s" $name \
            [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d b] \
            [dp::model [dict get $d kind]] [dict get $d w] [dict get $d l]]
    }
    puts $out ".ends $cellname"
    close $out
}

# DELAYS: {input output rise fall} in ns, fall "" for a rise-only arc;
# SOURCE names the Liberty they come from
proc dp::write_verilog {path {delays {}} {source ""}} {
    variable cellname
    variable portlist
    variable portinfo
    variable functions
    set signals {}
    set supplies {}
    foreach name $portlist {
        set info [dict get $portinfo $name]
        if {[dict get $info use] in {power ground}} {
            lappend supplies $name
        } else {
            lappend signals $name
        }
    }
    set out [open $path w]
    if {$source eq ""} {
        puts $out [dp::banner // "$cellname.v: functional model"]
    } else {
        puts $out [dp::banner // "$cellname.v: functional model" char/verilog.tcl \
            "cells/$cellname.tcl and $source"]
    }
    puts $out ""
    puts $out "`timescale 1ns / 1ps"
    puts $out ""
    puts $out "module $cellname ("
    set lines {}
    foreach name $signals {
        lappend lines "    [dict get $portinfo $name direction] wire $name"
    }
    set supplylines {}
    foreach name $supplies {
        lappend supplylines "    inout wire $name"
    }
    if {[llength $supplies]} {
        puts $out "`ifdef USE_POWER_PINS"
        if {[llength $lines]} {
            puts $out "[join $supplylines ,\n],"
        } else {
            puts $out [join $supplylines ,\n]
        }
        puts $out "`endif"
    }
    if {[llength $lines]} {
        puts $out [join $lines ,\n]
    }
    puts $out ");"
    puts $out ""
    foreach {output expression} $functions {
        puts $out "    assign $output = $expression;"
    }
    if {[llength $delays]} {
        puts $out ""
        puts $out "    specify"
        foreach delay $delays {
            lassign $delay input output rise fall
            if {$fall eq ""} {
                puts $out "        ($input => $output) = $rise;"
            } else {
                puts $out "        ($input => $output) = ($rise, $fall);"
            }
        }
        puts $out "    endspecify"
    }
    puts $out ""
    puts $out "endmodule"
    close $out
}
