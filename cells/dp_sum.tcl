# ===========================================================================
# dp_sum.tcl: dual-rail domino sum with differential-controlled keepers
# ===========================================================================

# ---------------------------------------------------------------------------
# Ports and function
# ---------------------------------------------------------------------------

dp::port MFY   input
dp::port MFY_N input
dp::port CI    input
dp::port CI_N  input
dp::port CK    input clock
dp::port S     output
dp::port S_N   output
dp::port VPWR  inout power
dp::port VGND  inout ground
dp::port VPB   inout power
dp::port VNB   inout ground

dp::function S   {CK & ((CI & MFY_N) | (CI_N & MFY))}
dp::function S_N {CK & ((CI & MFY) | (CI_N & MFY_N))}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Output inverter p fingers of 0.84 um, skewed toward the rising output,
# and the n row width, which the evaluation devices and the output
# inverters' nfets share, as the sizing study chose them
set p_fingers [dp::size p_fingers 2]
set n_w       [dp::size n_w 0.84]

# Keepers at the keeper study's ratios against one evaluation device
# n_w/0.15: weak K = 0.10 in hvt, strong K = 0.395
set weak   [dp::keeper_size 0.10 $n_w]
set strong [dp::keeper_size 0.395 $n_w]
lassign $weak weak_w weak_l
lassign $strong strong_w strong_l

# true rail: XS falls when (CI and MFY_N) or (CI_N and MFY); the carry
# rails sit next to X, the MF rails at VGND
dp::mos MN_CINA nfet     XS   CI_N  NA2  VNB $n_w 0.15
dp::mos MN_MFYA nfet     NA2  MFY   VGND VNB $n_w 0.15
dp::mos MN_CIA  nfet     XS   CI    NA1  VNB $n_w 0.15
dp::mos MN_MFYNA nfet    NA1  MFY_N VGND VNB $n_w 0.15
dp::mos MP_PA   pfet     XS   CK    VPWR VPB 0.84 0.15
dp::mos MP_KWA  pfet_hvt XS   S     VPWR VPB $weak_w $weak_l
dp::mos MP_KSA  pfet     XS   ZS    VPWR VPB $strong_w $strong_l
dp::mos MP_SA   pfet     ZS   S     YS   VPB 0.42 0.15
dp::mos MP_DA   pfet     ZS   XS    VPWR VPB 0.42 0.15
dp::mos MN_OA   nfet     S    XS    VGND VNB $n_w 0.15
set oa [dp::fingers MP_OA $p_fingers pfet S XS VPWR VPB 0.84 0.15]
dp::mos MN_YA   nfet     YS   CK    VGND VNB 0.42 0.15
dp::mos MP_YA   pfet     YS   CK    VPWR VPB 0.42 0.15

# complement rail: XSN falls when (CI and MFY) or (CI_N and MFY_N)
dp::mos MN_CINB nfet     XSN  CI_N  NB2  VNB $n_w 0.15
dp::mos MN_MFYNB nfet    NB2  MFY_N VGND VNB $n_w 0.15
dp::mos MN_CIB  nfet     XSN  CI    NB1  VNB $n_w 0.15
dp::mos MN_MFYB nfet     NB1  MFY   VGND VNB $n_w 0.15
dp::mos MP_PB   pfet     XSN  CK    VPWR VPB 0.84 0.15
dp::mos MP_KWB  pfet_hvt XSN  S_N   VPWR VPB $weak_w $weak_l
dp::mos MP_KSB  pfet     XSN  ZSN   VPWR VPB $strong_w $strong_l
dp::mos MP_SB   pfet     ZSN  S_N   YSN  VPB 0.42 0.15
dp::mos MP_DB   pfet     ZSN  XSN   VPWR VPB 0.42 0.15
dp::mos MN_OB   nfet     S_N  XSN   VGND VNB $n_w 0.15
set ob [dp::fingers MP_OB $p_fingers pfet S_N XSN VPWR VPB 0.84 0.15]
dp::mos MN_YB   nfet     YSN  CK    VGND VNB 0.42 0.15
dp::mos MP_YB   pfet     YSN  CK    VPWR VPB 0.42 0.15

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

