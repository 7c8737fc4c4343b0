// NAND3xp33 driving one NAND3xp33 A pin

module nand3_fanout1 (
    input  a,
    output y1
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

    // Receiver
    NAND3xp33_ASAP7_75t_R receiver1 (
        .A(drive),
        .B(1'b1),
        .C(1'b1),
        .Y(y1)
    );

endmodule
