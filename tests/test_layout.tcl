# ---------------------------------------------------------------------------
# test_layout.tcl: tests of the slice template and netlist procedures
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source tech/rules.tcl
source layout/netlist.tcl
source layout/slice.tcl

set scratch [file normalize [makeDirectory layout_scratch]]
testConstraint iverilog [expr {[auto_execok iverilog] ne ""}]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# Grid and cut arrays
# ---------------------------------------------------------------------------

test layout-snap-1 {values snap to the 0.005 um grid} {
    list [dp::snap 0.0024] [dp::snap 0.0026] [dp::snap 0.001 up] [dp::snap 0.009 down]
} {0.000 0.005 0.005 0.005}

test layout-cuts-1 {a region just long enough holds two licon cuts} {
    dp::cut_centres 0.0 0.53 0.17 0.19
} {0.085 0.445}

test layout-cuts-2 {a region just too short for a second cut holds one} {
    dp::cut_centres 0.0 0.525 0.17 0.19
} {0.260}

test layout-cuts-3 {a region shorter than one cut holds none} {
    dp::cut_centres 0.0 0.165 0.17 0.19
} {}

test layout-cuts-4 {cuts keep the table spacing, not the kit spacing} {
    # 0.51 would hold two cuts at the kit's 0.17 um, not at the table's 0.19 um
    llength [dp::cut_centres 0.0 0.51 0.17 [dp::rule licon.2]]
} 1

test layout-cuts-5 {a region with no room for a cut is refused} -body {
    dp::cut_fill ndiffc 0.0 0.0 0.1 0.5 0.17 0.19
} -returnCodes error -match glob -result {no room for a ndiffc cut*}

test layout-cuts-6 {a garbled region is refused} -body {
    dp::cut_centres 0.0 wide 0.17 0.19
} -returnCodes error -match glob -result *

test layout-cuts-7 {a diffusion of W 0.61 holds two cuts under the table} {
    set enclosure [dp::rule licon.5a]
    llength [dp::cut_centres $enclosure [expr {0.61 - $enclosure}] \
        [dp::rule licon.1] [dp::rule licon.2]]
} 2

test layout-cuts-8 {a diffusion of W 0.605 holds one} {
    set enclosure [dp::rule licon.5a]
    llength [dp::cut_centres $enclosure [expr {0.605 - $enclosure}] \
        [dp::rule licon.1] [dp::rule licon.2]]
} 1

# ---------------------------------------------------------------------------
# Node contacts
# ---------------------------------------------------------------------------

proc node_room {args} {
    lmap value [dp::node_room {*}$args] {format %.3f $value}
}

test layout-node-1 {a node longer on the left keeps its cuts centred on the column} {
    node_room 1.0 0.5 1.15 0 0
} {0.915 1.085}

test layout-node-2 {a node longer on the right keeps its cuts centred on the column} {
    node_room 1.0 0.85 1.5 0 0
} {0.915 1.085}

test layout-node-3 {a strip end keeps licon.5c to the cut, a gate licon.11} {
    list [node_room 1.0 0.855 1.4 1 0] [node_room 1.0 0.6 1.145 0 1]
} {{0.915 1.085} {0.915 1.085}}

test layout-node-4 {a garbled node room is refused} -body {
    dp::node_room 1.0 0.5 wide 0 0
} -returnCodes error -result {node room: 'wide' is not a length}

test layout-node-5 {a column outside its diffusion is refused} -body {
    dp::node_room 1.2 0.5 1.15 0 0
} -returnCodes error -match glob -result {node room: column 1.2 is outside*}

