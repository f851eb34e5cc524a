# ===========================================================================
# dp_carry.tcl: dual-rail domino carry with differential-controlled keepers
# ===========================================================================

# ---------------------------------------------------------------------------
# Ports and function
# ---------------------------------------------------------------------------

dp::port MFZ   input
dp::port MFZ_N input
dp::port MFY   input
dp::port MFY_N input
dp::port CI    input
dp::port CI_N  input
dp::port CK    input clock
dp::port CO    output
dp::port CO_N  output
dp::port VPWR  inout power
dp::port VGND  inout ground
dp::port VPB   inout power
dp::port VNB   inout ground

dp::function CO   {CK & (MFZ | (CI & MFY))}
dp::function CO_N {CK & (MFZ_N & (CI_N | MFY_N))}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Output inverter p fingers of 0.84 um, skewed toward the rising output,
# and the n row width, which the evaluation devices and the output
# inverter's nfet share, as the sizing study chose them
set p_fingers [dp::size p_fingers 2]
set n_w       [dp::size n_w 0.84]

# Keepers at the keeper study's ratios against one evaluation device
# n_w/0.15: weak K = 0.10 in hvt, strong K = 0.395
set weak   [dp::keeper_size 0.10 $n_w]
set strong [dp::keeper_size 0.395 $n_w]
lassign $weak weak_w weak_l
lassign $strong strong_w strong_l

# true rail: XA falls when MFZ or (CI and MFY)
dp::mos MN_MFZ  nfet     XA   MFZ   VGND VNB $n_w 0.15
dp::mos MN_CI   nfet     XA   CI    NA   VNB $n_w 0.15
dp::mos MN_MFY  nfet     NA   MFY   VGND VNB $n_w 0.15
dp::mos MP_PA   pfet     XA   CK    VPWR VPB 0.84 0.15
dp::mos MP_KWA  pfet_hvt XA   CO    VPWR VPB $weak_w $weak_l
dp::mos MP_KSA  pfet     XA   ZA    VPWR VPB $strong_w $strong_l
dp::mos MP_SA   pfet     ZA   CO    Y    VPB 0.42 0.15
dp::mos MP_DA   pfet     ZA   XA    VPWR VPB 0.42 0.15
dp::mos MN_OA   nfet     CO   XA    VGND VNB $n_w 0.15
set oa [dp::fingers MP_OA $p_fingers pfet CO XA VPWR VPB 0.84 0.15]

# complement rail: XB falls when MFZ_N and (CI_N or MFY_N)
dp::mos MN_MFZN nfet     XB   MFZ_N NB   VNB $n_w 0.15
dp::mos MN_CIN  nfet     NB   CI_N  VGND VNB $n_w 0.15
dp::mos MN_MFYN nfet     NB   MFY_N VGND VNB $n_w 0.15
dp::mos MP_PB   pfet     XB   CK    VPWR VPB 0.84 0.15
dp::mos MP_KWB  pfet_hvt XB   CO_N  VPWR VPB $weak_w $weak_l
dp::mos MP_KSB  pfet     XB   ZB    VPWR VPB $strong_w $strong_l
dp::mos MP_SB   pfet     ZB   CO_N  Y    VPB 0.42 0.15
dp::mos MP_DB   pfet     ZB   XB    VPWR VPB 0.42 0.15
dp::mos MN_OB   nfet     CO_N XB    VGND VNB $n_w 0.15
set ob [dp::fingers MP_OB $p_fingers pfet CO_N XB VPWR VPB 0.84 0.15]

# local clock inverter for both keeper switches
dp::mos MN_Y    nfet     Y    CK    VGND VNB 0.42 0.15
dp::mos MP_Y    pfet     Y    CK    VPWR VPB 0.42 0.15

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

# The width follows the fingers and keeper lengths, so the slice is begun
# wide and closed on the least whole sites that hold its strips.
dp::begin dp_carry 64

# p row, one strip a device width. The output inverters' fingers sit at
# the outer ends, CO and CO_N columns over their n row nodes.
set pa1 [concat [dp::finger_items $oa CO VPWR] MP_PA XA]
set pb1 [concat XB MP_PB [lreverse [dp::finger_items $ob CO_N VPWR]]]
dp::strip PA1 p [dp::first_column] $pa1
dp::strip PA2 p [dp::after PA1] {XA MP_KWA VPWR MP_KSA XA}
dp::strip P2  p [dp::after PA2] {VPWR MP_DA ZA MP_SA Y MP_SB ZB MP_DB VPWR MP_Y Y}
dp::strip PB2 p [dp::after P2]  {XB MP_KSB VPWR MP_KWB XB}
dp::strip PB1 p [dp::after PB2] $pb1

# indices in PA1. NA's output gate shares the poly of the last finger of
# PA1 and NB1's that of the first finger of PB1.
set co_a    [expr {$p_fingers - 1}]
set ck_a    $p_fingers
set xa_a    [expr {$p_fingers + 1}]

