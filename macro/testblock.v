// ===========================================================================
// testblock.v: four-bit dp_carry column for the routed check
// ===========================================================================

module testblock (
    input  wire CK,
    input  wire CI,
    input  wire CI_N,
    input  wire MFZ0,  input wire MFZ_N0, input wire MFY0, input wire MFY_N0,
    input  wire MFZ1,  input wire MFZ_N1, input wire MFY1, input wire MFY_N1,
    input  wire MFZ2,  input wire MFZ_N2, input wire MFY2, input wire MFY_N2,
    input  wire MFZ3,  input wire MFZ_N3, input wire MFY3, input wire MFY_N3,
    output wire CO,
    output wire CO_N
);

    wire c1, c1_n, c2, c2_n, c3, c3_n;

    dp_carry carry0 (.MFZ(MFZ0), .MFZ_N(MFZ_N0), .MFY(MFY0), .MFY_N(MFY_N0),
                     .CI(CI),  .CI_N(CI_N),  .CK(CK), .CO(c1), .CO_N(c1_n));
    dp_carry carry1 (.MFZ(MFZ1), .MFZ_N(MFZ_N1), .MFY(MFY1), .MFY_N(MFY_N1),
                     .CI(c1),  .CI_N(c1_n),  .CK(CK), .CO(c2), .CO_N(c2_n));
    dp_carry carry2 (.MFZ(MFZ2), .MFZ_N(MFZ_N2), .MFY(MFY2), .MFY_N(MFY_N2),
                     .CI(c2),  .CI_N(c2_n),  .CK(CK), .CO(c3), .CO_N(c3_n));
    dp_carry carry3 (.MFZ(MFZ3), .MFZ_N(MFZ_N3), .MFY(MFY3), .MFY_N(MFY_N3),
                     .CI(c3),  .CI_N(c3_n),  .CK(CK), .CO(CO), .CO_N(CO_N));

endmodule
