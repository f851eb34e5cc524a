# ---------------------------------------------------------------------------
# test_sizing.tcl: sizing study judges, choice and size procedures
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source benches/sizing_study.tcl
source tech/rules.tcl
source layout/netlist.tcl
source layout/slice.tcl

set clean "SIGNOFF PARTIAL point (not signed off): 5 passed; not run: lock, pex"
set drawn [dict create width 16.56 area 67.56 verdict $clean room 0]

# figures of every corner alike
proc corners {hold glitch sharing} {
    set figures [dict create]
    foreach corner {tt ss ff} {
        dict set figures $corner [dict create hold $hold glitch $glitch sharing $sharing]
    }
    return $figures
}

# a result of the sweep with its ss delay, energy and area
proc result {delay energy area {reason ""}} {
    dict create sizes {} reason $reason drawn [dict create area $area] \
        figures [dict create ss [dict create delay_ps $delay energy_fj $energy]]
}

# ---------------------------------------------------------------------------
# Figures over both rails
# ---------------------------------------------------------------------------

test sizing-pair-1 {hold takes the lower rail in both orders} {
    list [sizing::pair_figure hold 0.93 0.92] [sizing::pair_figure hold 0.92 0.93]
} {0.92 0.92}

test sizing-pair-2 {glitch and sharing take the higher rail in both orders} {
    list [sizing::pair_figure glitch 0.01 0.02] [sizing::pair_figure glitch 0.02 0.01] \
        [sizing::pair_figure sharing 0.03 0.04] [sizing::pair_figure sharing 0.04 0.03]
} {0.02 0.02 0.04 0.04}

test sizing-pair-3 {a garbled figure fails} -body {
    sizing::pair_figure hold 0.93 nan?
} -returnCodes error -result {hold: 'nan?' is not a number}

test sizing-pair-4 {an unknown bench fails} -body {
    sizing::pair_figure cascade 0 0
} -returnCodes error -result {no bench 'cascade'}

# ---------------------------------------------------------------------------
# Judge
# ---------------------------------------------------------------------------

test sizing-judge-1 {a point just inside every margin passes} {
    sizing::judge $drawn [corners 0.921 0.079 0.079] 0.9 0.1 0.1
} {}

test sizing-judge-2 {a hold just under the margin fails} {
    sizing::judge $drawn [corners 0.919 0.01 0.01] 0.9 0.1 0.1
} {hold 0.919 at tt}

test sizing-judge-3 {a glitch just over the margin fails} {
    sizing::judge $drawn [corners 0.95 0.081 0.01] 0.9 0.1 0.1
} {glitch 0.081 at tt}

test sizing-judge-4 {a sharing figure just over the margin fails} {
    sizing::judge $drawn [corners 0.95 0.01 0.081] 0.9 0.1 0.1
} {sharing 0.081 at tt}

test sizing-judge-5 {one corner short of the margin fails the point} {
    set figures [corners 0.95 0.01 0.01]
    dict set figures ff hold 0.915
    sizing::judge $drawn $figures 0.9 0.1 0.1
} {hold 0.915 at ff}

test sizing-judge-6 {a drawing that fails a sign-off group fails the point} {
    sizing::judge [dict replace $drawn verdict "SIGNOFF FAIL point: failed: drc"] \
        [corners 0.95 0.01 0.01] 0.9 0.1 0.1
} {drawing: SIGNOFF FAIL point: failed: drc}

test sizing-judge-7 {one single cut with room for two fails the point} {
    sizing::judge [dict replace $drawn room 1] [corners 0.95 0.01 0.01] 0.9 0.1 0.1
} {1 single cuts with room for two}

# ---------------------------------------------------------------------------
# Choice
# ---------------------------------------------------------------------------

test sizing-choose-1 {the least delay-energy product wins in both orders} {
    list [sizing::choose [dict create a [result 130 94 67] b [result 120 104 73]]] \
        [sizing::choose [dict create b [result 120 104 73] a [result 130 94 67]]]
} {a a}

test sizing-choose-2 {a tie goes to the smaller area in both orders} {
    list [sizing::choose [dict create a [result 100 90 70] b [result 90 100 65]]] \
        [sizing::choose [dict create b [result 90 100 65] a [result 100 90 70]]]
} {b b}

test sizing-choose-3 {a failing point is never chosen, however fast} {
    sizing::choose [dict create fast [result 50 50 50 "hold 0.91 at ff"] slow [result 200 100 80]]
} slow

test sizing-choose-4 {no passing point fails} -body {
    sizing::choose [dict create a [result 100 90 70 "hold 0.91 at ff"]]
} -returnCodes error -result {no point keeps the locked rows}

# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

test sizing-cuts-1 {the rooms for a second cut are summed over the layers} {
    sizing::cut_room "# Generated\ndesign,layer,connections,single,could_hold_two\nx,licon,5,3,1\nx,mcon,4,4,2\n"
} 3

