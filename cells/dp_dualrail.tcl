# ===========================================================================
# dp_dualrail.tcl: footed domino dual-rail converter of a static input
# ===========================================================================

# ---------------------------------------------------------------------------
# Ports and function
# ---------------------------------------------------------------------------

dp::port D     input
dp::port CK    input clock
dp::port Q     output
dp::port Q_N   output
dp::port VPWR  inout power
dp::port VGND  inout ground
dp::port VPB   inout power
dp::port VNB   inout ground

dp::function Q   {CK & D}
dp::function Q_N {CK & ~D}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Output inverter p fingers of 0.84 um, skewed toward the rising output,
# and the n row width, which the evaluation devices, the feet and the
# output inverter's nfet share, as the sizing study chose them
set p_fingers [dp::size p_fingers 2]
set n_w       [dp::size n_w 0.84]

# Keepers at the keeper study's ratios against one evaluation device
# n_w/0.15: weak K = 0.10 in hvt, strong K = 0.395
set weak   [dp::keeper_size 0.10 $n_w]
set strong [dp::keeper_size 0.395 $n_w]
set weak_w [lindex $weak 0]

# true rail: XQ falls when D is high
set oq [dp::keeper_gate Q XQ Q ZQ Y VPB VNB $weak $strong $p_fingers $n_w]
dp::mos MN_D    nfet XQ   D    NQ   VNB $n_w 0.15
dp::mos MN_FQ   nfet NQ   CK   VGND VNB $n_w 0.15

# complement rail: XQN falls when D is low
set oqn [dp::keeper_gate QN XQN Q_N ZQN Y VPB VNB $weak $strong $p_fingers $n_w]
dp::mos MN_DN   nfet XQN  D_N  NQN  VNB $n_w 0.15
dp::mos MN_FQN  nfet NQN  CK   VGND VNB $n_w 0.15

# static complement of D, safe because D holds through evaluation
dp::mos MN_ID   nfet D_N  D    VGND VNB 0.42 0.15
dp::mos MP_ID   pfet D_N  D    VPWR VPB 0.42 0.15

# one clock inverse for both keeper switches
dp::mos MN_Y    nfet Y    CK   VGND VNB 0.84 0.15
dp::mos MP_Y    pfet Y    CK   VPWR VPB 0.42 0.15

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

# Output stage and precharge at the outer ends. The keepers of both rails
# share one strip, with Y between the keeper switches, the D inverter at
# its left end and the clock inverter at its right end. Each foot shares
# its poly with the precharge device above it. The width follows the
# fingers and keeper lengths, so the slice is begun wide and closed on the
# least whole sites that hold its strips.
dp::begin dp_dualrail 128
set pitch [dp::column_pitch]

# p row. The output inverters' fingers sit at the outer ends, the
# innermost Q and Q_N columns over their n row nodes.
set pa [concat [dp::finger_items $oq Q VPWR] MP_PQ XQ]
set pb [concat XQN MP_PQN [lreverse [dp::finger_items $oqn Q_N VPWR]]]
dp::strip PA p [dp::first_column] $pa
dp::strip PK p [dp::after PA] {D_N MP_ID VPWR MP_KWQ XQ MP_KSQ VPWR MP_DQ ZQ MP_SQ Y
                               MP_SQN ZQN MP_DQN VPWR MP_KSQN XQN MP_KWQN VPWR MP_Y Y}
# At the default sizes a break on the column grid here would overrun 30
# sites by 0.04 um, so this one is the least break.
dp::strip PB p [dp::after PK tight] $pb

# indices in PA. MN_OQ shares the poly of the last finger of PA and
# MN_OQN that of the first finger of PB.
set q_a     [expr {$p_fingers - 1}]
set ck_a    $p_fingers
set xq_a    [expr {$p_fingers + 1}]

# n row
dp::strip NA n [dp::x PA $q_a] {Q MN_OQ VGND MN_FQ ~NQ MN_D XQ}
dp::strip NI n [dp::x PK 1] {D_N MN_ID VGND}
dp::strip NY n [dp::x PK 4] {VGND MN_Y Y}
dp::strip NB n [expr {[dp::x PB 0] - 2 * $pitch}] {XQN MN_DN ~NQN MN_FQN VGND MN_OQN Q_N}

dp::fit_width
dp::frame

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

set n1  [dp::track n1]
set gn  [dp::track gn]
set mid [dp::track mid]
set gp  [dp::track gp]
set p0  [dp::track p0]
set p1  [dp::track p1]

# contacts of gates in the narrow p strip, just under its diffusion
set pz  [dp::under_p $weak_w]


