// Eight stages ending in BUFx8 on a load inside its own grid

module chain08_heavy_buffer (
    input  a,
    output y,
    output y1a,
    output y1b,
    output y1c,
    output y3a,
    output y6a,
    output y6b
);

    wire n1, n2, n3, n4, n5, n6, n7;

    // Stage 1: MAJIxp5 (B = 1, C = 0), fanout 4
    MAJIxp5_ASAP7_75t_R stage1 (
        .A(a),
        .B(1'b1),
        .C(1'b0),
        .Y(n1)
    );

    // Side receivers of stage 1
    INVx1_ASAP7_75t_R side1a (
        .A(n1),
        .Y(y1a)
    );
    INVx1_ASAP7_75t_R side1b (
        .A(n1),
        .Y(y1b)
    );
    INVx1_ASAP7_75t_R side1c (
        .A(n1),
        .Y(y1c)
    );

    // Stage 2: NAND3xp33 (B = C = 1)
    NAND3xp33_ASAP7_75t_R stage2 (
        .A(n1),
        .B(1'b1),
        .C(1'b1),
        .Y(n2)
    );

    // Stage 3: XNOR2xp5 (B = 1, non-inverting), fanout 2
    XNOR2xp5_ASAP7_75t_R stage3 (
        .A(n2),
        .B(1'b1),
        .Y(n3)
    );

    // Side receiver of stage 3
    OAI21xp5_ASAP7_75t_R side3a (
        .A1(n3),
        .A2(1'b0),
        .B(1'b1),
        .Y(y3a)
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

    // Stage 6: NAND2xp33 (B = 1), fanout 3
    NAND2xp33_ASAP7_75t_R stage6 (
        .A(n5),
        .B(1'b1),
        .Y(n6)
    );

    // Side receivers of stage 6
    AOI22xp5_ASAP7_75t_R side6a (
        .A1(n6),
        .A2(1'b1),
        .B1(1'b0),
        .B2(1'b0),
        .Y(y6a)
    );
    NAND2xp33_ASAP7_75t_R side6b (
        .A(n6),
        .B(1'b1),
        .Y(y6b)
    );

    // Stage 7: INVx1
    INVx1_ASAP7_75t_R stage7 (
        .A(n6),
        .Y(n7)
    );

    // Stage 8: BUFx8
    BUFx8_ASAP7_75t_R stage8 (
        .A(n7),
        .Y(y)
    );

endmodule
