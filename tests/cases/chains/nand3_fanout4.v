// NAND3xp33 driving four NAND3xp33 A pins

module nand3_fanout4 (
    input  a,
    output y1,
    output y2,
    output y3,
    output y4
);

    wire shaped;
    wire drive;

    // Shape the input edge
    INVx1_ASAP7_75t_R shape (
        .A(a),
        .Y(shaped)
    );

    // Driver under test
    NAND3xp33_ASAP7_75t_R driver (
        .A(shaped),
        .B(1'b1),
        .C(1'b1),
        .Y(drive)
    );

    // Receivers
    NAND3xp33_ASAP7_75t_R receiver1 (
        .A(drive),
        .B(1'b1),
        .C(1'b1),
        .Y(y1)
    );

    NAND3xp33_ASAP7_75t_R receiver2 (
        .A(drive),
        .B(1'b1),
        .C(1'b1),
        .Y(y2)
    );

    NAND3xp33_ASAP7_75t_R receiver3 (
        .A(drive),
        .B(1'b1),
        .C(1'b1),
        .Y(y3)
    );

    NAND3xp33_ASAP7_75t_R receiver4 (
        .A(drive),
        .B(1'b1),
        .C(1'b1),
        .Y(y4)
    );

endmodule
