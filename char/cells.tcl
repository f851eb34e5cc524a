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

# Slices with no logic
char::physical dp_tap
char::physical dp_end
