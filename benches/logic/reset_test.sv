`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD_NS = 1000.0;

  logic clk;
  logic pd;
  logic bias_ok;
  logic bias_en;
  logic ramp_en;
  logic handover;
  logic ready;

  touna_seq sequencer (
    .clk      (clk),
    .pd       (pd),
    .bias_ok  (bias_ok),
    .bias_en  (bias_en),
    .ramp_en  (ramp_en),
    .handover (handover),
    .ready    (ready)
  );

  wire [3:0] outputs = {ready, handover, ramp_en, bias_en};
  string names [4] = '{"bias_en", "ramp_en", "handover", "ready"};

  bit counting;
  bit [3:0] unknown;
  real first_unknown [4];
  int samples;

  // outputs unknown after reset, sampled at every output event and a picosecond after every clock edge
  task automatic sample();
    if (!counting) return;
    samples++;
    for (int i = 0; i < 4; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
        unknown[i] = 1'b1;
        first_unknown[i] = $realtime;
      end
    end
  endtask

  always @(outputs) sample();

  always @(clk) begin
    #0.001;
    sample();
  end

  task automatic cycles(input int count);
    repeat (count) begin
      #(PERIOD_NS / 2.0) clk = 1'b1;
      #(PERIOD_NS / 2.0) clk = 1'b0;
    end
  endtask

  initial begin
    counting = 1'b0;
    unknown = '0;
    samples = 0;

    // every input unknown, clock included
    clk = 1'bx;
    pd = 1'bx;
    bias_ok = 1'bx;
    #(2.0 * PERIOD_NS);

    // PD held; clock edges with BIAS_OK unknown, then known
    pd = 1'b1;
    #0.001;
    counting = 1'b1;
    sample();
    clk = 1'b0;
    cycles(10);
    bias_ok = 1'b0;
    cycles(5);
    bias_ok = 1'b1;
    cycles(5);
    bias_ok = 1'bx;
    cycles(5);

    // released with known inputs: BIAS_OK late, then the whole sequence to READY
    bias_ok = 1'b0;
    #(PERIOD_NS / 4.0) pd = 1'b0;
    cycles(20);
    bias_ok = 1'b1;
    cycles(300);

    // PD again from ON, with BIAS_OK unknown
    #(PERIOD_NS / 4.0) pd = 1'b1;
    bias_ok = 1'bx;
    cycles(10);

    for (int i = 0; i < 4; i++)
      if (unknown[i]) $display("unknown after reset: %s, first at %.3f us", names[i], first_unknown[i] / 1000.0);
    $display("reset test: %0d samples of the outputs after reset", samples);
    $display("x_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
