# ===========================================================================
# dp_mf.tcl: footed domino MF terms with differential-controlled keepers
# ===========================================================================

# ---------------------------------------------------------------------------
# Ports and function
# ---------------------------------------------------------------------------

# The slice ties its own wells between its two halves, so the bulk
# terminals are VPWR and VGND and there are no VPB and VNB ports.
dp::port A     input
dp::port B     input
dp::port CK    input clock
dp::port MFZ   output
dp::port MFZ_N output
dp::port MFY   output
dp::port MFY_N output
dp::port VPWR  inout power
dp::port VGND  inout ground

dp::function MFZ   {CK & (A & B)}
dp::function MFZ_N {CK & ~(A & B)}
dp::function MFY   {CK & (A ^ B)}
dp::function MFY_N {CK & ~(A ^ B)}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Output inverter p fingers of 0.84 um, skewed toward the rising output,
# and the n row width, which the evaluation devices, the feet and the
# output inverters' nfets share, as the sizing study chose them
set p_fingers [dp::size p_fingers 2]
set n_w       [dp::size n_w 0.84]

# Keepers as in dp_carry, against one evaluation device n_w/0.15: weak
# K = 0.10 in hvt, strong K = 0.395
set weak   [dp::keeper_size 0.10 $n_w]
set strong [dp::keeper_size 0.395 $n_w]
lassign $weak weak_w weak_l
lassign $strong strong_w strong_l

# static complements and clock inverse of one half: SUFFIX A_N B_N Y
proc mf_inverters {suffix an bn y} {
    dp::mos MN_A$suffix nfet $an A  VGND VGND 0.42 0.15
    dp::mos MP_A$suffix pfet $an A  VPWR VPWR 0.42 0.15
    dp::mos MN_B$suffix nfet $bn B  VGND VGND 0.42 0.15
    dp::mos MP_B$suffix pfet $bn B  VPWR VPWR 0.42 0.15
    dp::mos MN_Y$suffix nfet $y  CK VGND VGND 0.84 0.15
    dp::mos MP_Y$suffix pfet $y  CK VPWR VPWR 0.42 0.15
}

# MFY half: XY falls when A and B_N or A_N and B, XYN when A and B or
# A_N and B_N. Each branch has its own foot at VGND.
set oy  [dp::keeper_gate Y  XY  MFY   ZY  Y1 VPWR VGND $weak $strong $p_fingers $n_w]
set oyn [dp::keeper_gate YN XYN MFY_N ZYN Y1 VPWR VGND $weak $strong $p_fingers $n_w]
mf_inverters Y A_N1 B_N1 Y1
dp::mos MN_FY1  nfet NY1  CK   VGND VGND $n_w 0.15
dp::mos MN_YBN  nfet NY2  B_N1 NY1  VGND $n_w 0.15
dp::mos MN_YA   nfet XY   A    NY2  VGND $n_w 0.15
dp::mos MN_YAN  nfet XY   A_N1 NY3  VGND $n_w 0.15
dp::mos MN_YB   nfet NY3  B    NY4  VGND $n_w 0.15
dp::mos MN_FY2  nfet NY4  CK   VGND VGND $n_w 0.15
dp::mos MN_FYN1 nfet NYN1 CK   VGND VGND $n_w 0.15
dp::mos MN_YNAN nfet NYN2 A_N1 NYN1 VGND $n_w 0.15
dp::mos MN_YNBN nfet XYN  B_N1 NYN2 VGND $n_w 0.15
dp::mos MN_YNB  nfet XYN  B    NYN3 VGND $n_w 0.15
dp::mos MN_YNA  nfet NYN3 A    NYN4 VGND $n_w 0.15
dp::mos MN_FYN2 nfet NYN4 CK   VGND VGND $n_w 0.15

