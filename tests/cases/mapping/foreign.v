// ----------------------------------------------------------------------
// foreign.v  Instance of a kit cell that the written libraries lack
// ----------------------------------------------------------------------

(* blackbox *)
module sky130_fd_sc_hd__xor2_1 (
    input  wire A,
    input  wire B,
    output wire X
);
endmodule

module foreign (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y
);

    wire x;

    sky130_fd_sc_hd__xor2_1 gate (.A(a), .B(b), .X(x));
    assign y = ~(x & c);

endmodule
