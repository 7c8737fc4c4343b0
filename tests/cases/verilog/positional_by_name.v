// positional.v with its connections by pin name and no power nets
module by_name (a, b, c, y, z);
  input a, b, c;
  output y, z;
  wire n1, n2;
  NAND2xp33_ASAP7_75t_R u1 (.A(a), .B(b), .Y(n1));
  AOI21xp33_ASAP7_75t_R u2 (.A1(n1), .A2(c), .B(a), .Y(n2));
  INVx1_ASAP7_75t_R u3 (.A(n2), .Y(y));
  INVx1_ASAP7_75t_R u4 (.A(n1), .Y(z));
endmodule
