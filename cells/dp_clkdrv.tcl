# ===========================================================================
# dp_clkdrv.tcl: column clock driver making CK and CKD
# ===========================================================================

# ---------------------------------------------------------------------------
# Ports and function
# ---------------------------------------------------------------------------

# The slice ties its own wells between its two halves, so the bulk
# terminals are VPWR and VGND and there are no VPB and VNB ports.
dp::port CLK  input clock
dp::port CK   output clock
dp::port CKD  output clock
dp::port VPWR inout power
dp::port VGND inout ground

# CKD rises with CK and falls one chain delay after it
dp::function CK  {~CLK}
dp::function CKD {~CLK}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

set w    0.84
set l    0.15
set db_l 1.05

# inverter fingers, n then p
set i1_fingers {3 7}
set i2_fingers {4 6}
set i3_fingers {9 18}
set i5_fingers {8 12}

# fingers of one inverter: PREFIX OUT IN N P
proc fingers {prefix out in nfingers pfingers} {
    global w l
    for {set i 0} {$i < $nfingers} {incr i} {
        dp::mos MN_$prefix$i nfet $out $in VGND VGND $w $l
    }
    for {set i 0} {$i < $pfingers} {incr i} {
        dp::mos MP_$prefix$i pfet $out $in VPWR VPWR $w $l
    }
}

# CK path
fingers CB CB  CLK {*}$i1_fingers
fingers C2 C2  CB  {*}$i2_fingers
fingers CK CK  C2  {*}$i3_fingers

# Only the rise of D1 and the fall of DB are on the late edge, so the
# long channel of the chain is in MN_DB, in the n row, which has room.
# db_l sets the CKD fall lag.
dp::mos MN_D1 nfet D1 CB VGND VGND $w $l
dp::mos MP_D1 pfet D1 CB VPWR VPWR $w $l
dp::mos MN_DB nfet DB D1 VGND VGND $w $db_l
dp::mos MP_DB pfet DB D1 VPWR VPWR $w $l

# W = NOR2(CB, DB); the pull-up is two series stacks side by side
dp::mos MN_WC0 nfet W   CB VGND VGND $w $l
dp::mos MN_WC1 nfet W   CB VGND VGND $w $l
dp::mos MN_WD0 nfet W   DB VGND VGND $w $l
dp::mos MN_WD1 nfet W   DB VGND VGND $w $l
dp::mos MP_WC0 pfet NW0 CB VPWR VPWR $w $l
dp::mos MP_WD0 pfet W   DB NW0  VPWR $w $l
dp::mos MP_WD1 pfet W   DB NW1  VPWR $w $l
dp::mos MP_WC1 pfet NW1 CB VPWR VPWR $w $l

# CKD driver
fingers CKD CKD W {*}$i5_fingers

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

# alternating device and node items of a row of fingers, after a node;
# the nodes after even fingers are FIRST, after odd ones SECOND
proc finger_items {prefix count first second} {
    set items {}
    for {set i 0} {$i < $count} {incr i} {
        lappend items $prefix$i [expr {$i % 2 == 0 ? $first : $second}]
    }
    return $items
}

lassign $i1_fingers n1 p1
lassign $i2_fingers n2 p2
lassign $i3_fingers n3 p3
lassign $i5_fingers n5 p5

# Each group of the CK half must end on a supply node, and each n group
# must leave two columns free under its p group for the break.
if {$n1 % 2 == 0 || $p1 % 2 == 0 || $n2 % 2 || $p2 % 2 || $p5 % 2
        || $n1 > $p1 - 2 || $n2 > $p2 - 2} {
    error "dp_clkdrv: finger counts $i1_fingers $i2_fingers $i5_fingers"
}

# The CKD half (NOR, CKD driver, chain) is on the left and the CK half
# (I1, I2, I3) on the right, with the well and substrate ties between.
# Every device is within 14 um of the inner tie or of a slice side.
dp::begin dp_clkdrv 90
dp::frame

# CKD half: first chain inverter, NOR, CKD driver, MP_DB
set x0 [dp::first_column]
dp::strip PA p $x0 [list D1 MP_D1 VPWR MP_WC0 ~NW0 MP_WD0 W MP_WD1 ~NW1 MP_WC1 VPWR \
    {*}[finger_items MP_CKD $p5 CKD VPWR] MP_DB DB]