test sizing-cuts-2 {a garbled cut row fails} -body {
    sizing::cut_room "design,layer,connections,single,could_hold_two\nx,licon,5,3,one\n"
} -returnCodes error -result {cuts.csv: can't read 'x,licon,5,3,one'}

test sizing-cuts-3 {a cut report with no row fails} -body {
    sizing::cut_room "design,layer,connections,single,could_hold_two\n"
} -returnCodes error -result {cuts.csv holds no row}

test sizing-points-1 {the sweep holds nine points, each with both sizes} {
    set points [sizing::points]
    list [expr {[llength $points] / 2}] [dict get $points p2_n0.84]
} {9 {p_fingers 2 n_w 0.84}}

# ---------------------------------------------------------------------------
# Sizes of a slice description
# ---------------------------------------------------------------------------

test sizing-keeper-1 {the keepers of the drawn evaluation device} {
    list [dp::keeper_size 0.10 0.84] [dp::keeper_size 0.395 0.84]
} {{0.42 0.75} {0.42 0.19}}

test sizing-keeper-2 {a narrower evaluation device lengthens the keepers} {
    list [dp::keeper_size 0.10 0.42] [dp::keeper_size 0.395 0.42] [dp::keeper_size 0.395 0.63]
} {{0.42 1.5} {0.42 0.38} {0.42 0.25}}

test sizing-keeper-3 {L at 0.15 keeps W, just past it W widens} {
    # K = 0.42 / 0.15 / (W / 0.15) gives L = 0.15 at W_eval = 1.0635
    list [dp::keeper_size 0.395 1.06] [dp::keeper_size 0.395 1.2]
} {{0.42 0.15} {0.48 0.15}}

test sizing-keeper-4 {a garbled ratio fails} -body {
    dp::keeper_size strong 0.84
} -returnCodes error -result {keeper size: 'strong' is not a positive number}

test sizing-size-1 {a size not in DP_SIZES keeps its default} {
    set ::env(DP_SIZES) "n_w 0.63"
    set values [list [dp::size p_fingers 2] [dp::size n_w 0.84]]
    unset ::env(DP_SIZES)
    lappend values [dp::size n_w 0.84]
} {2 0.63 0.84}

test sizing-size-2 {a garbled DP_SIZES fails} -body {
    set ::env(DP_SIZES) "n_w"
    dp::size n_w 0.84
} -cleanup {
    unset ::env(DP_SIZES)
} -returnCodes error -result {DP_SIZES 'n_w' is not a list of names and values}

test sizing-size-3 {a size of zero fails} -body {
    set ::env(DP_SIZES) "p_fingers 0"
    dp::size p_fingers 2
} -cleanup {
    unset ::env(DP_SIZES)
} -returnCodes error -result {DP_SIZES: p_fingers '0' is not a positive number}

test sizing-fingers-1 {one finger keeps the name, two are numbered} {
    dp::reset_netlist case
    list [dp::fingers MP_OA 1 pfet CO XA VPWR VPB 0.84 0.15] \
        [dp::fingers MP_OB 2 pfet CO_N XB VPWR VPB 0.84 0.15]
} {MP_OA {MP_OB0 MP_OB1}}

test sizing-fingers-2 {odd fingers start on the output, even ones on the supply} {
    list [dp::finger_items {F0} CO VPWR] [dp::finger_items {F0 F1} CO VPWR] \
        [dp::finger_items {F0 F1 F2} CO VPWR]
} {{CO F0 VPWR} {VPWR F0 CO F1 VPWR} {CO F0 VPWR F1 CO F2 VPWR}}

test sizing-fingers-3 {no finger fails} -body {
    dp::reset_netlist case
    dp::fingers MP_OA 0 pfet CO XA VPWR VPB 0.84 0.15
} -returnCodes error -result {device MP_OA: finger count '0' is not a positive integer}

test sizing-fit-1 {the width closes on the least whole sites past the last strip} {
    set dp::sites 64
    set dp::strips [dict create A [dict create right 15.0] B [dict create right 16.0]]
    dp::fit_width
    # 16.0 and the side clearance of 0.335 um need 36 sites of 0.46 um
    list $dp::sites $dp::width
} {36 16.560}

test sizing-fit-2 {strips wider than the slice was begun fail} -body {
    set dp::sites 30
    set dp::strips [dict create A [dict create right 16.0]]
    dp::fit_width
} -returnCodes error -result {fit width: strips need 36 sites, begun with 30}

test sizing-strap-1 {a strap over one gate fails} -body {
    set dp::strips [dict create S [dict create row p y1 2.84 y2 3.68 \
        gates [list [dict create net XA x 1.0 l 0.15]]]]
    dp::gate_strap S 0 0
} -returnCodes error -result {gate strap S: gates 0 to 0 are fewer than two}

test sizing-strap-2 {a strap over gates of two nets fails} -body {
    set dp::strips [dict create S [dict create row p y1 2.84 y2 3.68 gates [list \
        [dict create net XA x 1.0 l 0.15] [dict create net CK x 1.77 l 0.15]]]]
    dp::gate_strap S 0 1
} -returnCodes error -result {gate strap S: gates of nets CK XA}

cleanupTests
