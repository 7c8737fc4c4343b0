// Kit cells connected by position, for the Verilog reader's tests: each cell's
// Liberty pin order, power pins first, as OpenSTA 3.1.0 takes it
module positional (a, b, c, y, z);
  input a, b, c;
  output y, z;
  wire vdd, vss, n1, n2;
  NAND2xp33_ASAP7_75t_R u1 (vdd, vss, n1, a, b);
  AOI21xp33_ASAP7_75t_R u2 (vdd, vss, n2, n1, c, a);
  INVx1_ASAP7_75t_R u3 (vdd, vss, y, n2);
  INVx1_ASAP7_75t_R u4 (vdd, vss, z, n1);
endmodule
