// ===========================================================================
// testblock.v: four-bit stage-1 column with its clock driver
// ===========================================================================

module testblock (
    input  wire CLK,
    input  wire A0, input wire A1, input wire A2, input wire A3,
    input  wire B0, input wire B1, input wire B2, input wire B3,
    input  wire D,
    output wire S0, output wire S1, output wire S2, output wire S3,
    output wire S_N0, output wire S_N1, output wire S_N2, output wire S_N3,
    output wire CO,
    output wire CO_N
);

    wire mfz0, mfz_n0, mfy0, mfy_n0;
    wire mfz1, mfz_n1, mfy1, mfy_n1;
    wire mfz2, mfz_n2, mfy2, mfy_n2;
    wire mfz3, mfz_n3, mfy3, mfy_n3;
    wire c1, c1_n, c2, c2_n, c3, c3_n;
    wire ck, ckd, c0, c0_n;

    // Column clocks, and the carry in of bit 0 made dual-rail from D
    dp_clkdrv    clkdrv   (.CLK(CLK), .CK(ck), .CKD(ckd));
    dp_dualrail  dualrail (.D(D), .CK(ck), .Q(c0), .Q_N(c0_n));

    // Bit 0
    dp_mf    mf0    (.A(A0), .B(B0), .CK(ck),
                     .MFZ(mfz0), .MFZ_N(mfz_n0), .MFY(mfy0), .MFY_N(mfy_n0));
    dp_carry carry0 (.MFZ(mfz0), .MFZ_N(mfz_n0), .MFY(mfy0), .MFY_N(mfy_n0),
                     .CI(c0), .CI_N(c0_n), .CK(ckd), .CO(c1), .CO_N(c1_n));
    dp_sum   sum0   (.MFY(mfy0), .MFY_N(mfy_n0), .CI(c0), .CI_N(c0_n), .CK(ckd),
                     .S(S0), .S_N(S_N0));

    // Bit 1
    dp_mf    mf1    (.A(A1), .B(B1), .CK(ck),
                     .MFZ(mfz1), .MFZ_N(mfz_n1), .MFY(mfy1), .MFY_N(mfy_n1));
    dp_carry carry1 (.MFZ(mfz1), .MFZ_N(mfz_n1), .MFY(mfy1), .MFY_N(mfy_n1),
                     .CI(c1), .CI_N(c1_n), .CK(ckd), .CO(c2), .CO_N(c2_n));
    dp_sum   sum1   (.MFY(mfy1), .MFY_N(mfy_n1), .CI(c1), .CI_N(c1_n), .CK(ckd),
                     .S(S1), .S_N(S_N1));

    // Bit 2
    dp_mf    mf2    (.A(A2), .B(B2), .CK(ck),
                     .MFZ(mfz2), .MFZ_N(mfz_n2), .MFY(mfy2), .MFY_N(mfy_n2));
    dp_carry carry2 (.MFZ(mfz2), .MFZ_N(mfz_n2), .MFY(mfy2), .MFY_N(mfy_n2),
                     .CI(c2), .CI_N(c2_n), .CK(ckd), .CO(c3), .CO_N(c3_n));
    dp_sum   sum2   (.MFY(mfy2), .MFY_N(mfy_n2), .CI(c2), .CI_N(c2_n), .CK(ckd),
                     .S(S2), .S_N(S_N2));

    // Bit 3
    dp_mf    mf3    (.A(A3), .B(B3), .CK(ck),
                     .MFZ(mfz3), .MFZ_N(mfz_n3), .MFY(mfy3), .MFY_N(mfy_n3));
    dp_carry carry3 (.MFZ(mfz3), .MFZ_N(mfz_n3), .MFY(mfy3), .MFY_N(mfy_n3),
                     .CI(c3), .CI_N(c3_n), .CK(ckd), .CO(CO), .CO_N(CO_N));
    dp_sum   sum3   (.MFY(mfy3), .MFY_N(mfy_n3), .CI(c3), .CI_N(c3_n), .CK(ckd),
                     .S(S3), .S_N(S_N3));

endmodule
