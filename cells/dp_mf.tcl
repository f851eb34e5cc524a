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

# Keepers as in dp_carry: weak K = 0.10 in hvt, strong K = 0.395, against
# one evaluation device of 0.84/0.15.
set weak_w   0.42
set weak_l   0.75
set strong_w 0.42
set strong_l 0.19

set weak   [list $weak_w $weak_l]
set strong [list $strong_w $strong_l]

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
dp::keeper_gate Y  XY  MFY   ZY  Y1 VPWR VGND $weak $strong
dp::keeper_gate YN XYN MFY_N ZYN Y1 VPWR VGND $weak $strong
mf_inverters Y A_N1 B_N1 Y1
dp::mos MN_FY1  nfet NY1  CK   VGND VGND 0.84 0.15
dp::mos MN_YBN  nfet NY2  B_N1 NY1  VGND 0.84 0.15
dp::mos MN_YA   nfet XY   A    NY2  VGND 0.84 0.15
dp::mos MN_YAN  nfet XY   A_N1 NY3  VGND 0.84 0.15
dp::mos MN_YB   nfet NY3  B    NY4  VGND 0.84 0.15
dp::mos MN_FY2  nfet NY4  CK   VGND VGND 0.84 0.15
dp::mos MN_FYN1 nfet NYN1 CK   VGND VGND 0.84 0.15
dp::mos MN_YNAN nfet NYN2 A_N1 NYN1 VGND 0.84 0.15
dp::mos MN_YNBN nfet XYN  B_N1 NYN2 VGND 0.84 0.15
dp::mos MN_YNB  nfet XYN  B    NYN3 VGND 0.84 0.15
dp::mos MN_YNA  nfet NYN3 A    NYN4 VGND 0.84 0.15
dp::mos MN_FYN2 nfet NYN4 CK   VGND VGND 0.84 0.15

# MFZ half: XZ falls when A and B, XZN when A_N or B_N
dp::keeper_gate Z  XZ  MFZ   ZZ  Y2 VPWR VGND $weak $strong
dp::keeper_gate ZN XZN MFZ_N ZZN Y2 VPWR VGND $weak $strong
mf_inverters Z A_N2 B_N2 Y2
dp::mos MN_ZA   nfet XZ   A    NZ1  VGND 0.84 0.15
dp::mos MN_ZB   nfet NZ1  B    NZ2  VGND 0.84 0.15
dp::mos MN_FZ   nfet NZ2  CK   VGND VGND 0.84 0.15
dp::mos MN_FZN1 nfet NZN1 CK   VGND VGND 0.84 0.15
dp::mos MN_ZNAN nfet XZN  A_N2 NZN1 VGND 0.84 0.15
dp::mos MN_ZNBN nfet XZN  B_N2 NZN2 VGND 0.84 0.15
dp::mos MN_FZN2 nfet NZN2 CK   VGND VGND 0.84 0.15

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

# Each half is laid out as dp_sum is: output stage and precharge at the
# outer ends, keepers next to them, and the static inverters in the middle,
# where the four input nets meet. The n row is one pull-down chain per gate
# with the dynamic node in its middle and a foot at each end.
dp::begin dp_mf 73
dp::frame
set c [dp::column_pitch]
set gap [expr {[dp::rule difftap.3] + 2 * [dp::node_end]}]

# the weak keeper's span from the VPWR node before it to X, which sets
# where a keeper strip starts so that its X lies over the pull-down's X
set reach [expr {[dp::rule licon.11] + [dp::half licon.1]}]
set kw [expr {2 * [dp::snap [expr {max($c, $weak_l / 2.0 + $reach)}] up]}]

# the ties between the halves are as wide as those of dp_end, with two
# columns of cuts, and keep two side clearances from either half
set tie_w [expr {3 * $dp::site - 2 * [dp::side_clearance]}]

# half Y, p row
set x0 [dp::first_column]
dp::strip PA1 p $x0 {MFY MP_OY VPWR MP_PY XY}
set vy1 [dp::snap [expr {$x0 + 2 * $c + $gap}]]
set xy  [dp::snap [expr {$vy1 + 6 * $c}]]
dp::strip PLY p [dp::snap [expr {$xy - $kw}]] \
    {VPWR MP_KWY XY MP_KSY VPWR MP_DY ZY MP_SY Y1 MP_YY VPWR}
