# ---------------------------------------------------------------------------
# cuts_implant.tcl: poly licon beside p+ and n+ diffusion and tap
# ---------------------------------------------------------------------------

# Each case is one poly licon on poly and li1 pads just long enough for a
# pair along x, with diffusion or tap below or above the pair at a distance
# given against the rule table. Magic draws the implants, so psdm and nsdm
# are those of the kit's own GDS output. Run in the folder for the GDS.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tech rules.tcl]

proc rule_nm {name} {
    dp::nm [dp::rule $name]
}

# rule value in nm, eased by OFFSET nm
proc from {name offset} {
    expr {[rule_nm $name] + $offset}
}

proc paint_nm {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] { format %.3fum [expr {$value / 1000.0}] }]
    paint $layer
}

# Pair geometry
set cut    [rule_nm licon.1]
set pair   [expr {2 * $cut + [rule_nm licon.2]}]
set end    [rule_nm licon.8a]
set side   [rule_nm licon.8]
set li_end [rule_nm li.5]
set height 420

# Cases: name, then layer, side and distance in nm of each neighbour
set cases [list \
    pdiff_inside   [list pdiff below [from licon.9 -5]] \
    pdiff_outside  [list pdiff below [from licon.9 0]] \
    ndiff_same     [list ndiff below [from licon.9 -5]] \
    ndiff_inside   [list ndiff below [from licon.14 -5]] \
    ndiff_outside  [list ndiff below [from licon.14 0]] \
    ptap_inside    [list psubdiff below [from licon.9 -5]] \
    ntap_same      [list nsubdiff below [from licon.9 -5]] \
    p_in_below     [list pdiff below [from licon.9 -5] ndiff above [from licon.14 0]] \
    p_in_above     [list pdiff above [from licon.9 -5] ndiff below [from licon.14 0]] \
    n_in_above     [list pdiff below [from licon.9 0] ndiff above [from licon.14 -5]] \
    n_in_below     [list pdiff above [from licon.9 0] ndiff below [from licon.14 -5]] \
    both_out_below [list pdiff below [from licon.9 0] ndiff above [from licon.14 0]] \
    both_out_above [list pdiff above [from licon.9 0] ndiff below [from licon.14 0]] \
]

units microns
foreach {name neighbours} $cases {
    cellname create $name
    load $name

    paint_nm polycont 0 0 $cut $cut
    paint_nm poly -$end -$side [expr {$pair + $end}] [expr {$cut + $side}]
    paint_nm locali -$li_end 0 [expr {$pair + $li_end}] $cut

    foreach {layer where distance} $neighbours {
        if {$where eq "below"} {
            set y2 -$distance
            set y1 [expr {$y2 - $height}]
        } else {
            set y1 [expr {$cut + $distance}]
            set y2 [expr {$y1 + $height}]
        }
        paint_nm $layer -300 $y1 [expr {$pair + 300}] $y2
    }

    gds write $name.gds
    puts "wrote $name"
}
quit -noprompt
