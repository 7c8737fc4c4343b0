// Twelve stages: the six specification cells in order, then INVx1 to AOI22xp5 again

module chain12_spec_order (
    input  a,
    output y,
    output y2a,
    output y7a,
    output y7b
);

    wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11;

    // Stage 1: INVx1
    INVx1_ASAP7_75t_R stage1 (
        .A(a),
        .Y(n1)
    );

    // Stage 2: NAND3xp33 (B = C = 1), fanout 2
    NAND3xp33_ASAP7_75t_R stage2 (
        .A(n1),
        .B(1'b1),
        .C(1'b1),
        .Y(n2)
    );

    // Side receiver of stage 2
    INVx1_ASAP7_75t_R side2a (
        .A(n2),
        .Y(y2a)
    );

    // Stage 3: AOI22xp5 (A2 = 1, B1 = B2 = 0)
    AOI22xp5_ASAP7_75t_R stage3 (
        .A1(n2),
        .A2(1'b1),
        .B1(1'b0),
        .B2(1'b0),
        .Y(n3)
    );

    // Stage 4: OAI21xp5 (A2 = 0, B = 1)
    OAI21xp5_ASAP7_75t_R stage4 (
        .A1(n3),
        .A2(1'b0),
        .B(1'b1),
        .Y(n4)
    );

    // Stage 5: XNOR2xp5 (B = 0, inverting)
    XNOR2xp5_ASAP7_75t_R stage5 (
        .A(n4),
        .B(1'b0),
        .Y(n5)
    );

    // Stage 6: MAJIxp5 (B = 1, C = 0)
    MAJIxp5_ASAP7_75t_R stage6 (
        .A(n5),
        .B(1'b1),
        .C(1'b0),
        .Y(n6)
    );

    // Stage 7: BUFx8, fanout 3
    BUFx8_ASAP7_75t_R stage7 (
        .A(n6),
        .Y(n7)
    );

    // Side receivers of stage 7
    NAND3xp33_ASAP7_75t_R side7a (
        .A(n7),
        .B(1'b1),
        .C(1'b1),
        .Y(y7a)
    );
    NAND2xp33_ASAP7_75t_R side7b (
        .A(n7),
        .B(1'b1),
        .Y(y7b)
    );

    // Stage 8: NAND2xp33 (B = 1)
    NAND2xp33_ASAP7_75t_R stage8 (
        .A(n7),
        .B(1'b1),
        .Y(n8)
    );

    // Stage 9: XNOR2xp5 (B = 1, non-inverting)
    XNOR2xp5_ASAP7_75t_R stage9 (
        .A(n8),
        .B(1'b1),
        .Y(n9)
    );

    // Stage 10: INVx1
    INVx1_ASAP7_75t_R stage10 (
        .A(n9),
        .Y(n10)
    );

    // Stage 11: NAND3xp33 (B = C = 1)
    NAND3xp33_ASAP7_75t_R stage11 (
        .A(n10),
        .B(1'b1),
        .C(1'b1),
        .Y(n11)
    );

    // Stage 12: AOI22xp5 (A2 = 1, B1 = B2 = 0)
    AOI22xp5_ASAP7_75t_R stage12 (
        .A1(n11),
        .A2(1'b1),
        .B1(1'b0),
        .B2(1'b0),
        .Y(y)
    );

endmodule
