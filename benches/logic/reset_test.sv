`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD_NS = 1000.0;

  logic clk;
  logic pd;
  logic bias_ok;
  logic uv_ok;
  logic out_ok;
  logic bias_en;
  logic ramp_en;
  logic handover;
  logic ready;
  logic pgood;

  touna_seq sequencer (
    .clk      (clk),
    .pd       (pd),
    .bias_ok  (bias_ok),
    .uv_ok    (uv_ok),
    .out_ok   (out_ok),
    .bias_en  (bias_en),
    .ramp_en  (ramp_en),
    .handover (handover),
    .ready    (ready),
    .pgood    (pgood)
  );

  localparam int OUTPUTS = 5;
  wire [OUTPUTS-1:0] outputs = {pgood, ready, handover, ramp_en, bias_en};
  string names [OUTPUTS] = '{"bias_en", "ramp_en", "handover", "ready", "pgood"};

  bit counting;
  bit [OUTPUTS-1:0] unknown;
  real first_unknown [OUTPUTS];
  int samples;

  // outputs unknown after reset, sampled at every output event and a picosecond after every clock edge
  task automatic sample();
    if (!counting) return;
    samples++;
    for (int i = 0; i < OUTPUTS; i++) begin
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
    uv_ok = 1'bx;
    out_ok = 1'bx;
    #(2.0 * PERIOD_NS);

    // PD held; clock edges with the analog decisions unknown, then known
    pd = 1'b1;
    #0.001;
    counting = 1'b1;
    sample();
    clk = 1'b0;
    cycles(10);
    {bias_ok, uv_ok, out_ok} = 3'b000;
    cycles(5);
    {bias_ok, uv_ok, out_ok} = 3'b111;
    cycles(5);
    {bias_ok, uv_ok, out_ok} = 3'bxxx;
    cycles(5);

    // released with known inputs: BIAS_OK and UV_OK late, then the whole sequence to READY and PGOOD
    {bias_ok, uv_ok, out_ok} = 3'b000;
    #(PERIOD_NS / 4.0) pd = 1'b0;
    cycles(20);
    bias_ok = 1'b1;
    cycles(5);
    uv_ok = 1'b1;
    out_ok = 1'b1;
    cycles(300);

    // PD again from ON, with the analog decisions unknown
    #(PERIOD_NS / 4.0) pd = 1'b1;
    {bias_ok, uv_ok, out_ok} = 3'bxxx;
    cycles(10);

    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i]) $display("unknown after reset: %s, first at %.3f us", names[i], first_unknown[i] / 1000.0);
    $display("reset test: %0d samples of the outputs after reset", samples);
    $display("x_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