set cy [dp::snap [expr {$xy + 8 * $c + $gap}]]
dp::strip CPY p $cy {A_N1 MP_AY VPWR MP_BY B_N1}
set ry [dp::snap [expr {$cy + 4 * $c + $gap}]]
dp::strip PRY p $ry {Y1 MP_SYN ZYN MP_DYN VPWR MP_KSYN XYN MP_KWYN VPWR}
set pby [dp::after PRY tight]
dp::strip PB1 p $pby {XYN MP_PYN VPWR MP_OYN MFY_N}

# half Y, n row
dp::strip NOY n $x0 {MFY MN_OY VGND}
dp::strip NY n $vy1 {VGND MN_FY1 ~NY1 MN_YBN ~NY2 MN_YA XY MN_YAN ~NY3 MN_YB ~NY4 MN_FY2 VGND MN_YY Y1}
dp::strip CNY n $cy {A_N1 MN_AY VGND MN_BY B_N1}
set vy2 [dp::snap [expr {$pby - 10 * $c}]]
dp::strip NYN n $vy2 {VGND MN_FYN1 ~NYN1 MN_YNAN ~NYN2 MN_YNBN XYN MN_YNB ~NYN3 MN_YNA ~NYN4 MN_FYN2 VGND MN_OYN MFY_N}

# well and substrate ties between the halves
set tie_l [dp::snap [expr {[dp::x PB1 2] + [dp::node_end] + 2 * [dp::side_clearance]}]]
set tie_r [dp::snap [expr {$tie_l + $tie_w}]]
set x1 [dp::snap [expr {$tie_r + 2 * [dp::side_clearance] + [dp::node_end]}]]

# half Z, p row
dp::strip PA1Z p $x1 {MFZ MP_OZ VPWR MP_PZ XZ}
set xz  [dp::snap [expr {$x1 + 4 * $c + $gap + $kw}]]
dp::strip PLZ p [dp::snap [expr {$xz - $kw}]] \
    {VPWR MP_KWZ XZ MP_KSZ VPWR MP_DZ ZZ MP_SZ Y2 MP_YZ VPWR}
set cz [dp::snap [expr {$xz + 8 * $c + $gap}]]
dp::strip CPZ p $cz {A_N2 MP_AZ VPWR MP_BZ B_N2}
set rz [dp::snap [expr {$cz + 4 * $c + $gap}]]
dp::strip PRZ p $rz {Y2 MP_SZN ZZN MP_DZN VPWR MP_KSZN XZN MP_KWZN VPWR}
set vz2 [dp::snap [expr {$rz + 5.5 * $c}]]
dp::strip PB1Z p [dp::snap [expr {$vz2 + 6 * $c}]] {XZN MP_PZN VPWR MP_OZN MFZ_N}

# half Z, n row
dp::strip NOZ n $x1 {MFZ MN_OZ VGND}
dp::strip NZ n $xz {XZ MN_ZA ~NZ1 MN_ZB ~NZ2 MN_FZ VGND MN_YZ Y2}
dp::strip CNZ n $cz {A_N2 MN_AZ VGND MN_BZ B_N2}
dp::strip NZN n $vz2 {VGND MN_FZN1 ~NZN1 MN_ZNAN XZN MN_ZNBN ~NZN2 MN_FZN2 VGND MN_OZN MFZ_N}

# well and substrate ties
dp::tie p $tie_l $tie_r
dp::tie n $tie_l $tie_r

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
foreach {strip index} {PA1 1 PLY 0 PLY 2 PLY 5 CPY 1 PRY 2 PRY 4 PB1 1
                       PA1Z 1 PLZ 0 PLZ 2 PLZ 5 CPZ 1 PRZ 2 PRZ 4 PB1Z 1} {
    dp::node_rail $strip $index
}
foreach {strip index} {NOY 1 NY 0 NY 6 CNY 1 NYN 0 NYN 6
                       NOZ 1 NZ 3 CNZ 1 NZN 0 NZN 4} {
    dp::node_rail $strip $index
}

