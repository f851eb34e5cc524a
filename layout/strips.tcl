# ===========================================================================
# strips.tcl: devices, diffusion strips and ties of a slice
# ===========================================================================

# ---------------------------------------------------------------------------
# Devices and diffusion strips
# ---------------------------------------------------------------------------

# place one device from the netlist with its gate centred on x, yc
proc dp::place_device {name x yc} {
    set d [dp::device $name]
    set gencell [dp::model [dict get $d kind]]
    dp::magic box values 0 0 0 0
    magic::gencell sky130::$gencell $name w [dict get $d w] l [dict get $d l] \
        nf 1 m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    dp::magic select clear
    dp::magic select cell $name
    set bb [dp::magic select bbox]
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    dp::magic box values {*}$bb
    set llx [dp::snap [expr {[lindex $bb 0] + $x - $cx}]]
    set lly [dp::snap [expr {[lindex $bb 1] + $yc - $cy}]]
    dp::magic move to ${llx}um ${lly}um
    dp::magic select clear
    dp::magic flatten -doinplace $name

    # The strip draws its own contacts at the table's spacing. The generator's
    # li1 pads reach li.5 past its contacts, which stay inside the diffusion.
    set hx [expr {([lindex $bb 2] - [lindex $bb 0]) / 2.0}]
    set hy [expr {[dict get $d w] / 2.0 + [dp::rule li.5]}]
    foreach layer {ndiffc pdiffc locali} {
        dp::clear $layer [expr {$x - $hx}] [expr {$yc - $hy}] [expr {$x + $hx}] [expr {$yc + $hy}]
    }
}

