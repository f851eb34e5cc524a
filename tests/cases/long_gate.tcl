# ===========================================================================
# long_gate.tcl: long-channel gates contacted over their own poly stems
# ===========================================================================

dp::port A    input
dp::port B    input
dp::port Y    output
dp::port VPWR inout power
dp::port VGND inout ground
dp::port VPB  inout power
dp::port VNB  inout ground

dp::mos MN nfet Y B VGND VNB 0.42 0.5
dp::mos MP pfet Y A VPWR VPB 0.42 0.5

dp::begin long_gate 6
dp::frame
dp::strip N n [dp::first_column] {VGND MN Y}
dp::strip P p [dp::first_column] {VPWR MP Y}
dp::node_rail N 0
dp::node_rail P 0
dp::join_nodes N 1 P 1

# li1 of each gate runs over its stem to a track nearer the diffusion
dp::gate_to P 0 [dp::track gp] [dp::track p0]
dp::pin A [dp::x P 0 gate] [dp::track p0]
dp::gate_to N 0 [dp::track gn] [dp::track n0]
dp::pin B [dp::x N 0 gate] [dp::track n0]
dp::mcon [dp::x N 1] [dp::track mid]
dp::pin Y [dp::x N 1] [dp::track mid]
dp::finish CORE