# n row, on the columns of the p row, so that shared nets run straight up
dp::strip NA  n [dp::x PA1 $co_a] {CO MN_OA VGND MN_MFY ~NA MN_CI XA MN_MFZ VGND}
dp::strip NY  n [dp::x P2 4]  {VGND MN_Y Y}
dp::strip NB2 n [dp::x PB2 0] {VGND MN_MFYN NB}
dp::strip NB1 n [dp::x PB2 2] {XB MN_MFZN NB MN_CIN VGND MN_OB CO_N}

dp::fit_width
dp::frame

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

set gn  [dp::track gn]
set gp  [dp::track gp]
set mid [dp::track mid]
set n0  [dp::track n0]
set n1  [dp::track n1]
set p0  [dp::track p0]
set p1  [dp::track p1]

# supplies
foreach {strip index} {PA2 1 P2 0 P2 4 PB2 1} {
    dp::node_rail $strip $index
}
foreach strip {PA1 PB1} {
    foreach index [dp::net_nodes $strip VPWR] {
        dp::node_rail $strip $index
    }
}
foreach {strip index} {NA 1 NA 4 NY 0 NB2 0 NB1 2} {
    dp::node_rail $strip $index
}

# data inputs
dp::gate_pin NA  1 $gn MFY
dp::gate_pin NA  2 $gn CI
dp::gate_pin NA  3 $gn MFZ
dp::gate_pin NB2 0 $gn MFY_N
dp::gate_pin NB1 0 $gn MFZ_N
dp::gate_pin NB1 1 $gn CI_N

# clock along gp
dp::gate_to PA1 $ck_a $gp $gp
dp::shared_gate NY 0 P2 4 $gp
dp::mcon [dp::x P2 4 gate] $gp
dp::gate_to PB1 0 $gp $gp
dp::m1h $gp [dp::x PA1 $ck_a gate] [dp::x PB1 0 gate]
dp::pin CK [dp::x P2 4 gate] $gp

# dynamic node XA: li1 bus along mid, p1 to the keeper side
dp::join_nodes NA 3 PA2 0
dp::shared_gate NA 0 PA1 $co_a $mid
dp::node_to PA1 $xa_a $mid
dp::lih $mid [dp::x PA1 $co_a gate] [dp::x PA2 0]
dp::node_m1 PA2 0 $p1
dp::node_m1 PA2 2 $p1
dp::gate_to P2 0 $gp $p1
dp::m1h $p1 [dp::x PA2 0] [dp::x P2 0 gate]

# dynamic node XB: the mirror, with p1 and n1 to its keeper side
dp::join_nodes NB1 0 PB2 2
dp::shared_gate NB1 2 PB1 1 $mid
dp::node_to PB1 0 $mid
dp::lih $mid [dp::x PB2 2] [dp::x PB1 1 gate]
dp::node_m1 PB2 0 $p1
dp::node_m1 PB2 2 $p1
dp::m1h $p1 [dp::x PB2 0] [dp::x PB2 2]
dp::gate_to P2 3 $gp $n1
dp::node_m1 NB1 0 $n1
dp::m1h $n1 [dp::x P2 3 gate] [dp::x NB1 0]

# output inverter fingers: gates joined in poly over the p strip, outer
# output columns to the inner one along p0
if {$p_fingers > 1} {
    dp::gate_strap PA1 0 $co_a
    dp::gate_strap PB1 1 $p_fingers
}
dp::join_columns PA1 CO $p0
dp::join_columns PB1 CO_N $p0

# outputs along mid, to the weak keepers and keeper switches
dp::join_nodes NA 0 PA1 $co_a
dp::mcon [dp::x NA 0] $mid
dp::gate_to PA2 0 $gp $mid
dp::gate_to P2 1 $gp $mid
dp::m1h $mid [dp::x NA 0] [dp::x P2 1 gate]
dp::join_nodes NB1 3 PB1 2
dp::mcon [dp::x NB1 3] $mid
dp::gate_to PB2 1 $gp $mid
dp::gate_to P2 2 $gp $mid
dp::m1h $mid [dp::x P2 2 gate] [dp::x NB1 3]
dp::pin CO [dp::x NA 0] $mid
dp::pin CO_N [dp::x NB1 3] $mid

# keeper gates ZA and ZB along p0
dp::node_m1 P2 1 $p0
dp::gate_to PA2 1 $gp $p0
dp::m1h $p0 [dp::x PA2 1 gate] [dp::x P2 1]
dp::node_m1 P2 3 $p0
dp::gate_to PB2 0 $gp $p0
dp::m1h $p0 [dp::x P2 3] [dp::x PB2 0 gate]

# Y: li1 from the n row, p1 across the keeper switches
dp::join_nodes NY 1 P2 5
dp::node_m1 P2 2 $p1
dp::node_m1 P2 5 $p1
dp::m1h $p1 [dp::x P2 2] [dp::x P2 5]

# NB: the shared node of the parallel pair, along n0
dp::node_m1 NB2 1 $n0
dp::node_m1 NB1 1 $n0
dp::m1h $n0 [dp::x NB2 1] [dp::x NB1 1]

# inner nets named for benches
foreach {net strip index} [list XA PA1 $xa_a XB PB1 0 ZA P2 1 ZB P2 3 Y P2 2] {
    dp::label_node $net $strip $index
}

dp::finish CORE
