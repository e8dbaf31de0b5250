// Single-vector wrapper of the sequencer for ngspice d_cosim, whose generator reorders scalar ports.
module touna_seq_cosim (
  input  logic [2:0] din,
  output logic [3:0] dout
);

  touna_seq sequencer (
    .clk      (din[2]),
    .pd       (din[1]),
    .bias_ok  (din[0]),
    .bias_en  (dout[3]),
    .ramp_en  (dout[2]),
    .handover (dout[1]),
    .ready    (dout[0])
  );

endmodule
