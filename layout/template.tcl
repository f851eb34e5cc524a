# ===========================================================================
# template.tcl: dp12t slice template: numbers, tracks, painting and the cell frame
# ===========================================================================

namespace eval dp {
    variable grid     0.005
    variable site     0.46
    variable height   4.08
    variable sites    0
    variable width    0.0
    variable strips   [dict create]
    variable drawn    {}
    variable ties     [dict create]
    variable painted  [dict create]

    # Template, in um from the cell's bottom edge in orientation N
    variable rail_half     0.24
    variable wmax          0.84
    variable ndiff_bottom  0.40
    variable nwell_bottom  2.04
    variable well_overhang 0.19
}

# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------

# Magic looks its commands up by the name they are called by, so they are
# called unqualified from the global level
proc dp::magic {args} {
    uplevel #0 $args
}

# snap up, down or to nearest on the manufacturing grid
proc dp::snap {value {mode near}} {
    variable grid
    set steps [expr {$value / $grid}]
    switch -- $mode {
        up      {set n [expr {int(ceil($steps - 1e-6))}]}
        down    {set n [expr {int(floor($steps + 1e-6))}]}
        default {set n [expr {int(round($steps))}]}
    }
    return [format %.3f [expr {$n * $grid}]]
}

proc dp::half {name} {
    return [expr {[dp::rule $name] / 2.0}]
}

# pitch of li1 and met1 columns or tracks that carry contacts
proc dp::column_pitch {} {
    set li [expr {[dp::rule li.1] + [dp::rule li.3]}]
    set m1 [expr {[dp::m1_pad_short] + [dp::rule m1.2]}]
    return [dp::snap [expr {max($li, $m1)}] up]
}

# met1 around one mcon: short side and long side
proc dp::m1_pad_short {} {
    return [expr {[dp::rule ct.1] + 2 * [dp::rule m1.4]}]
}

proc dp::m1_pad_long {} {
    return [expr {[dp::rule ct.1] + 2 * [dp::rule m1.5]}]
}

# met1 pin pad that a via1 can land on
proc dp::pin_pad {} {
    set x [expr {[dp::rule via.1a] + 2 * [dp::rule via.5a]}]
    set y [expr {[dp::rule via.1a] + 2 * [dp::rule via.4a]}]
    return [list [dp::snap $x up] [dp::snap $y up]]
}

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------

# y of the horizontal met1 tracks: n0 n1 gn mid gp p0 p1
proc dp::track {name} {
    variable ndiff_bottom
    variable wmax
    variable height
    set ntop  [expr {$ndiff_bottom + $wmax}]
    set gn    [expr {$ntop + [dp::rule licon.14] + [dp::half licon.1]}]
    set pad   [expr {[lindex [dp::pin_pad] 1] / 2.0}]
    set n1    [expr {$gn - $pad - [dp::rule m1.2] - [dp::m1_pad_short] / 2.0}]
    set n0    [expr {$n1 - [dp::column_pitch]}]
    switch -- $name {
        n0  {set y $n0}
        n1  {set y $n1}
        gn  {set y $gn}
        mid {set y [expr {$height / 2.0}]}
        gp  {return [dp::under_p $wmax]}
        p0  {set y [expr {$height - $n1}]}
        p1  {set y [expr {$height - $n0}]}
        default {error "no track '$name'"}
    }
    return [dp::snap $y up]
}

# y of a poly contact just under the diffusion of a p strip w wide, licon.9
# from it; gp is this for the widest strip
proc dp::under_p {w} {
    variable ndiff_bottom
    variable height
    set pdiff [expr {$height - $ndiff_bottom - $w}]
    return [dp::snap [expr {$pdiff - [dp::rule licon.9] - [dp::half licon.1]}] down]
}