# MFZ half: XZ falls when A and B, XZN when A_N or B_N
set oz  [dp::keeper_gate Z  XZ  MFZ   ZZ  Y2 VPWR VGND $weak $strong $p_fingers $n_w]
set ozn [dp::keeper_gate ZN XZN MFZ_N ZZN Y2 VPWR VGND $weak $strong $p_fingers $n_w]
mf_inverters Z A_N2 B_N2 Y2
dp::mos MN_ZA   nfet XZ   A    NZ1  VGND $n_w 0.15
dp::mos MN_ZB   nfet NZ1  B    NZ2  VGND $n_w 0.15
dp::mos MN_FZ   nfet NZ2  CK   VGND VGND $n_w 0.15
dp::mos MN_FZN1 nfet NZN1 CK   VGND VGND $n_w 0.15
dp::mos MN_ZNAN nfet XZN  A_N2 NZN1 VGND $n_w 0.15
dp::mos MN_ZNBN nfet XZN  B_N2 NZN2 VGND $n_w 0.15
dp::mos MN_FZN2 nfet NZN2 CK   VGND VGND $n_w 0.15

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

# Each half is laid out as dp_sum is: output stage and precharge at the
# outer ends, keepers next to them, and the static inverters in the middle,
# where the four input nets meet. The n row is one pull-down chain per gate
# with the dynamic node in its middle and a foot at each end. The width
# follows the fingers and keeper lengths, so the slice is begun wide and
# closed on the least whole sites that hold its strips.
dp::begin dp_mf 128
set c [dp::column_pitch]
set gap [expr {[dp::rule difftap.3] + 2 * [dp::node_end]}]

# half a device's span in a strip, as dp::strip steps a gate of length L
set reach [expr {[dp::rule licon.11] + [dp::half licon.1]}]
proc half_span {l} {
    global c reach
    dp::snap [expr {max($c, $l / 2.0 + $reach)}] up
}

# the weak keeper's span from the VPWR node before it to X, which sets
# where a keeper strip starts so that its X lies over the pull-down's X.
# dp::strip widens X where the hvtp edge would come closer than hvtp.4 to
# the strong keeper's gate, which the span includes.
set kw [expr {2 * [half_span $weak_l]}]
set hvt_room [expr {[half_span $weak_l] - $weak_l / 2.0 + [half_span $strong_l] - $strong_l / 2.0}]
set hvt_need [expr {[dp::rule hvtp.3] + [dp::rule hvtp.4]}]
if {$hvt_room < $hvt_need - 1e-6} {
    set kw [expr {$kw + [dp::snap [expr {$hvt_need - $hvt_room}] up]}]
}

# the ties between the halves are as wide as those of dp_end, with two
# columns of cuts, and keep two side clearances from either half
set tie_w [expr {3 * $dp::site - 2 * [dp::side_clearance]}]

# The clock inverse nfets keep their width, so they share the pull-down
# strips only at n_w = 0.84. Otherwise each stands in a strip of its own
# after the pull-down, its gate contacted on gp a poly space from that of
# the clock inverse pfet.
set shared [expr {$n_w == [dict get [dp::device MN_YY] w]}]
proc clock_nfet_x {pull keep} {
    global c
    set pad [expr {[dp::half licon.1] + [dp::rule licon.8a]}]
    set gate [expr {[dp::x $keep 4 gate] + 2 * $pad + [dp::rule poly.2]}]
    dp::snap [expr {max([dp::after $pull tight], $gate - $c)}] up
}

# node and gate indices of the output inverters' innermost finger, the
# precharge gate and X in PA1 and PA1Z
set inner     [expr {$p_fingers - 1}]
set precharge $p_fingers
set x_node    [expr {$p_fingers + 1}]

# half Y, p row. The fingers sit at the outer ends, the innermost output
# column over the n row's output node.
set pa1 [concat [dp::finger_items $oy MFY VPWR] MP_PY XY]
set pb1 [concat XYN MP_PYN [lreverse [dp::finger_items $oyn MFY_N VPWR]]]
set x0 [dp::first_column]
dp::strip PA1 p $x0 $pa1
set vy1 [dp::snap [expr {[dp::x PA1 $inner] + 2 * $c + $gap}]]
set xy  [dp::snap [expr {max($vy1 + 6 * $c, [dp::after PA1 tight] + $kw)}]]
set vy1 [dp::snap [expr {$xy - 6 * $c}]]
dp::strip PLY p [dp::snap [expr {$xy - $kw}]] \
    {VPWR MP_KWY XY MP_KSY VPWR MP_DY ZY MP_SY Y1 MP_YY VPWR}

