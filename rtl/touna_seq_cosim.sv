// Single-vector wrapper of the sequencer for ngspice d_cosim, whose generator reorders scalar ports.
module touna_seq_cosim (
  input  logic [4:0] din,
  output logic [4:0] dout
);

  touna_seq sequencer (
    .clk      (din[4]),
    .pd       (din[3]),
    .bias_ok  (din[2]),
    .uv_ok    (din[1]),
    .out_ok   (din[0]),
    .bias_en  (dout[4]),
    .ramp_en  (dout[3]),
    .handover (dout[2]),
    .ready    (dout[1]),
    .pgood    (dout[0])
  );

endmodule
