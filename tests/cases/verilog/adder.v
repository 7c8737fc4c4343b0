// Two-bit adder with carry in and carry out, the source of adder_yosys.v;
// copy and low make Yosys write a bus-to-bus assign and a constant assign
module top (
  input  [1:0] a,
  input  [1:0] b,
  input        cin,
  output [1:0] sum,
  output       cout,
  output [1:0] copy,
  output       low
);
  assign {cout, sum} = a + b + cin;
  assign copy = b;
  assign low = 1'b0;
endmodule