# strip NAME ROW X0 {NODE DEVICE NODE ...}; ~NODE has no contact
proc dp::strip {name row x0 items} {
    variable strips
    variable ndiff_bottom
    variable height
    if {[llength $items] % 2 != 1 || [llength $items] < 3} {
        error "strip $name: items must alternate node, device, ..., node"
    }
    set nodes {}
    set devs {}
    foreach {node dev} $items {
        lappend nodes $node
        if {$dev ne ""} {lappend devs $dev}
    }

    # every device in a strip has one width and its nets at its sides
    set w ""
    set widths {}
    foreach dev $devs {
        lappend widths [dict get [dp::device $dev] w]
    }
    set w [lindex $widths 0]
    foreach other $widths {
        if {$other != $w} {error "strip $name: devices of widths $widths"}
    }
    set kinds {}
    for {set i 0} {$i < [llength $devs]} {incr i} {
        set d [dp::device [lindex $devs $i]]
        set left [string trimleft [lindex $nodes $i] ~]
        set right [string trimleft [lindex $nodes [expr {$i + 1}]] ~]
        set sides [lsort [list [dict get $d d] [dict get $d s]]]
        if {$sides ne [lsort [list $left $right]]} {
            error "strip $name: [lindex $devs $i] joins $sides, drawn between $left and $right"
        }
        set kind [dict get $d kind]
        if {($row eq "n") != ($kind eq "nfet")} {
            error "strip $name: $kind device [lindex $devs $i] in row $row"
        }
    }

    # columns
    set pitch [dp::column_pitch]
    set reach [expr {[dp::rule licon.11] + [dp::half licon.1]}]
    set xs [list [dp::snap $x0]]
    set gates {}
    set x $x0
    set previous ""
    foreach dev $devs {
        set kind [dict get [dp::device $dev] kind]
        set l [dict get [dp::device $dev] l]
        set step [dp::snap [expr {max($pitch, $l / 2.0 + $reach)}] up]

        # an hvt gate beside a standard one: the node between them is
        # widened until the hvtp edge keeps its spacing to the other gate
        if {$previous ne "" && $row eq "p" && ($kind eq "pfet_hvt") != ($previous eq "pfet_hvt")} {
            set gap [expr {$x - $edge + $step - $l / 2.0}]
            set need [expr {[dp::rule hvtp.3] + [dp::rule hvtp.4]}]
            if {$gap < $need - 1e-6} {
                set x [dp::snap [expr {$x + $need - $gap}] up]
                lset xs end $x
            }
        }

        set x [expr {$x + $step}]
        lappend gates [dp::snap $x]
        set edge [expr {[dp::snap $x] + $l / 2.0}]
        set x [expr {$x + $step}]
        lappend xs [dp::snap $x]
        set previous $kind
    }
    if {$row eq "n"} {
        set y1 $ndiff_bottom
        set y2 [expr {$ndiff_bottom + $w}]
    } else {
        set y2 [expr {$height - $ndiff_bottom}]
        set y1 [expr {$y2 - $w}]
    }
    set yc [expr {($y1 + $y2) / 2.0}]

    # devices
    for {set i 0} {$i < [llength $devs]} {incr i} {
        dp::place_device [lindex $devs $i] [lindex $gates $i] $yc
    }

    # node diffusion, cuts and li1 over them
    set diff [expr {$row eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$row eq "n" ? "ndiffc" : "pdiffc"}]
    set end [dp::node_end]
    set info [dict create row $row y1 $y1 y2 $y2 nodes {} gates {}]
    for {set i 0} {$i < [llength $nodes]} {incr i} {
        set node [lindex $nodes $i]
        set xc [lindex $xs $i]
        if {$i == 0} {
            set left [expr {$xc - $end}]
        } else {
            set l [dict get [dp::device [lindex $devs [expr {$i - 1}]]] l]
            set left [expr {[lindex $gates [expr {$i - 1}]] + $l / 2.0}]
        }
        if {$i == [llength $nodes] - 1} {
            set right [expr {$xc + $end}]
        } else {
            set l [dict get [dp::device [lindex $devs $i]] l]
            set right [expr {[lindex $gates $i] - $l / 2.0}]
        }
        dp::draw $diff $left $y1 $right $y2
        set net [string trimleft $node ~]
        set entry [dict create net $net x $xc contacted 0]
        if {[string index $node 0] ne "~"} {
            lassign [dp::node_room $xc $left $right [expr {$i == 0}] \
                [expr {$i == [llength $nodes] - 1}]] room_l room_r
            set cuts [dp::cut_fill $contact $room_l [expr {$y1 + [dp::rule licon.5a]}] \
                $room_r [expr {$y2 - [dp::rule licon.5a]}] [dp::rule licon.1] [dp::rule licon.2]]
            set cx [lindex $cuts 0]
            set cy [lindex $cuts 1]
            set h [dp::half licon.1]
            set lx1 [expr {[lindex $cx 0] - $h}]
            set lx2 [expr {[lindex $cx end] + $h}]
            set ly1 [expr {[lindex $cy 0] - $h - [dp::rule li.5]}]
            set ly2 [expr {[lindex $cy end] + $h + [dp::rule li.5]}]
            dp::draw locali $lx1 $ly1 $lx2 $ly2
            dict set entry contacted 1
            dict set entry li [list $lx1 $ly1 $lx2 $ly2]
        }
        dict lappend info nodes $entry
    }
    for {set i 0} {$i < [llength $devs]} {incr i} {
        set d [dp::device [lindex $devs $i]]
        dict lappend info gates [dict create dev [lindex $devs $i] \
            net [dict get $d g] x [lindex $gates $i] l [dict get $d l]]
        lappend dp::drawn [lindex $devs $i]
    }
    dict set info right [expr {[lindex $xs end] + $end}]
    dict set info left [expr {[lindex $xs 0] - $end}]
    set clear [dp::side_clearance]
    if {[dict get $info left] + 1e-6 < $clear
            || [dict get $info right] - 1e-6 > $dp::width - $clear} {
        error "strip $name: diffusion closer than $clear to a side edge"
    }
    dict set strips $name $info
    return $info
}

# diffusion past the centre of a strip's end node: half a cut and licon.5c
proc dp::node_end {} {
    return [expr {[dp::half licon.1] + [dp::rule licon.5c]}]
}

# x range for the cuts of a node on column XC whose diffusion runs from
# LEFT to RIGHT, licon.5c inside a strip end and licon.11 from a gate. It is
# kept centred on the column, so that li1 and met1 keep to it and clear by
# li.3 the li1 of a gate run up beside the diffusion.
proc dp::node_room {xc left right first last} {
    foreach value [list $xc $left $right] {
        if {![string is double -strict $value]} {
            error "node room: '$value' is not a length"
        }
    }
    if {$xc <= $left || $xc >= $right} {
        error "node room: column $xc is outside its diffusion $left to $right"
    }
    set room_l [expr {$left + [dp::rule [expr {$first ? "licon.5c" : "licon.11"}]]}]
    set room_r [expr {$right - [dp::rule [expr {$last ? "licon.5c" : "licon.11"}]]}]
    set reach [expr {min($xc - $room_l, $room_r - $xc)}]
    return [list [expr {$xc - $reach}] [expr {$xc + $reach}]]
}

