// Escaped names for the Verilog reader's tests: the escaped scalar \a[0]
// beside bit 0 of bus a, a '/' and a backslash inside names, \abc used as abc,
// an escaped bus and escaped instance names
module top (\a[0] , a, \b/c , \out/inv , y, \abc );
  input \a[0] ;
  input [1:0] a;
  input [1:0] \b/c ;
  output \out/inv ;
  output y;
  input \abc ;
  wire \n/1 ;
  wire \m[2] ;
  wire \q\x ;
  NAND2xp33_ASAP7_75t_R \u/1  (.A(\a[0] ), .B(a[0]), .Y(\n/1 ));
  INVx1_ASAP7_75t_R \g[3]  (.A(\n/1 ), .Y(\out/inv ));
  NAND2xp33_ASAP7_75t_R u3 (.A(abc), .B(a[1]), .Y(\m[2] ));
  NAND2xp33_ASAP7_75t_R \u4  (.A(\m[2] ), .B(\b/c [1]), .Y(\q\x ));
  NAND2xp33_ASAP7_75t_R \p\q  (.A(\q\x ), .B(\b/c [0]), .Y(y));
endmodule
