// Map case: a 4-bit adder with carry out, a majority vote and a 2-bit multiplexer
// The top module is named after the file, as the yosys-map check expects.
module adder_vote (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    input  [2:0] votes,
    input        select,
    output [3:0] sum,
    output       carry_out,
    output       majority,
    output [1:0] chosen
);
    // Add with carry in and out
    assign {carry_out, sum} = a + b + carry_in;

    // Vote two of three
    assign majority = (votes[0] & votes[1]) | (votes[1] & votes[2]) | (votes[0] & votes[2]);

    // Choose the low bits of a, flipped by the votes, or of b
    assign chosen = select ? a[1:0] ^ votes[1:0] : b[1:0];
endmodule
