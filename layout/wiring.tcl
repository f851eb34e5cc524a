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
# Second cuts
# ---------------------------------------------------------------------------

# Boxes are {x1 y1 x2 y2} in um, low corner first
proc dp::check_box {box} {
    if {[catch {llength $box} count] || $count != 4} {
        error "'$box' is not a box"
    }
    foreach value $box {
        if {![string is double -strict $value]} {
            error "'$box' is not a box"
        }
    }
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "'$box' is not a box"
    }
    return $box
}

proc dp::grow {box dx dy} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# whether any of RECTS shares area with BOX
proc dp::overlaps {rects box} {
    lassign $box x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect u1 v1 u2 v2
        if {$u1 < $x2 - 1e-6 && $u2 > $x1 + 1e-6 && $v1 < $y2 - 1e-6 && $v2 > $y1 + 1e-6} {
            return 1
        }
    }
    return 0
}

# whether the union of RECTS covers BOX, tried at the middle of every cell
# of the grid that the rectangle edges cut BOX into. BOX is first shrunk by
# 1e-6 um, so that an enclosure met exactly is not lost to rounding.
proc dp::covers {rects box} {
    lassign [dp::grow $box -1e-6 -1e-6] x1 y1 x2 y2
    set near {}
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    foreach rect $rects {
        if {![dp::overlaps [list $rect] $box]} continue
        lappend near $rect
        lassign $rect u1 v1 u2 v2
        foreach x [list $u1 $u2] {
            if {$x > $x1 && $x < $x2} {lappend xs $x}
        }
        foreach y [list $v1 $v2] {
            if {$y > $y1 && $y < $y2} {lappend ys $y}
        }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x [expr {([lindex $xs $i-1] + [lindex $xs $i]) / 2.0}]
        for {set j 1} {$j < [llength $ys]} {incr j} {
            set y [expr {([lindex $ys $j-1] + [lindex $ys $j]) / 2.0}]
            set inside 0
            foreach rect $near {
                lassign $rect u1 v1 u2 v2
                if {$x > $u1 && $x < $u2 && $y > $v1 && $y < $v2} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

# whether RECTS enclose BOX by ALL_ROUND, and by ONE_WAY on both sides
# along x or along y
proc dp::encloses {rects box all_round one_way} {
    expr {[dp::covers $rects [dp::grow $box $one_way $all_round]]
        || [dp::covers $rects [dp::grow $box $all_round $one_way]]}
}

# A poly licon CUT gets its second one cut pitch away along +y, -y, +x or
# -x, where POLY and LI enclose both cuts as the table asks and the new cut
# keeps its clearance to each rectangle list of KEEP, given with its rule.
# Returns the new cut, or an empty list where none fits.
proc dp::second_cut {cut poly li keep} {
    dp::check_box $cut
    foreach rect [concat $poly $li] {
        dp::check_box $rect
    }
    lassign $cut x1 y1 x2 y2
    set step [expr {[dp::rule licon.1] + [dp::rule licon.2]}]
    foreach {dx dy} {0 1 0 -1 1 0 -1 0} {
        set second [lmap value [list $x1 $y1 $x2 $y2] offset [list $dx $dy $dx $dy] {
            dp::snap [expr {$value + $offset * $step}]
        }]
        lassign $second u1 v1 u2 v2
        set pair [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] \
            [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
        if {![dp::encloses $poly $pair [dp::rule licon.8] [dp::rule licon.8a]]
                || ![dp::encloses $li $pair 0 [dp::rule li.5]]} {
            continue
        }
        set clear 1
        foreach {rects rule} $keep {
            set space [dp::rule $rule]
            if {[dp::overlaps $rects [dp::grow $second $space $space]]} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $second
        }
    }
    return {}
}

# Runs on the wired slice, because the li1 that can hold a second cut is
# mostly the run to a track, drawn after the contact. A contact with a poly
# licon already at the least spacing is taken to have its pair.
proc dp::double_gate_contacts {} {
    variable strips
    set diffusion {}
    set pplus {}
    dict for {name strip} $strips {
        set rect [list [dict get $strip left] [dict get $strip y1] \
            [dict get $strip right] [dict get $strip y2]]
        lappend diffusion $rect
        if {[dict get $strip row] eq "p"} {
            lappend pplus $rect
        }
    }
    foreach layer {ndiff pdiff nsubdiff psubdiff} {
        lappend diffusion {*}[dp::painted $layer]
    }
    foreach layer {pdiff psubdiff} {
        lappend pplus {*}[dp::painted $layer]
    }
    set licons {}
    foreach layer {polycont ndiffc pdiffc nsubdiffcont psubdiffcont} {
        lappend licons {*}[dp::painted $layer]
    }
    set poly [dp::painted poly]
    set li [dp::painted locali]
    set near [expr {[dp::rule licon.2] + $dp::grid}]

    foreach cut [dp::painted polycont] {
        set others [lsearch -all -inline -exact -not [dp::painted polycont] $cut]
        if {[dp::overlaps $others [dp::grow $cut $near $near]]} continue
        set second [dp::second_cut $cut $poly $li \
            [list $diffusion licon.14 $pplus licon.9 $licons licon.2]]
        if {[llength $second]} {
            dp::draw polycont {*}$second
            lappend licons $second
        }
    }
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

# ---------------------------------------------------------------------------
# Fingers
# ---------------------------------------------------------------------------

# poly bar joining gates FIRST to LAST of a strip past the diffusion edge
# away from the tracks (the top of a p strip), so that the li1 of the nodes
# between the fingers can still run to the rail and to the tracks
proc dp::gate_strap {strip first last} {
    variable strips
    set row [dict get $strips $strip row]
    set gates [lrange [dict get $strips $strip gates] $first $last]
    if {[llength $gates] < 2} {
        error "gate strap $strip: gates $first to $last are fewer than two"
    }
    set nets [lsort -unique [lmap gate $gates {dict get $gate net}]]
    if {[llength $nets] != 1} {
        error "gate strap $strip: gates of nets $nets"
    }
    set left [lindex $gates 0]
    set right [lindex $gates end]
    set x1 [expr {[dict get $left x] - [dict get $left l] / 2.0}]
    set x2 [expr {[dict get $right x] + [dict get $right l] / 2.0}]
    set width [dp::rule poly.1a]
    if {$row eq "p"} {
        set y1 [expr {[dict get $strips $strip y2] + [dp::rule poly.4]}]
        set y2 [expr {$y1 + $width}]
        set reach [dict get $strips $strip y2]
    } else {
        set y2 [expr {[dict get $strips $strip y1] - [dp::rule poly.4]}]
        set y1 [expr {$y2 - $width}]
        set reach [dict get $strips $strip y1]
    }
    dp::draw poly $x1 $y1 $x2 $y2
    foreach gate $gates {
        set x [dict get $gate x]
        set half [expr {[dict get $gate l] / 2.0}]
        dp::draw poly [expr {$x - $half}] [expr {min($y1, $reach)}] [expr {$x + $half}] [expr {max($y2, $reach)}]
    }
}

# every node of a strip on NET onto met1 at track y, joined there; a net
# with one node is left alone
proc dp::join_columns {strip net y} {
    set columns [dp::net_nodes $strip $net]
    if {[llength $columns] < 2} {
        return
    }
    foreach index $columns {
        dp::node_m1 $strip $index $y
    }
    dp::m1h $y [dp::x $strip [lindex $columns 0]] [dp::x $strip [lindex $columns end]]
}
