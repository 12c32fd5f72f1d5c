// Adder and comparator block

module icsv_block (
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       carry_in,
    output wire [7:0] sum,
    output wire       carry_out,
    output wire       a_less,
    output wire       a_equal,
    output wire [7:0] id,
    output wire       carry_echo
);

    // Add with carry
    assign {carry_out, sum} = a + b + carry_in;

    // Compare without sign
    assign a_less = a < b;
    assign a_equal = a == b;

    // Drive a constant identity through tie cells
    assign id = 8'hA5;

    // Pass the carry on to a chained block. Synthesis inserts the minimum buffer on a wire
    // from port to port, so this output holds icsv_buf_2.
    assign carry_echo = carry_in;

endmodule
