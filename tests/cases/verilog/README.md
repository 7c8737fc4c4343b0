# Verilog reader cases

These netlists are the inputs of the tests in src/sta/verilog.rs.

| file | what it holds |
|---|---|
| hand.v | a netlist written by hand with the kit's cells: a bus, bit selects, escaped identifiers, a constant tie, an open pin and assigns |
| adder.v | a two-bit adder with carry in and carry out, plus a bus copy and a constant output; the source of adder_yosys.v |
| adder_yosys.v | adder.v as Yosys 0.69 wrote it, unedited |
| escaped.v | escaped names: the scalar `\a[0] ` beside bit 0 of bus `a`, a `/` and a backslash inside names, an escaped bus and escaped instance names |
| hier.v | three levels of modules with named and positional connections to them, a bus port, a constant into a submodule and an open submodule output |
| positional.v | kit cells connected by position, power pins first as the Liberty files give them |
| positional_by_name.v | positional.v connected by pin name, without the power nets |
| positional.sdc | input slews and output loads for timing positional.v, positional_by_name.v and hier.v |

adder_yosys.v was written from this folder by:

```
yosys -p "read_verilog adder.v; synth -top top; abc -g AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT; opt_clean; write_verilog -noattr -noexpr adder_yosys.v"
```

Its cells are Yosys's internal gates (`\$_NAND_`, `\$_XOR_`), which the reader takes like any cell; it also holds the bus-to-bus assign `assign copy = b;` and the constant `assign low = 1'h0;`. If you write it again with another Yosys, the instance names and order may change, and the test `yosys_netlist` then fails until you update it.

OpenSTA 3.1.0 reads and links hand.v with the kit's RVT TT Liberty files (SIMPLE and INVBUF).

The tests run OpenSTA 3.1.0 on escaped.v, hier.v, positional.v and tests/fixtures/verilog/gcd_1_2_yosys.v with the kit's RVT TT Liberty files and hold ucslew's reading to OpenSTA's: the names of ports and pins, the net on each pin and, except for escaped.v, the pins on each net through the hierarchy.
