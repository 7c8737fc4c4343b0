// The ports of the flow's gcd, without its cells, for reading its SDC

module gcd (
    input         clk,
    input  [31:0] req_msg,
    output        req_rdy,
    input         req_val,
    input         reset,
    output [15:0] resp_msg,
    input         resp_rdy,
    output        resp_val
);

endmodule
