// clocked: two flip-flops with an inverter and a NAND2 between them, and a path from input to output
module clocked (clk, a, b, y, z);
  input clk;
  input a;
  input b;
  output y;
  output z;
  wire q1;
  wire n1;
  wire n2;
  DFFHQNx1_ASAP7_75t_R first (.CLK(clk), .D(a), .QN(q1));
  INVx1_ASAP7_75t_R inverter (.A(q1), .Y(n1));
  NAND2xp33_ASAP7_75t_R gate (.A(n1), .B(b), .Y(n2));
  DFFHQNx1_ASAP7_75t_R second (.CLK(clk), .D(n2), .QN(y));
  INVx1_ASAP7_75t_R through (.A(b), .Y(z));
endmodule