# half Y, n row
set chain {VGND MN_FY1 ~NY1 MN_YBN ~NY2 MN_YA XY MN_YAN ~NY3 MN_YB ~NY4 MN_FY2 VGND}
dp::strip NOY n [dp::x PA1 $inner] {MFY MN_OY VGND}
if {$shared} {
    dp::strip NY n $vy1 [concat $chain MN_YY Y1]
    set ny NY
    set y1_node {NY 7}
} else {
    dp::strip NY n $vy1 $chain
    dp::strip NCY n [clock_nfet_x NY PLY] {VGND MN_YY Y1}
    set ny NCY
    set y1_node {NCY 1}
}

# half Y, inputs and complement gate
set cy [dp::snap [expr {max([dp::after PLY tight], [dp::after $ny tight])}]]
dp::strip CPY p $cy {A_N1 MP_AY VPWR MP_BY B_N1}
set ry [dp::after CPY tight]
dp::strip PRY p $ry {Y1 MP_SYN ZYN MP_DYN VPWR MP_KSYN XYN MP_KWYN VPWR}
set pby [dp::after PRY tight]
dp::strip PB1 p $pby $pb1
dp::strip CNY n $cy {A_N1 MN_AY VGND MN_BY B_N1}
set vy2 [dp::snap [expr {$pby - 10 * $c}]]
dp::strip NYN n $vy2 {VGND MN_FYN1 ~NYN1 MN_YNAN ~NYN2 MN_YNBN XYN MN_YNB ~NYN3 MN_YNA ~NYN4 MN_FYN2 VGND MN_OYN MFY_N}

# well and substrate ties between the halves
set tie_l [dp::snap [expr {[dp::x PB1 end] + [dp::node_end] + 2 * [dp::side_clearance]}]]
set tie_r [dp::snap [expr {$tie_l + $tie_w}]]
set x1 [dp::snap [expr {$tie_r + 2 * [dp::side_clearance] + [dp::node_end]}]]

# half Z, p row
set pa1z [concat [dp::finger_items $oz MFZ VPWR] MP_PZ XZ]
set pb1z [concat XZN MP_PZN [lreverse [dp::finger_items $ozn MFZ_N VPWR]]]
dp::strip PA1Z p $x1 $pa1z
set xz [dp::snap [expr {[dp::after PA1Z tight] + $kw}]]
dp::strip PLZ p [dp::snap [expr {$xz - $kw}]] \
    {VPWR MP_KWZ XZ MP_KSZ VPWR MP_DZ ZZ MP_SZ Y2 MP_YZ VPWR}

# half Z, n row
dp::strip NOZ n [dp::x PA1Z $inner] {MFZ MN_OZ VGND}
if {$shared} {
    dp::strip NZ n $xz {XZ MN_ZA ~NZ1 MN_ZB ~NZ2 MN_FZ VGND MN_YZ Y2}
    set nz NZ
    set y2_node {NZ 4}
} else {
    dp::strip NZ n $xz {XZ MN_ZA ~NZ1 MN_ZB ~NZ2 MN_FZ VGND}
    dp::strip NCZ n [clock_nfet_x NZ PLZ] {VGND MN_YZ Y2}
    set nz NCZ
    set y2_node {NCZ 1}
}

# half Z, inputs and complement gate. NZN's clock drops to gp at the weak
# keeper gate of PRZ, so NZN starts no earlier than where the pad of its
# A_N2 gate on gn keeps li.3 from that drop.
set cz [dp::snap [expr {max([dp::after PLZ tight], [dp::after $nz tight])}]]
dp::strip CPZ p $cz {A_N2 MP_AZ VPWR MP_BZ B_N2}
set rz [dp::after CPZ tight]
dp::strip PRZ p $rz {Y2 MP_SZN ZZN MP_DZN VPWR MP_KSZN XZN MP_KWZN VPWR}
set a_n2 [expr {[dp::x PRZ 3 gate] + [dp::half li.1] + [dp::rule li.3] + [dp::half licon.1]}]
set vz2 [dp::snap [expr {max($rz + 5.5 * $c, $a_n2 - 3 * $c, [dp::after PRZ tight] - 6 * $c)}] up]
dp::strip PB1Z p [dp::snap [expr {$vz2 + 6 * $c}]] $pb1z
dp::strip CNZ n $cz {A_N2 MN_AZ VGND MN_BZ B_N2}
dp::strip NZN n $vz2 {VGND MN_FZN1 ~NZN1 MN_ZNAN XZN MN_ZNBN ~NZN2 MN_FZN2 VGND MN_OZN MFZ_N}

