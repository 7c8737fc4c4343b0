// Ring of six inverting stages, which latches instead of oscillating

// ring.v with BUFx8 replaced by INVx1, so all six stages invert and the loop
// has an even count of inversions: a deck writer or calculator must refuse it.
module ring_six (
    output y
);

    wire n1, n2, n3, n4, n5, n6;

    // Stage 1: NAND3xp33 (B = C = 1)
    NAND3xp33_ASAP7_75t_R stage1 (
        .A(n6),
        .B(1'b1),
        .C(1'b1),
        .Y(n1)
    );

    // Stage 2: AOI22xp5 (A2 = 1, B1 = B2 = 0)
    AOI22xp5_ASAP7_75t_R stage2 (
        .A1(n1),
        .A2(1'b1),
        .B1(1'b0),
        .B2(1'b0),
        .Y(n2)
    );

    // Stage 3: OAI21xp5 (A2 = 0, B = 1)
    OAI21xp5_ASAP7_75t_R stage3 (
        .A1(n2),
        .A2(1'b0),
        .B(1'b1),
        .Y(n3)
    );

    // Stage 4: XNOR2xp5 (B = 0, inverting)
    XNOR2xp5_ASAP7_75t_R stage4 (
        .A(n3),
        .B(1'b0),
        .Y(n4)
    );

    // Stage 5: MAJIxp5 (B = 1, C = 0)
    MAJIxp5_ASAP7_75t_R stage5 (
        .A(n4),
        .B(1'b1),
        .C(1'b0),
        .Y(n5)
    );

    // Stage 6: INVx1, closing the loop
    INVx1_ASAP7_75t_R stage6 (
        .A(n5),
        .Y(n6)
    );

    // Watch point
    assign y = n6;

endmodule
