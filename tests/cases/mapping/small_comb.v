// ----------------------------------------------------------------------
// small_comb.v  Combinational design for the Yosys mapping test
// ----------------------------------------------------------------------

module small_comb (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       sel,
    output wire [3:0] y,
    output wire       equal
);

    assign y     = sel ? (a & b) : (a | ~b);
    assign equal = (a == b);

endmodule
