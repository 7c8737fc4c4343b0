// AOI22xp5 with A1 switching, A2 = 1, B1 = B2 = 0

module aoi22xp5_a1 (
    input  a,
    output y
);

    AOI22xp5_ASAP7_75t_R gate (
        .A1(a),
        .A2(1'b1),
        .B1(1'b0),
        .B2(1'b0),
        .Y(y)
    );

endmodule
