# SDC cases

Small constraint files for the SDC reader (src/sta/sdc.rs), each read in its unit tests with `clocked.v`: a NAND2xp33 gating `a` and `b[0]` into a DFFHQNx1 clocked by `clk`, whose QN drives `y` through an INVx1, and INVx1s from `b[1]` to `z[0]` and from the inout `d` to `z[1]`. `gcd_ports.v` holds only the ports of the flow's gcd, for the flow's SDC in tests/fixtures/sdc/.

| case | covers |
|---|---|
| clocks.sdc | `current_design`, `set_units`, a clock with a waveform and a virtual clock |
| port_delays.sdc | clocked input and output delays: slots set one by one, a delay replacing one on another clock edge, `-add_delay` on the same and on another clock, an unclocked delay replaced by a clocked one |
| drive.sdc | `set_driving_cell` with and without `-pin`, `-from_pin` and input transitions, one replacing another, beside `set_input_transition` |
| case.sdc | `set_case_analysis` on ports and instance pins, by object and by name, one replacing another |

OpenSTA 3.1.0 read each case with the kit's RVT TT INVBUF, SIMPLE and SEQ libraries, and its `write_sdc -no_timestamp` gave the constraints that the tests expect. To see them yourself, with `L` the kit's NLDM folder:

```tcl
read_liberty $L/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz
read_liberty $L/asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz
read_liberty $L/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib
read_verilog tests/cases/sdc/clocked.v
link_design clocked
read_sdc tests/cases/sdc/port_delays.sdc
write_sdc -no_timestamp /dev/stdout
```

For port_delays.sdc it writes, among others, `a` with 7 ps rise max, 5 ps fall max and 3 ps min on `core`; `b[0]` with 8 ps on `core`'s falling edge and 4 ps on `virtual`; `b[1]` with 9 ps max and 2 ps min on `virtual`; `d` with 11 ps on `core` alone.