# template spacings that hold for every slice
proc dp::check_template {} {
    variable rail_half
    variable ndiff_bottom
    variable wmax
    variable height
    variable nwell_bottom
    set m1h [expr {[dp::m1_pad_short] / 2.0}]
    set pad [expr {[lindex [dp::pin_pad] 1] / 2.0}]
    set lipad [expr {[dp::half licon.1] + [dp::rule li.5]}]
    set lih [dp::half li.1]
    set checks [list \
        "n0 to rail" [expr {[dp::track n0] - $m1h - $rail_half}] m1.2 \
        "n0 to n1" [expr {[dp::track n1] - [dp::track n0] - 2 * $m1h}] m1.2 \
        "n1 to gn" [expr {[dp::track gn] - $pad - [dp::track n1] - $m1h}] m1.2 \
        "gn to mid" [expr {[dp::track mid] - $m1h - [dp::track gn] - $pad}] m1.2 \
        "mid to gp" [expr {[dp::track gp] - $pad - [dp::track mid] - $m1h}] m1.2 \
        "gp to p0" [expr {[dp::track p0] - $m1h - [dp::track gp] - $pad}] m1.2 \
        "p0 to p1" [expr {[dp::track p1] - [dp::track p0] - 2 * $m1h}] m1.2 \
        "p1 to rail" [expr {$height - $rail_half - [dp::track p1] - $m1h}] m1.2 \
        "ndiff to nwell" [expr {$nwell_bottom - $ndiff_bottom - $wmax}] difftap.9 \
        "gn pad to mid li1" [expr {[dp::track mid] - [dp::track gn] - $lipad - $lih}] li.3 \
        "mid li1 to gp pad" [expr {[dp::track gp] - [dp::track mid] - $lipad - $lih}] li.3]
    foreach {what distance rule} $checks {
        if {$distance + 1e-6 < [dp::rule $rule]} {
            error "template: $what is $distance, below $rule [dp::rule $rule]"
        }
    }
    set pdiff [expr {$height - $ndiff_bottom - $wmax}]
    if {$pdiff - $nwell_bottom + 1e-6 < [dp::rule difftap.8]} {
        error "template: nwell encloses pdiff by less than difftap.8"
    }
}

# ---------------------------------------------------------------------------
# Painting, in um
# ---------------------------------------------------------------------------

proc dp::area {x1 y1 x2 y2} {
    set xa [dp::snap [expr {min($x1, $x2)}]]
    set xb [dp::snap [expr {max($x1, $x2)}]]
    set ya [dp::snap [expr {min($y1, $y2)}]]
    set yb [dp::snap [expr {max($y1, $y2)}]]
    dp::magic box values ${xa}um ${ya}um ${xb}um ${yb}um
    return [list $xa $ya $xb $yb]
}

# Every rectangle painted is kept by layer, so that the second cuts of the
# finished slice can be placed against the shapes drawn so far
proc dp::draw {layer x1 y1 x2 y2} {
    variable painted
    dict lappend painted $layer [dp::area $x1 $y1 $x2 $y2]
    dp::magic paint $layer
}

# A kept rectangle that an erase reaches is dropped whole. That can only
# cost a second cut, never place one on a shape that is gone.
proc dp::clear {layer x1 y1 x2 y2} {
    variable painted
    set box [dp::area $x1 $y1 $x2 $y2]
    dp::magic erase $layer
    if {[dict exists $painted $layer]} {
        dict set painted $layer [lmap rect [dict get $painted $layer] {
            if {[dp::overlaps [list $rect] $box]} continue
            set rect
        }]
    }
}

proc dp::painted {layer} {
    variable painted
    if {![dict exists $painted $layer]} {
        return {}
    }
    return [dict get $painted $layer]
}

