// A flop between kit gates: clock clk, inputs a and b[1:0], inout d, outputs y and z[1:0]

module clocked (
    input        clk,
    input        a,
    input  [1:0] b,
    inout        d,
    output       y,
    output [1:0] z
);

    wire gated;
    wire state;

    // Gate the data input
    NAND2xp33_ASAP7_75t_R gate (
        .A(a),
        .B(b[0]),
        .Y(gated)
    );

    // Register it
    DFFHQNx1_ASAP7_75t_R register (
        .CLK(clk),
        .D(gated),
        .QN(state)
    );

    // Drive the outputs
    INVx1_ASAP7_75t_R out_y (
        .A(state),
        .Y(y)
    );
    INVx1_ASAP7_75t_R out_z0 (
        .A(b[1]),
        .Y(z[0])
    );
    INVx1_ASAP7_75t_R out_z1 (
        .A(d),
        .Y(z[1])
    );

endmodule
