# ---------------------------------------------------------------------------
# test_floorplan.tcl: tests of the floorplan reader and the tiler
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source macro/floorplan.tcl

set scratch [file normalize [makeDirectory floorplan_scratch]]
set masters [fp::read_lef tests/cases/fp_slices.lef]

proc case_plan {name} {
    fp::place [fp::read_plan tests/cases/fp_$name.fp] $::masters
}

proc write_case {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ---------------------------------------------------------------------------
# Tie distance
# ---------------------------------------------------------------------------

test floorplan-ties-1 {ties 27.60 um apart, the widest gap on the site grid, are taken} {
    llength [dict get [case_plan tie_inside] placements]
} 5

test floorplan-ties-2 {ties 28.06 um apart, one site past 28 um, are refused} -body {
    case_plan tie_past
} -returnCodes error -result {row 1: 28.060 um between ties at 0.460 um and 28.520 um, over the 28.0 um tie distance}

test floorplan-ties-3 {a row end 13.80 um from a tie is taken} {
    llength [dict get [case_plan edge_inside] placements]
} 5

test floorplan-ties-4 {a right row end 14.26 um from a tie is refused} -body {
    case_plan edge_past
} -returnCodes error -result {row 1: 14.260 um between its right end, over the 14.0 um tie distance}

test floorplan-ties-5 {a left row end 14.26 um from a tie is refused} -body {
    case_plan edge_past_left
} -returnCodes error -result {row 1: 14.260 um between its left end, over the 14.0 um tie distance}

test floorplan-ties-6 {the widest gap is found in either order} {
    set row_a {{"" case_tie} {"" case_edge29} {"" case_tie} {"" case_gap58} {"" case_tie}}
    set row_b {{"" case_tie} {"" case_gap58} {"" case_tie} {"" case_edge29} {"" case_tie}}
    list [fp::check_ties $masters $row_a a] [fp::check_ties $masters $row_b b]
} {27.600 27.600}

test floorplan-ties-7 {a row with no tie is refused} -body {
    fp::check_ties $masters {{"" case_gap58}} "row 0"
} -returnCodes error -result {row 0 has no tie slice}

# The test block's slices with the ties drawn inside dp_mf, as built
proc block_slices {} {
    set cells {dp_mf dp_carry dp_sum dp_dualrail dp_clkdrv dp_tap dp_end}
    fp::add_ties [fp::read_lef [lmap cell $cells { file join lef $cell.lef }]] \
        [fp::read_models [lmap cell $cells { file join build model $cell.tcl }]]
}

test floorplan-ties-8 {the test block keeps every row within the tie distance} {
    set plan [fp::read_plan macro/testblock.fp]
    set slices [block_slices]
    list [llength [dict get [fp::place $plan $slices] placements]] \
        [lmap row [dict get $plan rows] { fp::check_ties $slices $row row }]
} {33 {18.840 18.840 18.840 18.840 26.350}}

test floorplan-ties-9 {a test block row without the tap between dp_carry and dp_sum is refused} -body {
    fp::check_ties [block_slices] \
        {{"" dp_end} {"" dp_mf} {"" dp_tap} {"" dp_carry} {"" dp_sum} {"" dp_end}} "row 0"
} -returnCodes error -result {row 0: 34.730 um between ties at 38.180 um and 72.910 um, over the 28.0 um tie distance}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

test floorplan-place-1 {rows alternate N and FS and stack at the slice height} {
    set placements [dict get [case_plan tie_inside] placements]
    lmap placement $placements { lrange $placement 1 4 }
} {{case_tie 0.460 0.000 N} {case_tie 1.380 0.000 N} {case_tie 0.460 4.080 FS} {case_gap58 1.380 4.080 FS} {case_tie 28.060 4.080 FS}}

test floorplan-place-2 {the die holds the widest row and the margins} {
    set layout [case_plan tie_inside]
    list [dict get $layout width] [dict get $layout height] [dict get $layout core]
} {29.440 8.160 {0.460 0.000 28.980 8.160}}

test floorplan-place-3 {a slice two rows high is refused} -body {
    fp::place [fp::read_plan [write_case tall.fp \
        "design case\nnetlist case.v\nmargin 0 0\nrow case_tie case_tall\n"]] $masters
} -returnCodes error -result {row 0: case_tall is not one row high}

test floorplan-place-4 {a master with no LEF is refused} -body {
    fp::place [fp::read_plan [write_case nolef.fp \
        "design case\nnetlist case.v\nmargin 0 0\nrow case_tie case_none\n"]] $masters
} -returnCodes error -result {row 0: no LEF for case_none}

test floorplan-place-5 {an instance placed twice is refused} -body {
    fp::place [fp::read_plan [write_case twice.fp \
        "design case\nnetlist case.v\nmargin 0 0\nrow case_tie a:case_tie\nrow case_tie a:case_tie\n"]] $masters
} -returnCodes error -result {row 1: a is placed twice}

# ---------------------------------------------------------------------------
# Garbled and missing input
# ---------------------------------------------------------------------------

test floorplan-input-1 {a missing floorplan is refused} -body {
    fp::read_plan [file join $scratch none.fp]
} -returnCodes error -match glob -result {floorplan * can't be read}

test floorplan-input-2 {an unknown keyword is refused} -body {
    fp::read_plan [write_case keyword.fp "design case\nnetlist case.v\nmargin 0 0\ncolumn a\n"]
} -returnCodes error -match glob -result {*:4: unknown keyword "column"}

test floorplan-input-3 {a floorplan with no margin is refused} -body {
    fp::read_plan [write_case nomargin.fp "design case\nnetlist case.v\nrow case_tie\n"]
} -returnCodes error -match glob -result {floorplan * has no margin}

test floorplan-input-4 {a garbled slice word is refused} -body {
    fp::read_plan [write_case word.fp "design case\nnetlist case.v\nmargin 0 0\nrow a:b:c\n"]
} -returnCodes error -match glob -result {*:4: "a:b:c" is neither MASTER nor NAME:MASTER}

test floorplan-input-5 {a margin off the 0.005 um grid is refused} -body {
    fp::read_plan [write_case grid.fp "design case\nnetlist case.v\nmargin 0.4612 0\nrow case_tie\n"]
} -returnCodes error -match glob -result {*margin: 0.4612 um is not on the 0.005 um grid}

test floorplan-input-6 {a floorplan with no row is refused} -body {
    fp::read_plan [write_case norow.fp "design case\nnetlist case.v\nmargin 0 0\n"]
} -returnCodes error -match glob -result {floorplan * has no row}

test floorplan-input-10 {twocut with no net pattern is refused} -body {
    fp::read_plan [write_case twocut.fp "design case\nnetlist case.v\nmargin 0 0\ntwocut\nrow case_tie\n"]
} -returnCodes error -match glob -result {*:4: twocut takes one or more net patterns}

test floorplan-twocut-1 {twocut patterns of the test block are read in order} {
    dict get [fp::read_plan macro/testblock.fp] twocut
} {CLK D ck ckd c0 c0_n A* B* CO CO_N c1 c1_n c2 c2_n c3 c3_n S* mfy* mfz_n*}

test floorplan-input-7 {a missing LEF is refused} -body {
    fp::read_lef [file join $scratch none.lef]
} -returnCodes error -match glob -result {LEF * can't be read}

test floorplan-input-8 {a LEF macro with no SIZE is refused} -body {
    fp::read_lef [write_case nosize.lef "MACRO broken\n  CLASS CORE ;\nEND broken\n"]
} -returnCodes error -match glob -result {LEF *: macro broken has no WIDTH}

test floorplan-input-9 {a LEF cut off inside a macro is refused} -body {
    fp::read_lef [write_case cut.lef "MACRO broken\n  CLASS CORE ;\n  SIZE 0.46 BY 4.08 ;\n"]
} -returnCodes error -match glob -result {LEF *: macro broken is not closed}

# ---------------------------------------------------------------------------
# The tiler in OpenROAD
# ---------------------------------------------------------------------------

testConstraint openroad [expr {[auto_execok openroad] ne ""}]

# Two dp_carry slices between ends put the ties 34.5 um apart, which the
# tiler must refuse before it places anything.
test floorplan-tiler-1 {the tiler refuses a floorplan past the tie distance} -constraints openroad -body {
    set plan [write_case wide.fp [join {
        "design testblock" "netlist macro/testblock.v" "margin 1.84 1.36"
        "row dp_end carry0:dp_carry carry1:dp_carry dp_end"
        "row dp_end carry2:dp_carry dp_tap dp_end"
        "row dp_end carry3:dp_carry dp_tap dp_end"
    } \n]\n]
    set platform [file join $::env(FLOW_HOME) platforms sky130hd]
    set status [catch {
        exec env FLOORPLAN=$plan OUT=[file join $scratch tiled] \
            TECH_LEF=[file join $platform lef sky130_fd_sc_hd.tlef] \
            TRACKS=[file join $platform make_tracks.tcl] MODELS=[file normalize build/model] \
            openroad -exit -no_splash -threads 1 macro/tiler.tcl 2>@1
    } output]
    list $status [regexp {34\.500 um between ties at 0\.690 um and 35\.190 um, over the 28\.0 um tie distance} $output] \
        [file exists [file join $scratch tiled testblock.odb]]
} -result {1 1 0}

test floorplan-openroad-1 {OpenROAD is installed for the tiler} {
    testConstraint openroad
} 1


# ---------------------------------------------------------------------------
# Ties drawn inside a logic slice
# ---------------------------------------------------------------------------

proc wide_row {model} {
    set slices [fp::add_ties $::masters [fp::read_models [list tests/cases/fp_model_$model.tcl]]]
    fp::check_ties $slices {{"" case_tie} {"" case_wide} {"" case_tie}} "row 0"
}

test floorplan-inner-1 {a 33.58 um slice with its own tie at 16.61 um fits between two ties} {
    wide_row wide
} 17.430

test floorplan-inner-2 {the same slice without its tie is refused} -body {
    fp::check_ties $masters {{"" case_tie} {"" case_wide} {"" case_tie}} "row 0"
} -returnCodes error -result {row 0: 34.500 um between ties at 0.460 um and 34.960 um, over the 28.0 um tie distance}

test floorplan-inner-3 {a tie at 27.61 um leaves 28.07 um to the left tie and is refused} -body {
    wide_row late
} -returnCodes error -result {row 0: 28.070 um between ties at 0.460 um and 28.530 um, over the 28.0 um tie distance}

test floorplan-inner-4 {a tie on the slice's edge is refused} -body {
    wide_row outside
} -returnCodes error -result {case_wide: tie at 33.580 um lies outside its 33.580 um}

test floorplan-inner-5 {a model without ties is refused} -body {
    fp::read_models tests/cases/fp_model_noties.tcl
} -returnCodes error -result {slice model tests/cases/fp_model_noties.tcl has no ties}

test floorplan-inner-6 {a garbled model is refused} -body {
    fp::read_models tests/cases/fp_model_garbled.tcl
} -returnCodes error -result {slice model tests/cases/fp_model_garbled.tcl is not a dict with a cellname}

test floorplan-inner-7 {a missing model is refused} -body {
    fp::read_models tests/cases/fp_model_none.tcl
} -returnCodes error -result {slice model tests/cases/fp_model_none.tcl can't be read}

test floorplan-inner-8 {a tie off the grid is refused} -body {
    fp::read_models tests/cases/fp_model_offgrid.tcl
} -returnCodes error -result {tests/cases/fp_model_offgrid.tcl tie: 16.612 um is not on the 0.005 um grid}

test floorplan-inner-9 {ties of a tie slice's model leave the slice's class rule alone} {
    dict exists [fp::add_ties $masters {case_tie {230}}] case_tie ties
} 0

cleanupTests
