# ---------------------------------------------------------------------------
# rules.tcl: yield rule table of the datapath slices
# ---------------------------------------------------------------------------

# Kit minimums are those of the SkyWater "SKY130 Process Design Rules",
# section "Periphery Rules", under the rule names used there. The kit's Magic
# DRC deck spells some names differently (diff/tap.3, mcon.2, met1.2, met2.2)
# and checks via.2 and via.5a only as sums with via.4a.

namespace eval dp {
    variable rows  [dict create]
    variable order {}
}

# ---------------------------------------------------------------------------
# Lengths in whole nanometres
# ---------------------------------------------------------------------------

# Parse a plain decimal in um into integer nm without going through a double,
# so that 0.055 stays exactly 55.
proc dp::nm {text {least 1}} {
    if {![regexp {^([0-9]*)(?:\.([0-9]*))?$} $text -> whole fraction]
            || ($whole eq "" && $fraction eq "")} {
        return -code error -errorcode {DP VALUE NUMBER} \
            "\"$text\" is not a length in um"
    }
    if {[string length $fraction] > 3} {
        if {[string trimright [string range $fraction 3 end] 0] ne ""} {
            return -code error -errorcode {DP VALUE GRID} \
                "\"$text\" is not on the 0.001 um grid"
        }
        set fraction [string range $fraction 0 2]
    }
    set fraction [string range "${fraction}000" 0 2]
    if {$whole eq ""} {
        set whole 0
    }
    set result [expr {[scan $whole %d] * 1000 + [scan $fraction %d]}]
    if {$result < $least} {
        return -code error -errorcode {DP VALUE RANGE} \
            "\"$text\" is not a positive length in um"
    }
    return $result
}

proc dp::um {nm} {
    format %d.%03d [expr {$nm / 1000}] [expr {$nm % 1000}]
}

# Margin of 10 % of the kit minimum, rounded up to the 0.005 um grid
proc dp::margin_nm {kit_nm} {
    expr {($kit_nm + 49) / 50 * 5}
}

proc dp::margin {kit} {
    um [margin_nm [nm $kit]]
}

proc dp::spacing_value {kit} {
    set kit_nm [nm $kit]
    um [expr {$kit_nm + [margin_nm $kit_nm]}]
}

# ---------------------------------------------------------------------------
# Table access
# ---------------------------------------------------------------------------

proc dp::define {name kind kit description} {
    variable rows
    variable order

    if {[dict exists $rows $name]} {
        error "rule $name is defined twice"
    }
    switch -- $kind {
        spacing {
            set kit_nm    [nm $kit]
            set margin_nm [margin_nm $kit_nm]
            set kit       [um $kit_nm]
            set value     [um [expr {$kit_nm + $margin_nm}]]
            set margin    [um $margin_nm]
        }
        width - enclosure - extension {
            set kit    [um [nm $kit 0]]
            set value  $kit
            set margin [um 0]
        }
        area {
            if {![regexp {^[0-9]*\.?[0-9]+$} $kit] || $kit <= 0} {
                error "rule $name: \"$kit\" is not an area in um^2"
            }
            set value  $kit
            set margin [um 0]
        }
        default {
            error "rule $name: unknown kind \"$kind\""
        }
    }
    dict set rows $name [list $name $kind $kit $margin $value $description]
    lappend order $name
}

proc dp::row {name} {
    variable rows
    if {![dict exists $rows $name]} {
        return -code error -errorcode {DP RULE UNKNOWN} "unknown rule \"$name\""
    }
    dict get $rows $name
}

proc dp::rule      {name} { lindex [row $name] 4 }
proc dp::rule_kit  {name} { lindex [row $name] 2 }
proc dp::rule_kind {name} { lindex [row $name] 1 }

proc dp::rule_rows {} {
    variable order
    lmap name $order { row $name }
}

# ---------------------------------------------------------------------------
# Rule table
# ---------------------------------------------------------------------------

# Wells
dp::define nwell.1    width      0.840   "nwell width"
dp::define nwell.2a   spacing    1.270   "nwell to nwell"
dp::define difftap.8  enclosure  0.180   "nwell around p+ diff"
dp::define difftap.9  spacing    0.340   "n+ diff to nwell"
dp::define difftap.10 enclosure  0.180   "nwell around n+ tap"
dp::define difftap.11 spacing    0.130   "p+ tap to nwell"

# Diffusion and tap
dp::define difftap.1  width      0.150   "diff or tap width"
dp::define difftap.2  width      0.420   "transistor channel width"
dp::define difftap.3  spacing    0.270   "diff to diff, tap to tap"

# Implants
dp::define nsd.2      spacing    0.380   "nsdm to nsdm"
dp::define psd.2      spacing    0.380   "psdm to psdm"
dp::define nsd.5a     enclosure  0.125   "nsdm or psdm around diff or tap (nsd.5a, psd.5a)"
dp::define hvtp.1     width      0.380   "hvtp width"
dp::define hvtp.2     spacing    0.380   "hvtp to hvtp"
dp::define hvtp.3     enclosure  0.180   "hvtp around pfet"
dp::define hvtp.4     spacing    0.180   "hvtp to pfet outside it"
dp::define hvtp.5     area       0.265   "hvtp area"

