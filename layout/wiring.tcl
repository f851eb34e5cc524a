# ===========================================================================
# wiring.tcl: li1 and met1 wiring inside a slice
# ===========================================================================

# ---------------------------------------------------------------------------
# Nodes
# ---------------------------------------------------------------------------

# extend the li1 stub of node K of a strip to y (a rail, a track or another row)
proc dp::node_to {strip index y} {
    variable strips
    set node [lindex [dict get $strips $strip nodes] $index]
    if {![dict get $node contacted]} {
        error "strip $strip node $index has no contact"
    }
    lassign [dict get $node li] x1 y1 x2 y2
    set h [dp::half ct.1]
    dp::draw locali $x1 [expr {min($y1, $y - $h)}] $x2 [expr {max($y2, $y + $h)}]
}

# node K of a strip onto met1 at track y
proc dp::node_m1 {strip index y} {
    dp::node_to $strip $index $y
    dp::mcon [dp::x $strip $index] $y
}

proc dp::node_rail {strip index} {
    variable strips
    variable height
    set row [dict get $strips $strip row]
    dp::node_to $strip $index [expr {$row eq "n" ? 0 : $height}]
}

# ---------------------------------------------------------------------------
# Contacts and gates
# ---------------------------------------------------------------------------

# mcon with its met1 pad, long side along x
proc dp::mcon {x y} {
    set a [expr {[dp::m1_pad_long] / 2.0}]
    set b [expr {[dp::m1_pad_short] / 2.0}]
    dp::draw metal1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    dp::cut mcon $x $y [dp::rule ct.1]
}

# poly from gate K of a strip to a contact at y, with an li1 pad
proc dp::gate_contact {strip index y} {
    variable strips
    set gate [lindex [dict get $strips $strip gates] $index]
    set x [dict get $gate x]
    set l [dict get $gate l]
    set row [dict get $strips $strip row]
    set edge [dict get $strips $strip [expr {$row eq "n" ? "y2" : "y1"}]]
    set h [dp::half licon.1]
    set px [expr {max($l / 2.0, $h + [dp::rule licon.8a])}]
    set py [expr {$h + [dp::rule licon.8]}]
    dp::draw poly [expr {$x - $l / 2.0}] $edge [expr {$x + $l / 2.0}] $y
    dp::draw poly [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    dp::cut polycont $x $y
    dp::draw locali [expr {$x - $h}] [expr {$y - $h - [dp::rule li.5]}] \
        [expr {$x + $h}] [expr {$y + $h + [dp::rule li.5]}]
    return $x
}

# gate K contacted at y, its li1 run to a met1 track
proc dp::gate_to {strip index y track} {
    set x [dp::gate_contact $strip $index $y]
    set h [expr {[dp::half licon.1] + [dp::rule li.5]}]
    set c [dp::half ct.1]
    dp::liv $x [expr {min($y - $h, $track - $c)}] [expr {max($y + $h, $track + $c)}]
    dp::mcon $x $track
    return $x
}

# an n gate whose poly can't reach gp: its contact on gn, li1 along gn to
# column x, and up to the clock on gp
proc dp::clock_drop {strip index x} {
    set gn [dp::track gn]
    set gp [dp::track gp]
    set g [dp::gate_contact $strip $index $gn]
    set h [dp::half li.1]
    set pad [expr {[dp::half licon.1] + [dp::rule li.5]}]
    dp::draw locali [expr {min($g, $x) - $h}] [expr {$gn - $pad}] \
        [expr {max($g, $x) + $h}] [expr {$gn + $pad}]
    dp::liv $x $gn $gp
    dp::mcon $x $gp
}

# one poly shared by an N and a P device in the same column, contacted at y
proc dp::shared_gate {nstrip nindex pstrip pindex y} {
    variable strips
    set ngate [lindex [dict get $strips $nstrip gates] $nindex]
    set pgate [lindex [dict get $strips $pstrip gates] $pindex]
    set x [dict get $ngate x]
    set l [dict get $ngate l]
    if {$x != [dict get $pgate x] || $l != [dict get $pgate l]} {
        error "shared gate: $nstrip/$nindex and $pstrip/$pindex are not in one column"
    }
    if {[dict get $ngate net] ne [dict get $pgate net]} {
        error "shared gate: [dict get $ngate net] and [dict get $pgate net] differ"
    }
    dp::draw poly [expr {$x - $l / 2.0}] [dict get $strips $nstrip y2] \
        [expr {$x + $l / 2.0}] [dict get $strips $pstrip y1]
    return [dp::gate_contact $pstrip $pindex $y]
}

# li1 straight up from an N node to the P node above it
proc dp::join_nodes {nstrip nindex pstrip pindex} {
    variable strips
    set n [lindex [dict get $strips $nstrip nodes] $nindex]
    set p [lindex [dict get $strips $pstrip nodes] $pindex]
    if {[dict get $n x] != [dict get $p x]} {
        error "join: $nstrip/$nindex and $pstrip/$pindex are not in one column"
    }
    if {[dict get $n net] ne [dict get $p net]} {
        error "join: [dict get $n net] and [dict get $p net] differ"
    }
    lassign [dict get $n li] x1 y1 x2 y2
    lassign [dict get $p li] u1 v1 u2 v2
    dp::draw locali $x1 $y1 $x2 $v2
}

# ---------------------------------------------------------------------------
# Straight wires
# ---------------------------------------------------------------------------

# straight wires of the usual width for their layer
proc dp::m1h {y x1 x2} {
    set b [expr {[dp::m1_pad_short] / 2.0}]
    dp::draw metal1 $x1 [expr {$y - $b}] $x2 [expr {$y + $b}]
}

proc dp::lih {y x1 x2} {
    set b [dp::half li.1]
    dp::draw locali $x1 [expr {$y - $b}] $x2 [expr {$y + $b}]
}

proc dp::liv {x y1 y2} {
    set b [dp::half li.1]
    dp::draw locali [expr {$x - $b}] $y1 [expr {$x + $b}] $y2
}