# well and substrate ties
dp::tie p $tie_l $tie_r
dp::tie n $tie_l $tie_r

dp::fit_width
dp::frame

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

set n0  [dp::track n0]
set n1  [dp::track n1]
set gn  [dp::track gn]
set mid [dp::track mid]
set gp  [dp::track gp]
set p0  [dp::track p0]
set p1  [dp::track p1]

# contacts of keeper gates under the narrow p strips, just under p0, where
# they keep licon.9 from the p diffusion
set pz  [dp::under_p $weak_w]

# X of each keeper strip runs in li1 just under gp, low enough to pass
# the Z pads at pz by li.3
set xline [dp::snap [expr {$pz - [dp::half licon.1] - [dp::rule li.5] \
    - [dp::rule li.3] - [dp::half li.1]}] down]

# gate K of a strip contacted at y with its li1 pad along x, so that the
# pad is no taller than a wire and clears li1 above and below by li.3
proc side_contact {strip index y} {
    set gate [lindex [dict get $dp::strips $strip gates] $index]
    set x [dict get $gate x]
    set l [dict get $gate l]
    set row [dict get $dp::strips $strip row]
    set edge [dict get $dp::strips $strip [expr {$row eq "n" ? "y2" : "y1"}]]
    set h [dp::half licon.1]
    set px [expr {max($l / 2.0, $h + [dp::rule licon.8a])}]
    set py [expr {$h + [dp::rule licon.8]}]
    set lx [expr {$h + [dp::rule li.5]}]
    dp::draw poly [expr {$x - $l / 2.0}] $edge [expr {$x + $l / 2.0}] $y
    dp::draw poly [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    dp::cut polycont $x $y
    dp::draw locali [expr {$x - $lx}] [expr {$y - $h}] [expr {$x + $lx}] [expr {$y + $h}]
    return $x
}

# the same, with its li1 run to a met1 track
proc side_gate_to {strip index y track} {
    set x [side_contact $strip $index $y]
    set h [dp::half licon.1]
    set c [dp::half ct.1]
    dp::liv $x [expr {min($y - $h, $track - $c)}] [expr {max($y + $h, $track + $c)}]
    dp::mcon $x $track
    return $x
}

# supplies
foreach {strip index} {PLY 0 PLY 2 PLY 5 CPY 1 PRY 2 PRY 4
                       PLZ 0 PLZ 2 PLZ 5 CPZ 1 PRZ 2 PRZ 4} {
    dp::node_rail $strip $index
}
foreach strip {PA1 PB1 PA1Z PB1Z} {
    foreach index [dp::net_nodes $strip VPWR] {
        dp::node_rail $strip $index
    }
}
foreach {strip index} {NOY 1 NY 0 NY 6 CNY 1 NYN 0 NYN 6
                       NOZ 1 NZ 3 CNZ 1 NZN 0 NZN 4} {
    dp::node_rail $strip $index
}
if {!$shared} {
    dp::node_rail NCY 0
    dp::node_rail NCZ 0
}

# clock along gp: precharge devices, clock inverters and feet
dp::gate_to PA1 $precharge $gp $gp
dp::clock_drop NY 0 [dp::x PA1 $precharge gate]
dp::clock_drop NY 5 [dp::x PLY 4 gate]
if {$shared} {
    dp::shared_gate NY 6 PLY 4 $gp
    dp::mcon [dp::x PLY 4 gate] $gp
} else {
    dp::gate_to PLY 4 $gp $gp
    dp::gate_to NCY 0 $gp $gp
}
dp::clock_drop NYN 0 [dp::x PRY 0]
dp::shared_gate NYN 5 PB1 0 $gp
dp::mcon [dp::x PB1 0 gate] $gp
dp::gate_to PA1Z $precharge $gp $gp
dp::clock_drop NZ 2 [dp::x PLZ 4 gate]
if {$shared} {
    dp::shared_gate NZ 3 PLZ 4 $gp
    dp::mcon [dp::x PLZ 4 gate] $gp
} else {
    dp::gate_to PLZ 4 $gp $gp
    dp::gate_to NCZ 0 $gp $gp
}
dp::clock_drop NZN 0 [dp::x PRZ 3 gate]
dp::shared_gate NZN 3 PB1Z 0 $gp
dp::mcon [dp::x PB1Z 0 gate] $gp
dp::m1h $gp [dp::x PA1 $precharge gate] [dp::x PB1Z 0 gate]
dp::pin CK [dp::x PLY 4 gate] $gp

# inputs: A along gn, B along mid in half Y and n0 beyond it, the
# complements of half Y on n0 and n1, of half Z on n1 and gn
dp::shared_gate CNY 0 CPY 0 $gn
dp::cut mcon [dp::x CPY 0 gate] $gn [dp::rule ct.1]
dp::pin A [dp::x CPY 0 gate] $gn
dp::gate_to NY 2 $gn $gn
dp::gate_to NYN 4 $gn $gn
dp::gate_to NZ 0 $gn $gn
dp::shared_gate CNZ 0 CPZ 0 $gn
dp::mcon [dp::x CPZ 0 gate] $gn
dp::m1h $gn [dp::x NY 2 gate] [dp::x CPZ 0 gate]

dp::shared_gate CNY 1 CPY 1 $mid
dp::cut mcon [dp::x CPY 1 gate] $mid [dp::rule ct.1]
dp::pin B [dp::x CPY 1 gate] $mid
dp::gate_to NY 4 $gn $mid
dp::gate_to NYN 3 $gn $mid
set bx [dp::x NYN 4]
dp::liv $bx $n0 $mid
dp::mcon $bx $mid
dp::mcon $bx $n0
dp::m1h $mid [dp::x NY 4 gate] $bx
dp::gate_to NZ 1 $gn $n0
dp::shared_gate CNZ 1 CPZ 1 $gn
dp::liv [dp::x CPZ 1 gate] $n0 $gn
dp::mcon [dp::x CPZ 1 gate] $n0
dp::m1h $n0 $bx [dp::x CPZ 1 gate]

dp::join_nodes CNY 0 CPY 0
dp::node_m1 CNY 0 $n0
dp::gate_to NY 3 $gn $n0
dp::gate_to NYN 1 $gn $n0
dp::m1h $n0 [dp::x NY 3 gate] [dp::x NYN 1 gate]

dp::join_nodes CNY 2 CPY 2
dp::node_m1 CNY 2 $n1
dp::gate_to NY 1 $gn $n1
dp::gate_to NYN 2 $gn $n1
dp::m1h $n1 [dp::x NY 1 gate] [dp::x NYN 2 gate]

dp::join_nodes CNZ 0 CPZ 0
dp::node_m1 CNZ 0 $n1
dp::gate_to NZN 1 $gn $n1
dp::m1h $n1 [dp::x CNZ 0] [dp::x NZN 1 gate]

dp::join_nodes CNZ 2 CPZ 2
dp::node_m1 CNZ 2 $gn
dp::gate_to NZN 2 $gn $gn
dp::m1h $gn [dp::x CNZ 2] [dp::x NZN 2 gate]

# dynamic nodes: met1 along mid from the output inverter to the pull-down,
# li1 along xline to the keeper pull-up gate
proc x_near {nstrip nindex pstrip pindex dstrip dindex} {
    global xline
    dp::node_to $nstrip $nindex $xline
    dp::node_to $pstrip $pindex $xline
    side_contact $dstrip $dindex $xline
    set xs [list [dp::x $nstrip $nindex] [dp::x $pstrip $pindex] [dp::x $dstrip $dindex gate]]
    dp::lih $xline [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

dp::shared_gate NOY 0 PA1 $inner $mid
dp::mcon [dp::x PA1 $inner gate] $mid
dp::node_m1 PA1 $x_node $mid
dp::join_nodes NY 3 PLY 1
dp::mcon $xy $mid
dp::m1h $mid [dp::x PA1 $inner gate] $xy
x_near NY 3 PLY 1 PLY 2

x_near NYN 3 PRY 3 PRY 1
dp::node_to PB1 0 $xline
dp::lih $xline [dp::x NYN 3] [dp::x PB1 0]
dp::node_to PB1 0 $mid
dp::shared_gate NYN 6 PB1 1 $mid
dp::lih $mid [dp::x PB1 0] [dp::x PB1 1 gate]

dp::shared_gate NOZ 0 PA1Z $inner $mid
dp::mcon [dp::x PA1Z $inner gate] $mid
dp::node_m1 PA1Z $x_node $mid
dp::join_nodes NZ 0 PLZ 1
dp::mcon $xz $mid
dp::m1h $mid [dp::x PA1Z $inner gate] $xz
x_near NZ 0 PLZ 1 PLZ 2

side_contact PRZ 1 $xline
dp::node_to PRZ 3 $xline
dp::lih $xline [dp::x PRZ 1 gate] [dp::x PRZ 3]
dp::node_m1 PRZ 3 $mid
dp::node_m1 NZN 2 $mid
dp::node_m1 PB1Z 0 $mid
dp::shared_gate NZN 4 PB1Z 1 $mid
dp::mcon [dp::x PB1Z 1 gate] $mid
dp::m1h $mid [dp::x PRZ 3] [dp::x PB1Z 1 gate]

# output inverter fingers: gates joined in poly over the p strips
if {$p_fingers > 1} {
    foreach {strip first last} [list PA1 0 $inner PB1 1 $p_fingers \
                                     PA1Z 0 $inner PB1Z 1 $p_fingers] {
        dp::gate_strap $strip $first $last
    }
}

# keeper gates Z: li1 just under p0
foreach {gstrip gindex nstrip nindex} {PLY 1 PLY 3 PRY 2 PRY 1 PLZ 1 PLZ 3 PRZ 2 PRZ 1} {
    dp::gate_contact $gstrip $gindex $pz
    dp::node_to $nstrip $nindex $pz
    set a [dp::x $gstrip $gindex gate]
    set b [dp::x $nstrip $nindex]
    dp::lih $pz [expr {min($a, $b)}] [expr {max($a, $b)}]
}

# outputs along p1 from every output column, to the weak keepers and
# keeper switches. The long weak keeper gates take their pads along x,
# which keeps them clear of the clock drop and of the X wire below.
foreach {out nstrip pstrip pindex weak switch} [list \
    MFY   {NOY 0} PA1  $inner {PLY 0} {PLY 3} \
    MFY_N {NYN 7} PB1  2      {PRY 3} {PRY 0} \
    MFZ   {NOZ 0} PA1Z $inner {PLZ 0} {PLZ 3} \
    MFZ_N {NZN 5} PB1Z 2      {PRZ 3} {PRZ 0} \
] {
    lassign $nstrip nname nindex
    dp::join_nodes $nname $nindex $pstrip $pindex
    set xs [list [dp::x {*}$weak gate] [dp::x {*}$switch gate]]
    foreach index [dp::net_nodes $pstrip $out] {
        dp::node_m1 $pstrip $index $p1
        lappend xs [dp::x $pstrip $index]
    }
    side_gate_to {*}$weak $pz $p1
    dp::gate_to {*}$switch $pz $p1
    dp::m1h $p1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    dp::pin $out [dp::x $pstrip $pindex] $p1
}

# clock inverses along p0
foreach {strips} [list [concat PLY 4 $y1_node PRY 0] [concat PLZ 4 $y2_node PRZ 0]] {
    set xs {}
    foreach {strip index} $strips {
        dp::node_m1 $strip $index $p0
        lappend xs [dp::x $strip $index]
    }
    dp::m1h $p0 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# inner nets named for benches
foreach {net strip index} {XY PLY 1 XYN PB1 0 XZ PLZ 1 XZN PB1Z 0
                           ZY PLY 3 ZYN PRY 1 ZZ PLZ 3 ZZN PRZ 1 Y1 PLY 4 Y2 PLZ 4} {
    dp::label_node $net $strip $index
}

dp::finish CORE
