// ----------------------------------------------------------------------
// point.v  Victim and aggressor pair for the SPEF read
// ----------------------------------------------------------------------

module point (victim_in, aggressor_in, victim_out, aggressor_out);
  input  victim_in, aggressor_in;
  output victim_out, aggressor_out;

  wire victim, aggressor;

  sky130_fd_sc_hd__nand3_1 victim_driver      (.A(victim_in), .B(1'b1), .C(1'b1), .Y(victim));
  sky130_fd_sc_hd__inv_1   victim_receiver    (.A(victim), .Y(victim_out));
  sky130_fd_sc_hd__buf_8   aggressor_driver   (.A(aggressor_in), .X(aggressor));
  sky130_fd_sc_hd__inv_1   aggressor_receiver (.A(aggressor), .Y(aggressor_out));
endmodule
