// ============================================================================
// sequencer_cosim.sv   row sequencer with vector ports for d_cosim
// ============================================================================

// vlnggen reorders the ports of the top module, so the co-simulated module
// carries exactly one input vector and one output vector.

module sequencer_cosim (
  input  logic [2:0] din,
  output logic [9:0] dout
);

  row_sequencer sequencer (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .start   (din[2]),
    .sel     (dout[0]),
    .rst     (dout[1]),
    .az      (dout[2]),
    .fb      (dout[3]),
    .tx      (dout[4]),
    .pga_rst (dout[5]),
    .hr      (dout[6]),
    .hs      (dout[7]),
    .lr      (dout[8]),
    .ls      (dout[9])
  );

endmodule
