// output spare, in a comment only
module ports (
    input  logic       clk,
    output logic       flag,   /* output hidden */
    output logic [7:0] level,
    output wire  [0:2] taps
);
endmodule