# a square cut of TYPE centred on x, y
proc dp::cut {type x y {size ""}} {
    if {$size eq ""} {set size [dp::rule licon.1]}
    set h [expr {$size / 2.0}]
    dp::draw $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# centres of as many cuts as fit in [lo, hi] at the table's spacing
proc dp::cut_centres {lo hi size space} {
    set room [expr {$hi - $lo}]
    set n [expr {int(floor(($room + $space) / ($size + $space) + 1e-6))}]
    if {$n < 1} {
        return {}
    }
    set span [expr {$n * $size + ($n - 1) * $space}]
    set first [dp::snap [expr {($lo + $hi - $span) / 2.0 + $size / 2.0}] down]
    set centres {}
    for {set i 0} {$i < $n} {incr i} {
        lappend centres [dp::snap [expr {$first + $i * ($size + $space)}]]
    }
    return $centres
}

# fill a region with cuts; returns the cut count
proc dp::cut_fill {type x1 y1 x2 y2 size space} {
    set xs [dp::cut_centres $x1 $x2 $size $space]
    set ys [dp::cut_centres $y1 $y2 $size $space]
    if {![llength $xs] || ![llength $ys]} {
        error "no room for a $type cut in $x1 $y1 $x2 $y2"
    }
    foreach x $xs {
        foreach y $ys {
            dp::cut $type $x $y $size
        }
    }
    return [list $xs $ys]
}

# ---------------------------------------------------------------------------
# Cell frame
# ---------------------------------------------------------------------------

proc dp::begin {name sites} {
    variable site
    variable height
    variable width
    variable strips
    variable drawn
    variable ties
    variable painted
    set dp::sites $sites
    set width [dp::snap [expr {$sites * $site}]]
    set strips [dict create]
    set drawn {}
    set ties [dict create]
    set painted [dict create]
    dp::check_template
    # a first load from inside a proc leaves Magic's box tool unusable
    uplevel #0 [list cellname create $name]
    uplevel #0 [list load $name]
    units microns
    dp::magic box values 0 0 0 0
}

# rails, wells and supply ports
proc dp::frame {} {
    variable width
    variable height
    variable site
    variable rail_half
    variable nwell_bottom
    variable well_overhang
    set w $width
    set h $height
    set lih [dp::half li.1]

    # rails
    foreach y [list 0 $h] {
        dp::draw metal1 0 [expr {$y - $rail_half}] $w [expr {$y + $rail_half}]
        dp::draw locali 0 [expr {$y - $lih}] $w [expr {$y + $lih}]
        for {set i 0} {$i < $dp::sites} {incr i} {
            dp::cut mcon [expr {($i + 0.5) * $site}] $y [dp::rule ct.1]
        }
    }

    # wells
    dp::draw nwell -$well_overhang $nwell_bottom [expr {$w + $well_overhang}] \
        [expr {$h + $well_overhang}]
    dp::draw pwell 0 0 $w $nwell_bottom

    # supply ports
    dp::label_port VPWR metal1 0 [expr {$h - $rail_half}] $w [expr {$h + $rail_half}] \
        inout power
    dp::label_port VGND metal1 0 -$rail_half $w $rail_half inout ground
    set dot 0.05
    set ypb [expr {$h - $rail_half - [dp::rule m1.2] - $dot}]
    set ynb [expr {$rail_half + [dp::rule m1.2]}]
    if {"VPB" in $dp::portlist} {
        dp::label_port VPB nwell 0 $ypb $dot [expr {$ypb + $dot}] inout power
        dp::label_port VNB pwell 0 $ynb $dot [expr {$ynb + $dot}] inout ground
    }
}

# close a slice begun wide on the least whole sites that hold its strips
proc dp::fit_width {} {
    variable strips
    variable site
    variable width
    if {![dict size $strips]} {
        error "fit width: no strips drawn"
    }
    set right 0.0
    dict for {name info} $strips {
        set right [expr {max($right, [dict get $info right])}]
    }
    set sites [expr {int(ceil(($right + [dp::side_clearance]) / $site - 1e-6))}]
    if {$sites > $dp::sites} {
        error "fit width: strips need $sites sites, begun with $dp::sites"
    }
    set dp::sites $sites
    set width [dp::snap [expr {$sites * $site}]]
}

# least distance from a cell edge to diffusion, so that the implant that Magic
# grows around it keeps half the implant spacing from the edge
proc dp::side_clearance {} {
    return [dp::snap [expr {[dp::half nsd.2] + [dp::rule nsd.5a]}] up]
}

proc dp::finish {class} {
    variable width
    variable height
    variable drawn
    foreach name $dp::devorder {
        if {$name ni $drawn} {error "device $name is in the netlist but not drawn"}
    }
    dp::double_gate_contacts
    # with units in microns Magic reads these boxes in microns
    property FIXED_BBOX "0 0 $width $height"
    property LEFclass $class
    property LEFsite dp12t
    property LEFsymmetry "X Y"
    dp::magic select clear
}