dp::strip NA n $x0 [list D1 MN_D1 VGND MN_WC0 W MN_WD0 VGND MN_WD1 W MN_WC1 VGND \
    {*}[finger_items MN_CKD $n5 CKD VGND]]
set pdb [expr {$p5 + 6}]

# MN_DB under the p-only fingers of MP_CKD, its drain under that of MP_DB
set step [dp::snap [expr {$db_l / 2.0 + [dp::rule licon.11] + [dp::half licon.1]}] up]
dp::strip NDB n [expr {[dp::x PA $pdb] - 2 * $step}] {VGND MN_DB DB}

# well and substrate ties between the halves, as wide as those of dp_end
set tie_w [expr {3 * $dp::site - 2 * [dp::side_clearance]}]
set tie_l [dp::snap [expr {[dp::x PA $pdb] + [dp::node_end] + 2 * [dp::side_clearance]}]]
set tie_r [dp::snap [expr {$tie_l + $tie_w}]]
set x1 [dp::snap [expr {$tie_r + 2 * [dp::side_clearance] + [dp::node_end]}]]
dp::tie p $tie_l $tie_r
dp::tie n $tie_l $tie_r

# CK half: one p strip, one n strip for each inverter under its p fingers
dp::strip PB p $x1 [list CB {*}[finger_items MP_CB $p1 VPWR CB] \
    {*}[finger_items MP_C2 $p2 C2 VPWR] {*}[finger_items MP_CK $p3 CK VPWR]]
dp::strip NB1 n $x1 [list CB {*}[finger_items MN_CB $n1 VGND CB]]
dp::strip NB2 n [dp::x PB $p1] [list VGND {*}[finger_items MN_C2 $n2 C2 VGND]]
dp::strip NB3 n [dp::x PB [expr {$p1 + $p2}]] [list VGND {*}[finger_items MN_CK $n3 CK VGND]]

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

set n0  [dp::track n0]
set gn  [dp::track gn]
set mid [dp::track mid]
set gp  [dp::track gp]
set p0  [dp::track p0]
set p1y [dp::track p1]

# indices of the nodes of a strip on net NET
proc nodes_of {strip net} {
    set found {}
    set index 0
    foreach node [dict get $dp::strips $strip nodes] {
        if {[dict get $node net] eq $net && [dict get $node contacted]} {
            lappend found $index
        }
        incr index
    }
    return $found
}

# supplies
foreach strip {PA PB} {
    foreach i [nodes_of $strip VPWR] {
        dp::node_rail $strip $i
    }
}
foreach strip {NA NDB NB1 NB2 NB3} {
    foreach i [nodes_of $strip VGND] {
        dp::node_rail $strip $i
    }
}

# CLK along gp, pin on the middle shared gate
set pin_gate [expr {$n1 / 2}]
for {set i 0} {$i < $p1} {incr i} {
    if {$i < $n1} {
        dp::shared_gate NB1 $i PB $i $gp
    } else {
        dp::gate_contact PB $i $gp
    }
    if {$i == $pin_gate} {
        dp::cut mcon [dp::x PB $i gate] $gp [dp::rule ct.1]
    } else {
        dp::mcon [dp::x PB $i gate] $gp
    }
}
dp::m1h $gp [dp::x PB 0 gate] [dp::x PB [expr {$p1 - 1}] gate]
dp::pin CLK [dp::x PB $pin_gate gate] $gp

# CB along mid, from I1 across the ties to the chain and the NOR
foreach i [nodes_of PB CB] {
    if {$i in [nodes_of NB1 CB]} {
        dp::join_nodes NB1 $i PB $i
    } else {
        dp::node_to PB $i $mid
    }
    dp::mcon [dp::x PB $i] $mid
}
for {set i 0} {$i < $p2} {incr i} {
    set g [expr {$p1 + $i}]
    if {$i < $n2} {
        dp::shared_gate NB2 $i PB $g $mid
    } else {
        dp::gate_contact PB $g $mid
    }
    dp::mcon [dp::x PB $g gate] $mid
}
foreach {nstrip nindex pstrip pindex} {NA 0 PA 0 NA 1 PA 1 NA 4 PA 4} {
    dp::shared_gate $nstrip $nindex $pstrip $pindex $mid
    dp::mcon [dp::x $pstrip $pindex gate] $mid
}
dp::m1h $mid [dp::x PA 0 gate] [dp::x PB [expr {$p1 + $p2 - 1}] gate]

