# Verilog reader cases

These netlists are the inputs of the tests in src/sta/verilog.rs.

| file | what it holds |
|---|---|
| hand.v | a netlist written by hand with the kit's cells: a bus, bit selects, escaped identifiers, a constant tie, an open pin and assigns |
| adder.v | a two-bit adder with carry in and carry out, plus a bus copy and a constant output; the source of adder_yosys.v |
| adder_yosys.v | adder.v as Yosys 0.69 wrote it, unedited |

adder_yosys.v was written from this folder by:

```
yosys -p "read_verilog adder.v; synth -top top; abc -g AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT; opt_clean; write_verilog -noattr -noexpr adder_yosys.v"
```

Its cells are Yosys's internal gates (`\$_NAND_`, `\$_XOR_`), which the reader takes like any cell; it also holds the bus-to-bus assign `assign copy = b;` and the constant `assign low = 1'h0;`. If you write it again with another Yosys, the instance names and order may change, and the test `yosys_netlist` then fails until you update it.

OpenSTA 3.1.0 reads and links hand.v with the kit's RVT TT Liberty files (SIMPLE and INVBUF).