# Each rail has its own clock inverter beside its keeper switch, so that Y
# needs no wire. The pull-downs of both rails sit in one strip between the
# keeper groups, and the inputs run under it on n0, n1 and gn. The width
# follows the fingers and keeper lengths, so the slice is begun wide and
# closed on the least whole sites that hold its strips.
dp::begin dp_sum 64
set pitch [dp::column_pitch]

# p row. The output inverters' fingers sit at the outer ends, the inner S
# and S_N columns over their n row nodes.
set pa1 [concat [dp::finger_items $oa S VPWR] MP_PA XS]
set pb1 [concat XSN MP_PB [lreverse [dp::finger_items $ob S_N VPWR]]]
dp::strip PA1 p [dp::first_column] $pa1
dp::strip PL  p [dp::after PA1] {VPWR MP_YA YS MP_SA ZS MP_DA VPWR MP_KWA XS MP_KSA VPWR}
set xs [dp::x PL 4]
set xsn [expr {$xs + 8 * $pitch}]

# PR's keeper pair mirrors PL's, so XSN gets the same hvtp widening as XS
# in PL. PR begins that much and two strong keeper steps left of XSN.
set widening    [expr {[dp::x PL 4] + [dp::x PL 3] - 2 * [dp::x PL 3 gate]}]
set strong_step [expr {[dp::x PL 4 gate] - [dp::x PL 4]}]
dp::strip PR  p [expr {$xsn - 2 * $strong_step - $widening}] {VPWR MP_KSB XSN MP_KWB VPWR MP_DB ZSN MP_SB YSN MP_YB VPWR}
dp::strip PB1 p [dp::after PR] $pb1

# indices in PA1. NOA's gate shares the poly of the last finger of
# PA1 and NOB's that of the first finger of PB1.
set s_a     [expr {$p_fingers - 1}]
set ck_a    $p_fingers
set xs_a    [expr {$p_fingers + 1}]

# n row
dp::strip NOA n [dp::x PA1 $s_a] {S MN_OA VGND}
dp::strip NYA n [dp::x PL 0] {VGND MN_YA YS}
dp::strip NP  n [expr {$xs - 4 * $pitch}] {VGND MN_MFYA ~NA2 MN_CINA XS MN_CIA ~NA1 MN_MFYNA VGND MN_MFYNB ~NB2 MN_CINB XSN MN_CIB ~NB1 MN_MFYB VGND}
dp::strip NYB n [dp::x PR 4] {YSN MN_YB VGND}
dp::strip NOB n [dp::x PB1 1] {VGND MN_OB S_N}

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

# The long weak keepers are contacted just under p0, so that the li1 up to
# p1 does not run along their wide poly, where a second cut would fit
set pz  [dp::under_p $weak_w]

# supplies
foreach {strip index} {PL 0 PL 3 PL 5 PR 0 PR 2 PR 5} {
    dp::node_rail $strip $index
}
foreach strip {PA1 PB1} {
    foreach index [dp::net_nodes $strip VPWR] {
        dp::node_rail $strip $index
    }
}
foreach {strip index} {NOA 1 NYA 0 NP 0 NP 4 NP 8 NYB 1 NOB 0} {
    dp::node_rail $strip $index
}

# clock along gp
dp::gate_to PA1 $ck_a $gp $gp
dp::shared_gate NYA 0 PL 0 $gp
dp::mcon [dp::x PL 0 gate] $gp
dp::shared_gate NYB 0 PR 4 $gp
dp::mcon [dp::x PR 4 gate] $gp
dp::gate_to PB1 0 $gp $gp
dp::m1h $gp [dp::x PA1 $ck_a gate] [dp::x PB1 0 gate]
dp::pin CK [dp::x PL 0 gate] $gp

# clock inverses, straight up
dp::join_nodes NYA 1 PL 1
dp::join_nodes NYB 0 PR 4

