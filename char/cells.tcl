# ===========================================================================
# cells.tcl: arcs, side states and leakage states of each slice
# ===========================================================================

# Footless dual-rail carry. Side states are the ones that the logic
# vectors of signoff/datapath.toml show, so that sign-off simulates the
# same slowest state. The clock arcs rise with the evaluating inputs
# rising together with CK, as CI_N of bit 0 does on CKD, and fall after
# the inputs have fallen, as CKD ensures.
char::describe dp_carry {
    char::inputs MFZ MFZ_N MFY MFY_N CI CI_N CK
    char::clock_input CK
    char::output CO   {CK & (MFZ | (CI & MFY))}
    char::output CO_N {CK & (MFZ_N & (CI_N | MFY_N))}

    char::arc CO   MFZ   {{} {CI}}
    char::arc CO   CI    {{MFY}}
    char::arc CO   MFY   {{CI}}
    char::arc CO_N MFZ_N {{CI_N} {MFY_N}}
    char::arc CO_N CI_N  {{MFZ_N MFY}}
    char::arc CO_N MFY_N {{MFZ_N CI}}

    char::clock_arc CO   {{MFZ} {CI MFY}}
    char::clock_arc CO_N {{MFZ_N CI_N} {MFZ_N MFY_N}}

    # precharge, evaluation with no input, CO high, CO_N high
    char::leakage {}
    char::leakage {CK}
    char::leakage {CK MFZ MFY_N CI_N}
    char::leakage {CK MFZ_N MFY_N CI}
}

# Footless dual-rail sum. Each arc has one legal side state, the other
# input of its branch, which the logic vectors of signoff/datapath.toml
# raise first. The clock arcs rise with both inputs of a branch rising
# together with CK, as CI_N of bit 0 does on CKD, and fall after the
# inputs have fallen, as CKD ensures.
char::describe dp_sum {
    char::inputs MFY MFY_N CI CI_N CK
    char::clock_input CK
    char::output S   {CK & ((CI & MFY_N) | (CI_N & MFY))}
    char::output S_N {CK & ((CI & MFY) | (CI_N & MFY_N))}

    char::arc S   MFY   {{CI_N}}
    char::arc S   MFY_N {{CI}}
    char::arc S   CI    {{MFY_N}}
    char::arc S   CI_N  {{MFY}}
    char::arc S_N MFY   {{CI}}
    char::arc S_N MFY_N {{CI_N}}
    char::arc S_N CI    {{MFY}}
    char::arc S_N CI_N  {{MFY_N}}

    char::clock_arc S   {{CI MFY_N} {CI_N MFY}}
    char::clock_arc S_N {{CI MFY} {CI_N MFY_N}}

    # precharge, evaluation with no input, S high, S_N high
    char::leakage {}
    char::leakage {CK}
    char::leakage {CK MFY_N CI}
    char::leakage {CK MFY CI}
}

# Footed MF gates. A and B are static: they are set while CK is low and
# held until CK has fallen, so the clock arcs rise with A and B set a
# step before CK, fall with them still held, and may have an empty side
# state. A and B have no arcs, because a move during evaluation leaves
# both rails of a pair high (design review, DR-3), and sign-off asks for
# none, since under precharge = "!CK" no allowed move of A or B switches
# an output. Their setup to CK rising and hold after CK falling are left
# out, because sign-off does not simulate the constraints of a cell with
# vectors and no second method checks them yet. The macro Liberty states
# the setup and hold of A and B (datasheet, Section 1.1).
char::describe dp_mf {
    char::inputs A B CK
    char::clock_input CK
    char::static_inputs A B
    char::output MFZ   {CK & (A & B)}
    char::output MFZ_N {CK & !(A & B)}
    char::output MFY   {CK & (A ^ B)}
    char::output MFY_N {CK & !(A ^ B)}

    char::clock_arc MFZ   {{A B}}
    char::clock_arc MFZ_N {{} {A} {B}}
    char::clock_arc MFY   {{A} {B}}
    char::clock_arc MFY_N {{} {A B}}

    # precharge, then evaluated with A and B low, A high, both high
    char::leakage {}
    char::leakage {CK}
    char::leakage {CK A}
    char::leakage {CK A B}
}

# Footed dual-rail converter of a static D, which comes from a flip-flop
# and holds through evaluation. As in dp_mf, D has no arc and its setup to
# CK rising and hold after CK falling are left out, because sign-off does
# not simulate the constraints of a cell with vectors.
char::describe dp_dualrail {
    char::inputs D CK
    char::clock_input CK
    char::static_inputs D
    char::output Q   {CK & D}
    char::output Q_N {CK & !D}

    char::clock_arc Q   {{D}}
    char::clock_arc Q_N {{}}

    # precharge, then evaluated with D low and with D high
    char::leakage {}
    char::leakage {CK}
    char::leakage {CK D}
}

# Column clock driver. CK and CKD are both the complement of CLK; CKD's
# fall comes a delay chain after CK's.
char::describe dp_clkdrv {
    char::inputs CLK
    char::clock_input CLK
    char::inverting
    char::output CK  {!CLK}
    char::output CKD {!CLK}

    char::clock_arc CK  {{}}
    char::clock_arc CKD {{}}

    char::leakage {}
    char::leakage {CLK}
}

# Slices with no logic
char::physical dp_tap
char::physical dp_end