# Poly
dp::define poly.1a    width      0.150   "poly width, gate length"
dp::define poly.2     spacing    0.210   "poly to poly"
dp::define poly.4     spacing    0.075   "field poly to diff"
dp::define poly.5     spacing    0.055   "field poly to tap"
dp::define poly.6     spacing    0.300   "gate to abutting tap"
dp::define poly.7     extension  0.250   "diff past gate"
dp::define poly.8     extension  0.130   "poly past gate (endcap)"

# Local interconnect contact
dp::define licon.1    width      0.170   "licon size"
dp::define licon.2    spacing    0.170   "licon to licon"
dp::define licon.5a   enclosure  0.040   "diff around licon"
dp::define licon.5b   spacing    0.060   "tap licon to butting diff edge"
dp::define licon.5c   enclosure  0.060   "diff around licon, one direction"
dp::define licon.7    enclosure  0.120   "tap around licon, one direction"
dp::define licon.8    enclosure  0.050   "poly around poly licon"
dp::define licon.8a   enclosure  0.080   "poly around poly licon, one direction"
dp::define licon.11   spacing    0.055   "diff licon to gate"
dp::define licon.14   spacing    0.190   "poly licon to diff or tap"
dp::define licon.9    spacing    0.235   "poly licon to p+ diff (licon.9 npc to psdm, with psd.5a)"

# Local interconnect
dp::define li.1       width      0.170   "li1 width"
dp::define li.3       spacing    0.170   "li1 to li1"
dp::define li.5       enclosure  0.080   "li1 around licon, one direction"
dp::define li.6       area       0.0561  "li1 area"

# Metal 1 contact
dp::define ct.1       width      0.170   "mcon size"
dp::define ct.2       spacing    0.190   "mcon to mcon"
dp::define ct.4       enclosure  0.000   "li1 around mcon"

# Metal 1
dp::define m1.1       width      0.140   "met1 width"
dp::define m1.2       spacing    0.140   "met1 to met1"
dp::define m1.4       enclosure  0.030   "met1 around mcon"
dp::define m1.5       enclosure  0.060   "met1 around mcon, one direction"
dp::define m1.6       area       0.083   "met1 area"

# Via
dp::define via.1a     width      0.150   "via size"
dp::define via.2      spacing    0.170   "via to via"
dp::define via.4a     enclosure  0.055   "met1 around via"
dp::define via.5a     enclosure  0.085   "met1 around via, one direction"

# Metal 2
dp::define m2.1       width      0.140   "met2 width"
dp::define m2.2       spacing    0.140   "met2 to met2"
dp::define m2.4       enclosure  0.055   "met2 around via"
dp::define m2.5       enclosure  0.085   "met2 around via, one direction"
dp::define m2.6       area       0.0676  "met2 area"

# Via2 and metal 3
dp::define via2.1a    width      0.200   "via2 size"
dp::define via2.2     spacing    0.200   "via2 to via2"
dp::define via2.4     enclosure  0.040   "met2 around via2"
dp::define via2.4a    enclosure  0.085   "met2 around via2, one direction"
dp::define m3.1       width      0.300   "met3 width"
dp::define m3.2       spacing    0.300   "met3 to met3"
dp::define m3.4       enclosure  0.065   "met3 around via2"
dp::define m3.6       area       0.240   "met3 area"

# Via3 and metal 4
dp::define via3.1     width      0.200   "via3 size"
dp::define via3.2     spacing    0.200   "via3 to via3"
dp::define via3.4     enclosure  0.060   "met3 around via3"
dp::define via3.5     enclosure  0.090   "met3 around via3, one direction"
dp::define m4.1       width      0.300   "met4 width"
dp::define m4.2       spacing    0.300   "met4 to met4"
dp::define m4.3       enclosure  0.065   "met4 around via3"
dp::define m4.4a      area       0.240   "met4 area"

# ---------------------------------------------------------------------------
# Datasheet table
# ---------------------------------------------------------------------------

proc dp::print_table {} {
    set header {Rule Kind {Kit minimum} Margin Value Unit Bounds}
    set lines [list $header]
    foreach row [rule_rows] {
        lassign $row name kind kit margin value description
        set unit [expr {$kind eq "area" ? "um^2" : "um"}]
        lappend lines [list $name $kind $kit $margin $value $unit $description]
    }

    set widths {}
    for {set column 0} {$column < [llength $header]} {incr column} {
        set width 0
        foreach line $lines {
            set width [expr {max($width, [string length [lindex $line $column]])}]
        }
        lappend widths $width
    }

    set rule [join [lmap width $widths { string repeat = $width }] "  "]
    puts ".. Generated by tech/rules.tcl, do not edit."
    puts ""
    puts $rule
    set first 1
    foreach line $lines {
        set cells {}
        foreach text $line width $widths {
            lappend cells [format %-*s $width $text]
        }
        puts [string trimright [join $cells "  "]]
        if {$first} {
            puts $rule
            set first 0
        }
    }
    puts $rule
}

proc dp::print_values {} {
    foreach row [rule_rows] {
        lassign $row name kind kit margin value
        puts "$name $kind $value"
    }
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    switch -- [lindex $::argv 0] {
        ""      { dp::print_table }
        values  { dp::print_values }
        default {
            puts stderr "usage: tclsh tech/rules.tcl ?values?"
            exit 2
        }
    }
}
