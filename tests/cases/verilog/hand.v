// Hand-written netlist for the Verilog reader's tests: a bus, bit selects,
// escaped identifiers, a constant tie, an open pin and assigns
module hand (a, sel, y, \out/inv , mirror);
  input [1:0] a;
  input sel;
  output y;
  output \out/inv ;
  output [0:1] mirror;
  wire \n/1 ;
  wire [2:0] spare;

  (* keep *)
  NAND2xp33_ASAP7_75t_R u1 (.A(a[1]), .B(sel), .Y(\n/1 ));
  INVx1_ASAP7_75t_R u2 (.A(\n/1 ), .Y(\out/inv ));
  NAND2xp33_ASAP7_75t_R u3 (.A(a[0]), .B(1'b1), .Y(spare[2]));
  /* an output that drives nothing */
  INVx1_ASAP7_75t_R u4 (.A(spare[2]), .Y());
  assign y = spare[2];
  assign mirror = a;
endmodule
