// ----------------------------------------------------------------------
// toggle.v  One register, for the mapping test without flip-flop cells
// ----------------------------------------------------------------------

module toggle (
    input  wire clk,
    input  wire enable,
    output reg  state
);

    always @(posedge clk)
        if (enable)
            state <= ~state;

endmodule