# Centred cuts cost none while no node holds two across: the longest node
# diffusion lies between two gates of the least length (0.15) one column
# pitch either side, or is widened to the hvtp spacing of an hvt gate.
test layout-node-6 {the longest node diffusion holds one cut across, centred or not} {
    set pitch [dp::column_pitch]
    set half [expr {0.15 / 2.0}]
    set long [expr {max($pitch - $half, ([dp::rule hvtp.3] + [dp::rule hvtp.4]) / 2.0 + $dp::grid)}]
    set size [dp::rule licon.1]
    set space [dp::rule licon.2]
    set counts {}
    foreach {left right first last} [list -$long $long 0 0 -[dp::node_end] $long 1 0] {
        set whole [expr {$first ? $left + [dp::rule licon.5c] : $left + [dp::rule licon.11]}]
        lappend counts [llength [dp::cut_centres $whole [expr {$right - [dp::rule licon.11]}] $size $space]]
        lappend counts [llength [dp::cut_centres {*}[dp::node_room 0.0 $left $right $first $last] $size $space]]
    }
    set counts
} {1 1 1 1}

# ---------------------------------------------------------------------------
# Second poly cuts
# ---------------------------------------------------------------------------

test layout-covers-1 {two rectangles that meet cover a box across the seam, not across a gap} {
    list [dp::covers {{0 0 1 1} {1 0 2 1}} {0.5 0.2 1.5 0.8}] \
        [dp::covers {{0 0 1 1} {1.005 0 2 1}} {0.5 0.2 1.5 0.8}]
} {1 0}

test layout-covers-2 {an enclosure met exactly is not lost to rounding} {
    # the box grows to 1.6700000000000002 against poly ending at 1.670
    dp::covers {{0.630 0.820 1.130 1.535} {0.630 1.400 1.130 1.670}} \
        [dp::grow {0.795 1.090 0.965 1.620} 0.08 0.05]
} 1

# Poly licon of a p gate of length L on gp, the gate's poly running up to
# the diffusion at EDGE and its li1 from gp up to TOP; another licon at X
# level with the second cut, and the p+ diffusion kept at licon.14 and
# licon.9
proc p_gate {l edge top {x 0.7}} {
    set c 0.24
    set pad [expr {max($l / 2.0, 0.165)}]
    set cut {0.155 2.410 0.325 2.580}
    set poly [list [list [expr {$c - $l / 2.0}] 2.495 [expr {$c + $l / 2.0}] $edge] \
        [list [expr {$c - $pad}] 2.360 [expr {$c + $pad}] 2.630]]
    set li [list {0.155 2.330 0.325 2.660} [list 0.155 2.330 0.325 $top]]
    set diffusion [list [list -1.0 $edge 2.0 [expr {$edge + 0.42}]]]
    set licons [list $cut [list $x 2.770 [expr {$x + 0.17}] 2.940]]
    list $cut $poly $li [list $diffusion licon.14 $diffusion licon.9 $licons licon.2]
}

# the same for an n gate on gn, poly down to the diffusion at EDGE and li1
# down to BOTTOM; n+ diffusion keeps licon.14 only
proc n_gate {l edge bottom} {
    set c 0.88
    set pad [expr {max($l / 2.0, 0.165)}]
    set cut {0.795 1.450 0.965 1.620}
    set poly [list [list [expr {$c - $l / 2.0}] $edge [expr {$c + $l / 2.0}] 1.535] \
        [list [expr {$c - $pad}] 1.400 [expr {$c + $pad}] 1.670]]
    set li [list {0.795 1.370 0.965 1.700} [list 0.795 $bottom 0.965 1.700]]
    set diffusion [list [list -1.0 [expr {$edge - 0.42}] 2.0 $edge]]
    list $cut $poly $li [list $diffusion licon.14 [list $cut] licon.2]
}

test layout-second-1 {a p gate of L 0.5 with li1 to p0 over its poly takes a second cut above} {
    dp::second_cut {*}[p_gate 0.5 3.26 3.03]
} {0.155 2.770 0.325 2.940}

test layout-second-2 {an n gate of L 0.5 with li1 to n0 over its poly takes a second cut below} {
    dp::second_cut {*}[n_gate 0.5 0.82 0.665]
} {0.795 1.090 0.965 1.260}

