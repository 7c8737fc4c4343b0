// Ring of the six specification cells, closed

// The loop of ../ring/ring_open.v with its cut joined: stage6/Y drives
// stage1/A through net n6. There is no input port. Port y taps n6 so that the
// ring can be watched; its SDC gives it a load of 0, so the period is the six
// stages' alone, each loaded by the next stage's pin. Five stages invert, so
// the loop oscillates.
module ring (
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

    // Stage 6: BUFx8, closing the loop
    BUFx8_ASAP7_75t_R stage6 (
        .A(n5),
        .Y(n6)
    );

    // Watch point
    assign y = n6;

endmodule