# supplies
foreach {strip index} {PK 1 PK 3 PK 7 PK 9} {
    dp::node_rail $strip $index
}
foreach strip {PA PB} {
    foreach index [dp::net_nodes $strip VPWR] {
        dp::node_rail $strip $index
    }
}
foreach {strip index} {NA 1 NI 1 NY 0 NB 2} {
    dp::node_rail $strip $index
}

# clock along gp: precharge and foot share a poly at each end
dp::shared_gate NA 1 PA $ck_a $gp
dp::mcon [dp::x PA $ck_a gate] $gp
dp::shared_gate NB 1 PB 0 $gp
dp::mcon [dp::x PB 0 gate] $gp
dp::gate_to PK 9 $gp $gp
dp::clock_drop NY 0 [dp::x NY 0]
dp::m1h $gp [dp::x PA $ck_a gate] [dp::x PB 0 gate]
dp::pin CK [dp::x NY 0] $gp

# D along gn
dp::gate_contact NA 2 $gn
dp::mcon [dp::x NA 2 gate] $gn
dp::gate_to PK 0 $gp $gn
dp::gate_contact NI 0 $gn
dp::mcon [dp::x NI 0 gate] $gn
dp::m1h $gn [dp::x NA 2 gate] [dp::x NI 0 gate]
dp::pin D [dp::x PK 0 gate] $gn

# D_N: p0 over the inverter, n1 across to the data device of Q_N
dp::node_m1 PK 0 $p0
dp::node_to NI 0 $p0
dp::mcon [dp::x NI 0] $p0
dp::mcon [dp::x NI 0] $n1
dp::m1h $p0 [dp::x PK 0] [dp::x NI 0]
dp::gate_to NB 0 $gn $n1
dp::m1h $n1 [dp::x NI 0] [dp::x NB 0 gate]

# XQ along mid. The poly of P4 runs down to its contact on mid, so that no
# li1 pad at gp comes near the Z wire under the strip.
dp::shared_gate NA 0 PA $q_a $mid
dp::mcon [dp::x PA $q_a gate] $mid
dp::node_m1 PA $xq_a $mid
dp::node_m1 NA 3 $mid
dp::node_m1 PK 2 $mid
dp::gate_contact PK 3 $mid
dp::mcon [dp::x PK 3 gate] $mid
dp::m1h $mid [dp::x PA $q_a gate] [dp::x PK 3 gate]

# XQN along mid
dp::gate_contact PK 6 $mid
dp::mcon [dp::x PK 6 gate] $mid
dp::node_m1 PK 8 $mid
dp::node_m1 NB 0 $mid
dp::node_m1 PB 0 $mid
dp::shared_gate NB 2 PB 1 $mid
dp::mcon [dp::x PB 1 gate] $mid
dp::m1h $mid [dp::x PK 6 gate] [dp::x PB 1 gate]

# Y: li1 from the n row at the keeper switches, p0 to the clock inverter
dp::join_nodes NY 1 PK 5
dp::mcon [dp::x PK 5] $p0
dp::node_m1 PK 10 $p0
dp::m1h $p0 [dp::x PK 5] [dp::x PK 10]

# Q along p1, to the weak keeper and the keeper switch
dp::join_nodes NA 0 PA $q_a
dp::node_m1 PA $q_a $p1
dp::gate_to PK 1 $pz $p1
dp::gate_to PK 4 $pz $p1
dp::m1h $p1 [dp::x PA $q_a] [dp::x PK 4 gate]
dp::pin Q [dp::x PA $q_a] $p1

# Q_N along p1
dp::join_nodes NB 3 PB 2
dp::node_m1 PB 2 $p1
dp::gate_to PK 5 $pz $p1
dp::gate_to PK 8 $pz $p1
dp::m1h $p1 [dp::x PK 5 gate] [dp::x PB 2]
dp::pin Q_N [dp::x PB 2] $p1

# output inverter fingers: gates joined in poly over the p strip, outer
# output columns to the inner one along p0
if {$p_fingers > 1} {
    dp::gate_strap PA 0 $q_a
    dp::gate_strap PB 1 $p_fingers
}
dp::join_columns PA Q $p0
dp::join_columns PB Q_N $p0

# keeper gates ZQ and ZQN: li1 just under the p strip
foreach {gate node} {2 4 7 6} {
    dp::gate_contact PK $gate $pz
    dp::node_to PK $node $pz
    dp::lih $pz [dp::x PK $gate gate] [dp::x PK $node]
}

# inner nets named for benches
foreach {net strip index} [list XQ PA $xq_a XQN PB 0 ZQ PK 4 ZQN PK 6 Y PK 5 D_N PK 0] {
    dp::label_node $net $strip $index
}

dp::finish CORE