test layout-second-3 {poly of licon.1 and two licon.8a takes the second cut, 0.005 narrower none} {
    list [dp::second_cut {*}[p_gate 0.33 3.26 3.03]] [dp::second_cut {*}[p_gate 0.325 3.26 3.03]]
} {{0.155 2.770 0.325 2.940} {}}

test layout-second-4 {li1 li.5 past the second cut takes it, 0.005 shorter none} {
    list [dp::second_cut {*}[p_gate 0.5 3.26 3.02]] [dp::second_cut {*}[p_gate 0.5 3.26 3.015]]
} {{0.155 2.770 0.325 2.940} {}}

test layout-second-5 {p+ diffusion at licon.9 from the second cut takes it, 0.005 nearer none} {
    set edge [expr {2.94 + [dp::rule licon.9]}]
    list [dp::second_cut {*}[p_gate 0.5 $edge 3.03]] \
        [dp::second_cut {*}[p_gate 0.5 [expr {$edge - 0.005}] 3.03]]
} {{0.155 2.770 0.325 2.940} {}}

test layout-second-6 {n+ diffusion at licon.14 from the second cut takes it, 0.005 nearer none} {
    set edge [expr {1.09 - [dp::rule licon.14]}]
    list [dp::second_cut {*}[n_gate 0.5 $edge 0.665]] \
        [dp::second_cut {*}[n_gate 0.5 [expr {$edge + 0.005}] 0.665]]
} {{0.795 1.090 0.965 1.260} {}}

test layout-second-7 {a licon at licon.2 from the second cut takes it, 0.005 nearer none} {
    set x [expr {0.325 + [dp::rule licon.2]}]
    list [dp::second_cut {*}[p_gate 0.5 3.26 3.03 $x]] \
        [dp::second_cut {*}[p_gate 0.5 3.26 3.03 [expr {$x - 0.005}]]]
} {{0.155 2.770 0.325 2.940} {}}

test layout-second-8 {li1 run away from the poly, as to mid, takes no second cut} {
    lassign [p_gate 0.75 3.26 2.66] cut poly li keep
    lappend li {0.155 1.955 0.325 2.660}
    dp::second_cut $cut $poly $li $keep
} {}

test layout-second-9 {with room above and below, the second cut goes above} {
    lassign [p_gate 0.5 3.26 3.03] cut poly li keep
    lappend poly {-0.01 1.9 0.49 2.5}
    lappend li {0.155 1.9 0.325 2.5}
    dp::second_cut $cut $poly $li $keep
} {0.155 2.770 0.325 2.940}

test layout-second-10 {a garbled cut is refused} -body {
    lassign [p_gate 0.5 3.26 3.03] cut poly li keep
    dp::second_cut {0.155 2.410 0.325} $poly $li $keep
} -returnCodes error -result {'0.155 2.410 0.325' is not a box}

test layout-second-11 {a garbled poly rectangle is refused} -body {
    lassign [p_gate 0.5 3.26 3.03] cut poly li keep
    dp::second_cut $cut [linsert $poly end {0.1 2.0 x 2.6}] $li $keep
} -returnCodes error -result {'0.1 2.0 x 2.6' is not a box}

# ---------------------------------------------------------------------------
# Template
# ---------------------------------------------------------------------------

test layout-template-1 {column pitch: a met1 pad and the table's met1 spacing} {
    dp::column_pitch
} 0.385

test layout-template-2 {track heights} {
    lmap name {n0 n1 gn mid gp p0 p1} { dp::track $name }
} {0.750 1.135 1.535 2.040 2.495 2.945 3.330}

test layout-template-3 {the template meets the table} {
    dp::check_template
} {}

test layout-template-4 {a wider li1 spacing breaks the template} -setup {
    rename dp::rule dp::rule_saved
    proc dp::rule {name} {
        if {$name eq "li.3"} {return 0.300}
        dp::rule_saved $name
    }
} -body {
    dp::check_template
} -cleanup {
    rename dp::rule {}
    rename dp::rule_saved dp::rule
} -returnCodes error -match glob -result {*li.3*}

