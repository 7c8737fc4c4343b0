// Hierarchical netlist for the Verilog reader's tests: three levels, named and
// positional connections to modules, a bus port, escaped instance names, a
// constant into a submodule and a submodule output left open
module buffer (a, y);
  input a;
  output y;
  wire n;
  INVx1_ASAP7_75t_R g1 (.A(a), .Y(n));
  INVx1_ASAP7_75t_R \g/2  (.A(n), .Y(y));
endmodule

module pair (input [1:0] x, input s, output z, output spare);
  wire w;
  buffer u2 (.a(x[1]), .y(w));
  NAND2xp33_ASAP7_75t_R n1 (.A(w), .B(x[0]), .Y(z));
  buffer \s/3  (s, spare);
endmodule

(* top *)
module top (i, j, o, p);
  input [1:0] i;
  input j;
  output o, p;
  wire unused;
  pair u1 (.x(i), .s(j), .z(o), .spare(unused));
  pair \u[2]  (i, 1'b1, p);
endmodule
