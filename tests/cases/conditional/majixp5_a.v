// MAJIxp5 with A switching, B = 1, C = 0

module majixp5_a (
    input  a,
    output y
);

    MAJIxp5_ASAP7_75t_R gate (
        .A(a),
        .B(1'b1),
        .C(1'b0),
        .Y(y)
    );

endmodule
