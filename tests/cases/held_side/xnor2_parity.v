// Two INVx1, then five XNOR2xp5 passing pin B with pin A held high by case analysis

module xnor2_parity (
    input  a,
    input  s,
    output y3a,
    output y3b,
    output y3c,
    output y4a,
    output y4b,
    output y4c,
    output y5a,
    output y5b,
    output y5c,
    output y6a,
    output y6b,
    output y6c,
    output y7a,
    output y7b,
    output y7c,
    output y
);

    wire n1;
    wire n2;
    wire n3;
    wire n4;
    wire n5;
    wire n6;

    // Shape the input edge
    INVx1_ASAP7_75t_R stage1 (
        .A(a),
        .Y(n1)
    );

    INVx1_ASAP7_75t_R stage2 (
        .A(n1),
        .Y(n2)
    );

    // Stage 3 and its three side receivers
    XNOR2xp5_ASAP7_75t_R stage3 (
        .A(s),
        .B(n2),
        .Y(n3)
    );

    XNOR2xp5_ASAP7_75t_R side3a (
        .A(s),
        .B(n3),
        .Y(y3a)
    );

    XNOR2xp5_ASAP7_75t_R side3b (
        .A(s),
        .B(n3),
        .Y(y3b)
    );

    XNOR2xp5_ASAP7_75t_R side3c (
        .A(s),
        .B(n3),
        .Y(y3c)
    );

    // Stage 4 and its three side receivers
    XNOR2xp5_ASAP7_75t_R stage4 (
        .A(s),
        .B(n3),
        .Y(n4)
    );

    XNOR2xp5_ASAP7_75t_R side4a (
        .A(s),
        .B(n4),
        .Y(y4a)
    );

    XNOR2xp5_ASAP7_75t_R side4b (
        .A(s),
        .B(n4),
        .Y(y4b)
    );

    XNOR2xp5_ASAP7_75t_R side4c (
        .A(s),
        .B(n4),
        .Y(y4c)
    );

    // Stage 5 and its three side receivers
    XNOR2xp5_ASAP7_75t_R stage5 (
        .A(s),
        .B(n4),
        .Y(n5)
    );

    XNOR2xp5_ASAP7_75t_R side5a (
        .A(s),
        .B(n5),
        .Y(y5a)
    );

    XNOR2xp5_ASAP7_75t_R side5b (
        .A(s),
        .B(n5),
        .Y(y5b)
    );

    XNOR2xp5_ASAP7_75t_R side5c (
        .A(s),
        .B(n5),
        .Y(y5c)
    );

    // Stage 6 and its three side receivers
    XNOR2xp5_ASAP7_75t_R stage6 (
        .A(s),
        .B(n5),
        .Y(n6)
    );

    XNOR2xp5_ASAP7_75t_R side6a (
        .A(s),
        .B(n6),
        .Y(y6a)
    );

    XNOR2xp5_ASAP7_75t_R side6b (
        .A(s),
        .B(n6),
        .Y(y6b)
    );

    XNOR2xp5_ASAP7_75t_R side6c (
        .A(s),
        .B(n6),
        .Y(y6c)
    );

    // Stage 7 and its three side receivers
    XNOR2xp5_ASAP7_75t_R stage7 (
        .A(s),
        .B(n6),
        .Y(y)
    );

    XNOR2xp5_ASAP7_75t_R side7a (
        .A(s),
        .B(y),
        .Y(y7a)
    );

    XNOR2xp5_ASAP7_75t_R side7b (
        .A(s),
        .B(y),
        .Y(y7b)
    );

    XNOR2xp5_ASAP7_75t_R side7c (
        .A(s),
        .B(y),
        .Y(y7c)
    );

endmodule