# MFY on n0, pin at gn
dp::gate_pin NP 0 $gn MFY
dp::liv [dp::x NP 0 gate] $n0 $gn
dp::mcon [dp::x NP 0 gate] $n0
dp::gate_to NP 7 $gn $n0
dp::m1h $n0 [dp::x NP 0 gate] [dp::x NP 7 gate]

# CI_N on n1, pin at gn
dp::gate_pin NP 1 $gn CI_N
dp::liv [dp::x NP 1 gate] $n1 $gn
dp::mcon [dp::x NP 1 gate] $n1
dp::gate_to NP 5 $gn $n1
dp::m1h $n1 [dp::x NP 1 gate] [dp::x NP 5 gate]

# CI along gn
dp::gate_pin NP 2 $gn CI
dp::gate_to NP 6 $gn $gn
dp::m1h $gn [dp::x NP 2 gate] [dp::x NP 6 gate]

# MFY_N: the two gates beside the middle VGND, li1 along gn, pin at mid
dp::gate_contact NP 3 $gn
dp::gate_contact NP 4 $gn
dp::lih $gn [dp::x NP 3 gate] [dp::x NP 4 gate]
dp::liv [dp::x NP 4] $gn $mid
dp::mcon [dp::x NP 4] $mid
dp::pin MFY_N [dp::x NP 4] $mid

# XS along mid
dp::join_nodes NP 2 PL 4
dp::mcon $xs $mid
dp::shared_gate NOA 0 PA1 $s_a $mid
dp::mcon [dp::x PA1 $s_a gate] $mid
dp::node_m1 PA1 $xs_a $mid
dp::gate_to PL 2 $gp $mid
dp::m1h $mid [dp::x PA1 $s_a gate] $xs

# XSN along mid
dp::join_nodes NP 6 PR 1
dp::mcon $xsn $mid
dp::shared_gate NOB 0 PB1 1 $mid
dp::mcon [dp::x PB1 1 gate] $mid
dp::node_m1 PB1 0 $mid
dp::gate_to PR 2 $gp $mid
dp::m1h $mid $xsn [dp::x PB1 1 gate]

# output inverter fingers: gates joined in poly over the p strip
if {$p_fingers > 1} {
    dp::gate_strap PA1 0 $s_a
    dp::gate_strap PB1 1 $p_fingers
}

# S along p1 from its outer columns, to the weak keeper and the keeper
# switch
set s_columns [dp::net_nodes PA1 S]
dp::join_nodes NOA 0 PA1 $s_a
foreach index $s_columns {
    dp::node_m1 PA1 $index $p1
}
dp::gate_to PL 1 $gp $p1
dp::gate_to PL 3 $pz $p1
dp::m1h $p1 [dp::x PA1 [lindex $s_columns 0]] [dp::x PL 3 gate]
dp::pin S [dp::x PA1 $s_a] $p1

# S_N along p1, to its outer columns
set sn_columns [dp::net_nodes PB1 S_N]
dp::join_nodes NOB 1 PB1 2
foreach index $sn_columns {
    dp::node_m1 PB1 $index $p1
}
dp::gate_to PR 1 $pz $p1
dp::gate_to PR 3 $gp $p1
dp::m1h $p1 [dp::x PR 1 gate] [dp::x PB1 [lindex $sn_columns end]]
dp::pin S_N [dp::x PB1 2] $p1

# keeper gates along p0
dp::node_m1 PL 2 $p0
dp::gate_to PL 4 $gp $p0
dp::m1h $p0 [dp::x PL 2] [dp::x PL 4 gate]
dp::node_m1 PR 3 $p0
dp::gate_to PR 0 $gp $p0
dp::m1h $p0 [dp::x PR 0 gate] [dp::x PR 3]

# inner nets named for benches
foreach {net strip index} [list XS PA1 $xs_a XSN PB1 0 ZS PL 2 ZSN PR 3 YS PL 1 YSN PR 4] {
    dp::label_node $net $strip $index
}

dp::finish CORE