# clock along gp: precharge devices, clock inverters and feet
dp::gate_to PA1 1 $gp $gp
dp::clock_drop NY 0 [dp::x PA1 1 gate]
dp::clock_drop NY 5 [dp::x PLY 4 gate]
dp::shared_gate NY 6 PLY 4 $gp
dp::mcon [dp::x PLY 4 gate] $gp
dp::clock_drop NYN 0 [dp::x PRY 0]
dp::shared_gate NYN 5 PB1 0 $gp
dp::mcon [dp::x PB1 0 gate] $gp
dp::gate_to PA1Z 1 $gp $gp
dp::clock_drop NZ 2 [dp::x PLZ 4 gate]
dp::shared_gate NZ 3 PLZ 4 $gp
dp::mcon [dp::x PLZ 4 gate] $gp
dp::clock_drop NZN 0 [dp::x PRZ 3 gate]
dp::shared_gate NZN 3 PB1Z 0 $gp
dp::mcon [dp::x PB1Z 0 gate] $gp
dp::m1h $gp [dp::x PA1 1 gate] [dp::x PB1Z 0 gate]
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

dp::shared_gate NOY 0 PA1 0 $mid
dp::mcon [dp::x PA1 0 gate] $mid
dp::node_m1 PA1 2 $mid
dp::join_nodes NY 3 PLY 1
dp::mcon $xy $mid
dp::m1h $mid [dp::x PA1 0 gate] $xy
x_near NY 3 PLY 1 PLY 2

x_near NYN 3 PRY 3 PRY 1
dp::node_to PB1 0 $xline
dp::lih $xline [dp::x NYN 3] [dp::x PB1 0]
dp::node_to PB1 0 $mid
dp::shared_gate NYN 6 PB1 1 $mid
dp::lih $mid [dp::x PB1 0] [dp::x PB1 1 gate]

dp::shared_gate NOZ 0 PA1Z 0 $mid
dp::mcon [dp::x PA1Z 0 gate] $mid
dp::node_m1 PA1Z 2 $mid
dp::join_nodes NZ 0 PLZ 1
dp::mcon $xz $mid
dp::m1h $mid [dp::x PA1Z 0 gate] $xz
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

# keeper gates Z: li1 just under p0
foreach {gstrip gindex nstrip nindex} {PLY 1 PLY 3 PRY 2 PRY 1 PLZ 1 PLZ 3 PRZ 2 PRZ 1} {
    dp::gate_contact $gstrip $gindex $pz
    dp::node_to $nstrip $nindex $pz
    set a [dp::x $gstrip $gindex gate]
    set b [dp::x $nstrip $nindex]
    dp::lih $pz [expr {min($a, $b)}] [expr {max($a, $b)}]
}

# outputs along p1, to the weak keepers and keeper switches. The long
# weak keeper gates take their pads along x, which keeps them clear of
# the clock drop and of the X wire below.
foreach {out nstrip pstrip pindex weak switch} {
    MFY   {NOY 0} PA1  0 {PLY 0} {PLY 3}
    MFY_N {NYN 7} PB1  2 {PRY 3} {PRY 0}
    MFZ   {NOZ 0} PA1Z 0 {PLZ 0} {PLZ 3}
    MFZ_N {NZN 5} PB1Z 2 {PRZ 3} {PRZ 0}
} {
    lassign $nstrip nname nindex
    dp::join_nodes $nname $nindex $pstrip $pindex
    dp::node_m1 $pstrip $pindex $p1
    side_gate_to {*}$weak $pz $p1
    dp::gate_to {*}$switch $pz $p1
    set xs [list [dp::x $pstrip $pindex] [dp::x {*}$weak gate] [dp::x {*}$switch gate]]
    dp::m1h $p1 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    dp::pin $out [dp::x $pstrip $pindex] $p1
}

# clock inverses along p0
foreach {strips} {{PLY 4 NY 7 PRY 0} {PLZ 4 NZ 4 PRZ 0}} {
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
