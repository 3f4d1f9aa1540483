// ----------------------------------------------------------------------
// counter.v  Four-bit counter for the sequential mapping test
// ----------------------------------------------------------------------

module counter (
    input  wire       clk,
    input  wire       clear,
    input  wire       enable,
    output reg  [3:0] count,
    output wire       carry
);

    always @(posedge clk)
        if (clear)
            count <= 4'd0;
        else if (enable)
            count <= count + 4'd1;

    assign carry = enable & (count == 4'hf);

endmodule