# x of the first node column of a slice
proc dp::first_column {} {
    set end [dp::node_end]
    return [dp::snap [expr {[dp::side_clearance] + $end}] up]
}

# x of the first node of a strip that follows STRIP after a diffusion break,
# on the column grid, or at the least spacing with "tight"
proc dp::after {strip {spacing grid}} {
    variable strips
    set end [dp::node_end]
    set pitch [dp::column_pitch]
    set gap [expr {[dp::rule difftap.3] + 2 * $end}]
    set last [dict get [lindex [dict get $strips $strip nodes] end] x]
    switch -- $spacing {
        grid {
            set columns [expr {int(ceil($gap / $pitch - 1e-6))}]
            return [dp::snap [expr {$last + $columns * $pitch}]]
        }
        tight {
            return [dp::snap [expr {$last + $gap}] up]
        }
        default {
            error "after $strip: spacing '$spacing' is not grid or tight"
        }
    }
}

# indices of the nodes of a drawn strip on NET
proc dp::net_nodes {strip net} {
    variable strips
    set nets [lmap node [dict get $strips $strip nodes] {dict get $node net}]
    lsearch -all -exact $nets $net
}

# x of node K (or gate K with -gate) of a strip
proc dp::x {strip index {what node}} {
    variable strips
    set list [dict get $strips $strip [expr {$what eq "gate" ? "gates" : "nodes"}]]
    return [dict get [lindex $list $index] x]
}

# ---------------------------------------------------------------------------
# Ties
# ---------------------------------------------------------------------------

# well or substrate tie between x1 and x2, filled with cuts and tied to its
# rail; its centre is kept for the tiler's latch-up check
proc dp::tie {kind x1 x2} {
    variable height
    variable nwell_bottom
    variable ties
    set centre [dp::snap [expr {($x1 + $x2) / 2.0}]]
    dict set ties $centre [dp::snap [expr {$x2 - $x1}]]
    set edge [dp::side_clearance]
    if {$kind eq "p"} {
        set y1 $edge
        set y2 [expr {$nwell_bottom - [dp::rule difftap.11]}]
        set diff psubdiff
        set contact psubdiffcont
        set rail 0
    } else {
        set y1 [expr {$nwell_bottom + [dp::rule difftap.10]}]
        set y2 [expr {$height - $edge}]
        set diff nsubdiff
        set contact nsubdiffcont
        set rail $height
    }
    dp::draw $diff $x1 $y1 $x2 $y2
    set cuts [dp::cut_fill $contact [expr {$x1 + [dp::rule licon.5a]}] \
        [expr {$y1 + [dp::rule licon.7]}] [expr {$x2 - [dp::rule licon.5a]}] \
        [expr {$y2 - [dp::rule licon.7]}] [dp::rule licon.1] [dp::rule licon.2]]
    lassign $cuts xs ys
    set h [dp::half licon.1]
    set lx1 [expr {[lindex $xs 0] - $h}]
    set lx2 [expr {[lindex $xs end] + $h}]
    set ly1 [expr {[lindex $ys 0] - $h - [dp::rule li.5]}]
    set ly2 [expr {[lindex $ys end] + $h + [dp::rule li.5]}]
    dp::draw locali $lx1 [expr {min($ly1, $rail)}] $lx2 [expr {max($ly2, $rail)}]
    return [expr {[llength $xs] * [llength $ys]}]
}

# a slice of ties alone, SITES wide: the n-well tie and the substrate tie
proc dp::tie_slice {name sites} {
    dp::begin $name $sites
    dp::frame
    set edge [dp::side_clearance]
    dp::tie p $edge [expr {$dp::width - $edge}]
    dp::tie n $edge [expr {$dp::width - $edge}]
    dp::finish "CORE WELLTAP"
}