# C2 along gp to the CK driver
foreach i [nodes_of PB C2] {
    set k [expr {$i - $p1}]
    if {$k in [nodes_of NB2 C2]} {
        dp::join_nodes NB2 $k PB $i
    } else {
        dp::node_to PB $i $gp
    }
    dp::mcon [dp::x PB $i] $gp
}
for {set i 0} {$i < $p3} {incr i} {
    set g [expr {$p1 + $p2 + $i}]
    if {$i < $n3} {
        dp::shared_gate NB3 $i PB $g $gp
    } else {
        dp::gate_contact PB $g $gp
    }
    dp::mcon [dp::x PB $g gate] $gp
}
dp::m1h $gp [dp::x PB [expr {$p1 + 1}]] [dp::x PB [expr {$p1 + $p2 + $p3 - 1}] gate]

# CK: joins, met1 over both rows, pin on p1
set ck_n [nodes_of NB3 CK]
set ck_p [nodes_of PB CK]
foreach k $ck_n {
    dp::join_nodes NB3 $k PB [expr {$p1 + $p2 + $k}]
    dp::node_m1 NB3 $k $n0
}
foreach i $ck_p {
    dp::node_m1 PB $i $p1y
}
dp::m1h $n0 [dp::x NB3 [lindex $ck_n 0]] [dp::x NB3 [lindex $ck_n end]]
dp::m1h $p1y [dp::x PB [lindex $ck_p 0]] [dp::x PB [lindex $ck_p end]]
dp::pin CK [dp::x PB [lindex $ck_p [expr {[llength $ck_p] / 2}]]] $p1y

# W along gp to the CKD driver
foreach {strip index} {NA 2 NA 4 PA 3} {
    dp::node_m1 $strip $index $gp
}
for {set i 5} {$i < $p5 + 5} {incr i} {
    if {$i < $n5 + 5} {
        dp::shared_gate NA $i PA $i $gp
    } else {
        dp::gate_contact PA $i $gp
    }
    dp::mcon [dp::x PA $i gate] $gp
}
dp::m1h $gp [dp::x NA 2] [dp::x PA [expr {$p5 + 4}] gate]

# CKD: joins, met1 over both rows, pin on n0 because D1 runs under p1
set ckd_n [nodes_of NA CKD]
set ckd_p [nodes_of PA CKD]
foreach i $ckd_n {
    dp::join_nodes NA $i PA $i
    dp::node_m1 NA $i $n0
}
foreach i $ckd_p {
    dp::node_m1 PA $i $p1y
}
dp::m1h $n0 [dp::x NA [lindex $ckd_n 0]] [dp::x NA [lindex $ckd_n end]]
dp::m1h $p1y [dp::x PA [lindex $ckd_p 0]] [dp::x PA [lindex $ckd_p end]]
dp::pin CKD [dp::x NA [lindex $ckd_n [expr {[llength $ckd_n] / 2}]]] $n0

# DB along gn back to the NOR
dp::join_nodes NDB 1 PA $pdb
dp::mcon [dp::x PA $pdb] $gn
foreach i {2 3} {
    dp::shared_gate NA $i PA $i $gn
    dp::mcon [dp::x PA $i gate] $gn
}
dp::m1h $gn [dp::x PA 2 gate] [dp::x PA $pdb]

# D1: the poly of MP_DB runs down onto the long gate of MN_DB, so one
# contact serves both; met1 along p0 back to the D1 node
set x [dp::gate_to PA [expr {$pdb - 1}] $gp $p0]
set half [expr {$l / 2.0}]
dp::draw poly [expr {$x - $half}] [dict get $dp::strips NDB y2] \
    [expr {$x + $half}] [dict get $dp::strips PA y1]
dp::join_nodes NA 0 PA 0
dp::mcon [dp::x PA 0] $p0
dp::m1h $p0 [dp::x PA 0] $x

# inner nets named for benches
foreach {net strip index} [list CB PB 0 W PA 3 DB PA $pdb D1 PA 0 C2 PB [expr {$p1 + 1}]] {
    dp::label_node $net $strip $index
}

dp::finish CORE
