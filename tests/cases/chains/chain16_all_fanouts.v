// Sixteen stages with fanouts of 1, 2, 3 and 4

module chain16_all_fanouts (
    input  a,
    output y,
    output y2a,
    output y5a,
    output y5b,
    output y8a,
    output y8b,
    output y8c,
    output y13a
);

    wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11, n12, n13, n14, n15;

    // Stage 1: NAND2xp33 (B = 1)
    NAND2xp33_ASAP7_75t_R stage1 (
        .A(a),
        .B(1'b1),
        .Y(n1)
    );

    // Stage 2: INVx1, fanout 2
    INVx1_ASAP7_75t_R stage2 (
        .A(n1),
        .Y(n2)
    );

    // Side receiver of stage 2
    NAND2xp33_ASAP7_75t_R side2a (
        .A(n2),
        .B(1'b1),
        .Y(y2a)
    );

    // Stage 3: MAJIxp5 (B = 1, C = 0)
    MAJIxp5_ASAP7_75t_R stage3 (
        .A(n2),
        .B(1'b1),
        .C(1'b0),
        .Y(n3)
    );

    // Stage 4: XNOR2xp5 (B = 0, inverting)
    XNOR2xp5_ASAP7_75t_R stage4 (
        .A(n3),
        .B(1'b0),
        .Y(n4)
    );

    // Stage 5: AOI22xp5 (A2 = 1, B1 = B2 = 0), fanout 3
    AOI22xp5_ASAP7_75t_R stage5 (
        .A1(n4),
        .A2(1'b1),
        .B1(1'b0),
        .B2(1'b0),
        .Y(n5)
    );

    // Side receivers of stage 5
    XNOR2xp5_ASAP7_75t_R side5a (
        .A(n5),
        .B(1'b1),
        .Y(y5a)
    );
    BUFx8_ASAP7_75t_R side5b (
        .A(n5),
        .Y(y5b)
    );

    // Stage 6: BUFx8
    BUFx8_ASAP7_75t_R stage6 (
        .A(n5),
        .Y(n6)
    );

    // Stage 7: OAI21xp5 (A2 = 0, B = 1)
    OAI21xp5_ASAP7_75t_R stage7 (
        .A1(n6),
        .A2(1'b0),
        .B(1'b1),
        .Y(n7)
    );

    // Stage 8: NAND3xp33 (B = C = 1), fanout 4
    NAND3xp33_ASAP7_75t_R stage8 (
        .A(n7),
        .B(1'b1),
        .C(1'b1),
        .Y(n8)
    );

    // Side receivers of stage 8
    NAND3xp33_ASAP7_75t_R side8a (
        .A(n8),
        .B(1'b1),
        .C(1'b1),
        .Y(y8a)
    );
    NAND3xp33_ASAP7_75t_R side8b (
        .A(n8),
        .B(1'b1),
        .C(1'b1),
        .Y(y8b)
    );
    NAND3xp33_ASAP7_75t_R side8c (
        .A(n8),
        .B(1'b1),
        .C(1'b1),
        .Y(y8c)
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

    // Stage 11: OAI21xp5 (A2 = 0, B = 1)
    OAI21xp5_ASAP7_75t_R stage11 (
        .A1(n10),
        .A2(1'b0),
        .B(1'b1),
        .Y(n11)
    );

    // Stage 12: NAND2xp33 (B = 1)
    NAND2xp33_ASAP7_75t_R stage12 (
        .A(n11),
        .B(1'b1),
        .Y(n12)
    );

    // Stage 13: XNOR2xp5 (B = 0, inverting), fanout 2
    XNOR2xp5_ASAP7_75t_R stage13 (
        .A(n12),
        .B(1'b0),
        .Y(n13)
    );

    // Side receiver of stage 13
    MAJIxp5_ASAP7_75t_R side13a (
        .A(n13),
        .B(1'b1),
        .C(1'b0),
        .Y(y13a)
    );

    // Stage 14: MAJIxp5 (B = 1, C = 0)
    MAJIxp5_ASAP7_75t_R stage14 (
        .A(n13),
        .B(1'b1),
        .C(1'b0),
        .Y(n14)
    );

    // Stage 15: AOI22xp5 (A2 = 1, B1 = B2 = 0)
    AOI22xp5_ASAP7_75t_R stage15 (
        .A1(n14),
        .A2(1'b1),
        .B1(1'b0),
        .B2(1'b0),
        .Y(n15)
    );

    // Stage 16: BUFx8
    BUFx8_ASAP7_75t_R stage16 (
        .A(n15),
        .Y(y)
    );

endmodule