test layout-template-5 {the gate contact clears p+ diffusion by licon.9} {
    set pdiff [expr {$dp::height - $dp::ndiff_bottom - $dp::wmax}]
    set gap [expr {$pdiff - [dp::track gp] - [dp::half licon.1]}]
    list [expr {$gap + 1e-9 >= [dp::rule licon.9]}] \
        [expr {$gap - 0.005 + 1e-9 < [dp::rule licon.9]}]
} {1 1}

test layout-template-6 {an unknown track is refused} -body {
    dp::track q7
} -returnCodes error -result {no track 'q7'}

# ---------------------------------------------------------------------------
# Device list
# ---------------------------------------------------------------------------

test layout-netlist-1 {a device below the least width is refused} -body {
    dp::reset_netlist t
    dp::mos M1 nfet Y A VGND VNB 0.41 0.15
} -returnCodes error -match glob -result {*least size*}

test layout-netlist-2 {a device below the least length is refused} -body {
    dp::reset_netlist t
    dp::mos M1 nfet Y A VGND VNB 0.42 0.14
} -returnCodes error -match glob -result {*least size*}

test layout-netlist-3 {a device of the least size is taken} {
    dp::reset_netlist t
    dp::mos M1 nfet Y A VGND VNB 0.42 0.15
    dict get [dp::device M1] w
} 0.42

test layout-netlist-4 {a kind that the library does not draw is refused} -body {
    dp::reset_netlist t
    dp::mos M1 nfet_lvt Y A VGND VNB 0.42 0.15
} -returnCodes error -match glob -result {*kind 'nfet_lvt'*}

test layout-netlist-5 {a garbled width is refused} -body {
    dp::reset_netlist t
    dp::mos M1 nfet Y A VGND VNB 0.42u 0.15
} -returnCodes error -match glob -result {*not a positive length*}

test layout-netlist-6 {a device named twice is refused} -body {
    dp::reset_netlist t
    dp::mos M1 nfet Y A VGND VNB 0.42 0.15
    dp::mos M1 pfet Y A VPWR VPB 0.42 0.15
} -returnCodes error -result {device M1 is given twice}

test layout-netlist-7 {a port named twice or with a bad direction is refused} {
    dp::reset_netlist t
    dp::port A input
    list [catch {dp::port A input}] [catch {dp::port B sideways}] \
        [catch {dp::port C input analog}]
} {1 1 1}

# ---------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------

proc inverter {} {
    dp::reset_netlist dp_inv
    dp::port A input
    dp::port Y output
    dp::port VPWR inout power
    dp::port VGND inout ground
    dp::port VPB inout power
    dp::port VNB inout ground
    dp::mos MN nfet Y A VGND VNB 0.42 0.15
    dp::mos MP pfet Y A VPWR VPB 0.84 0.15
    dp::function Y {!A}
}

test layout-spice-1 {the schematic keeps the port order and the devices} {
    inverter
    set path [file join $scratch dp_inv.spice]
    dp::write_spice $path
    set text [slurp $path]
    list [regexp -line {^\.subckt dp_inv A Y VPWR VGND VPB VNB$} $text] \
        [regexp -line {^XMP\s+Y\s+A\s+VPWR\s+VPB\s+sky130_fd_pr__pfet_01v8 w=0.84 l=0.15$} $text] \
        [regexp {Generated by layout/build.tcl} $text]
} {1 1 1}

test layout-verilog-1 {the model of a logic slice compiles in Icarus} -constraints iverilog -body {
    inverter
    set path [file join $scratch dp_inv.v]
    dp::write_verilog $path
    exec iverilog -g2012 -DUSE_POWER_PINS -o [file join $scratch inv.vvp] $path 2>@1
    exec iverilog -g2012 -o [file join $scratch inv.vvp] $path 2>@1
    regexp {assign Y = !A;} [slurp $path]
} -result 1

