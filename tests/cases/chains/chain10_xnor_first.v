// Ten stages starting with a non-inverting XNOR2xp5

module chain10_xnor_first (
    input  a,
    output y,
    output y2a,
    output y7a,
    output y7b,
    output y7c
);

    wire n1, n2, n3, n4, n5, n6, n7, n8, n9;

    // Stage 1: XNOR2xp5 (B = 1, non-inverting)
    XNOR2xp5_ASAP7_75t_R stage1 (
        .A(a),
        .B(1'b1),
        .Y(n1)
    );

    // Stage 2: OAI21xp5 (A2 = 0, B = 1), fanout 2
    OAI21xp5_ASAP7_75t_R stage2 (
        .A1(n1),
        .A2(1'b0),
        .B(1'b1),
        .Y(n2)
    );

    // Side receiver of stage 2
    MAJIxp5_ASAP7_75t_R side2a (
        .A(n2),
        .B(1'b1),
        .C(1'b0),
        .Y(y2a)
    );

    // Stage 3: NAND2xp33 (B = 1)
    NAND2xp33_ASAP7_75t_R stage3 (
        .A(n2),
        .B(1'b1),
        .Y(n3)
    );

    // Stage 4: MAJIxp5 (B = 1, C = 0)
    MAJIxp5_ASAP7_75t_R stage4 (
        .A(n3),
        .B(1'b1),
        .C(1'b0),
        .Y(n4)
    );

    // Stage 5: BUFx8
    BUFx8_ASAP7_75t_R stage5 (
        .A(n4),
        .Y(n5)
    );

    // Stage 6: XNOR2xp5 (B = 0, inverting)
    XNOR2xp5_ASAP7_75t_R stage6 (
        .A(n5),
        .B(1'b0),
        .Y(n6)
    );

    // Stage 7: XNOR2xp5 (B = 1, non-inverting), fanout 4
    XNOR2xp5_ASAP7_75t_R stage7 (
        .A(n6),
        .B(1'b1),
        .Y(n7)
    );

    // Side receivers of stage 7
    AOI22xp5_ASAP7_75t_R side7a (
        .A1(n7),
        .A2(1'b1),
        .B1(1'b0),
        .B2(1'b0),
        .Y(y7a)
    );
    OAI21xp5_ASAP7_75t_R side7b (
        .A1(n7),
        .A2(1'b0),
        .B(1'b1),
        .Y(y7b)
    );
    INVx1_ASAP7_75t_R side7c (
        .A(n7),
        .Y(y7c)
    );

    // Stage 8: NAND3xp33 (B = C = 1)
    NAND3xp33_ASAP7_75t_R stage8 (
        .A(n7),
        .B(1'b1),
        .C(1'b1),
        .Y(n8)
    );

    // Stage 9: AOI22xp5 (A2 = 1, B1 = B2 = 0)
    AOI22xp5_ASAP7_75t_R stage9 (
        .A1(n8),
        .A2(1'b1),
        .B1(1'b0),
        .B2(1'b0),
        .Y(n9)
    );

    // Stage 10: INVx1
    INVx1_ASAP7_75t_R stage10 (
        .A(n9),
        .Y(y)
    );

endmodule