test layout-verilog-2 {the model of a slice with only supplies compiles} -constraints iverilog -body {
    dp::reset_netlist dp_fill
    dp::port VPWR inout power
    dp::port VGND inout ground
    set path [file join $scratch dp_fill.v]
    dp::write_verilog $path
    exec iverilog -g2012 -DUSE_POWER_PINS -o [file join $scratch fill.vvp] $path 2>@1
    exec iverilog -g2012 -o [file join $scratch fill.vvp] $path 2>@1
} -result {}

# ---------------------------------------------------------------------------
# dp_carry as committed
# ---------------------------------------------------------------------------

# W/L of each device of the committed schematic
proc ratios {path} {
    set result [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^X(\S+)\s.*\sw=(\S+)\s+l=(\S+)$} $line -> name w l]} {
            dict set result $name [expr {$w / $l}]
        }
    }
    return $result
}

test layout-carry-1 {dp_carry has the 24 devices of its description} {
    dict size [ratios cells/dp_carry.spice]
} 24

test layout-carry-2 {keeper ratios K of dp_carry against one evaluation device} {
    set r [ratios cells/dp_carry.spice]
    set eval [dict get $r MN_MFZ]
    lmap name {MP_KWA MP_KWB MP_KSA MP_KSB} {
        format %.3f [expr {[dict get $r $name] / $eval}]
    }
} {0.100 0.100 0.395 0.395}

# ---------------------------------------------------------------------------
# Magic: a slice drawn against its device list
# ---------------------------------------------------------------------------

# build CASE in a copy of the generators; returns the log
proc build_case {case} {
    global scratch
    set work [file join $scratch build_$case]
    file delete -force $work
    file mkdir $work $work/cells
    file copy tech layout $work
    file copy tests/cases/$case.tcl $work/cells/$case.tcl
    set magicrc [file join $::env(PDK_ROOT) $::env(PDK) libs.tech magic $::env(PDK).magicrc]
    set here [pwd]
    cd $work
    catch {exec env CELL=$case magic -dnull -noconsole -rcfile $magicrc \
        layout/build.tcl </dev/null 2>@1} log
    cd $here
    return $log
}

testConstraint magic [expr {[auto_execok magic] ne "" && [info exists ::env(PDK_ROOT)]}]
if {![info exists ::env(PDK)]} {set ::env(PDK) sky130A}

test layout-magic-1 {a device drawn between the wrong nets is refused} -constraints magic -body {
    set log [build_case strip_wrong_net]
    list [regexp {MN1 joins VGND Y, drawn between A and VGND} $log] [regexp -line {^built } $log]
} -result {1 0}

test layout-magic-2 {a device left out of the layout is refused} -constraints magic -body {
    set log [build_case device_not_drawn]
    list [regexp {device MP1 is in the netlist but not drawn} $log] [regexp -line {^built } $log]
} -result {1 0}

test layout-magic-3 {a small inverter builds} -constraints magic -body {
    set log [build_case inverter]
    regexp -line {^built inverter$} $log
} -result 1

test layout-magic-4 {diffusion 0.005 um nearer the edge than the side clearance is refused} -constraints magic -body {
    set log [build_case strip_at_edge]
    list [regexp {diffusion closer than 0.335 to a side edge} $log] [regexp -line {^built } $log]
} -result {1 0}

test layout-magic-5 {long gates with li1 over their poly get two poly cuts and pass the cut count} -constraints magic -body {
    set log [build_case long_gate]
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set work [file join $scratch build_long_gate]
    set csv [file join $work cuts.csv]
    set status [catch {exec $python tech/cuts.py --check --out $csv \
        long_gate=[file join $work build gds long_gate.gds] 2>@1} output]
    list [regexp -line {^built long_gate$} $log] $status \
        [regexp -line {^long_gate,licon,6,4,0$} [slurp $csv]]
} -result {1 0 1}

cleanupTests
