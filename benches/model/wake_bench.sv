// Wake-up of the real-number model as the transistor wake bench runs it: PD falls at 5 us, resistor load.
`timescale 1ns / 1ps

module wake_bench #(
  parameter real VIN_V           = 2.7,
  parameter real DVDD_V          = 1.2,
  parameter real ILOAD_A         = 0.01,    // load at 1.2 V, as a resistor
  parameter real T_STOP_US       = 300.0,
  parameter real TEMP_C          = 27.0,
  parameter real VIN_BIAS_OK_V   = 0.92,
  parameter real T_BIAS_US       = 0.095,
  parameter real T_SS_START_US   = 2.26,
  parameter real I_RAMP_UA       = 0.204,
  parameter real C_SS_PF         = 34.2,
  parameter real F_C_LIGHT_KHZ   = 28.6,
  parameter real F_C_HEAVY_KHZ   = 1067.0,
  parameter real PM_LIGHT_DEG    = 87.0,
  parameter real PM_HEAVY_DEG    = 75.8,
  parameter real ERR_PCT         = -0.02,
  parameter real IQ_UA           = 112.6,
  parameter real IPD_UA          = 0.0003,
  parameter real I_PASS_MAX_MA   = 190.6,
  parameter real R_PASS_OHM      = 2.64
);

  real vin;
  real dvdd;
  real vref;
  real vout;
  real iout;
  real ivin;
  logic clk;
  logic pd;
  logic ready;
  integer samples;

  touna #(
    .TEMP_C        (TEMP_C),
    .VIN_BIAS_OK_V (VIN_BIAS_OK_V),
    .T_BIAS_US     (T_BIAS_US),
    .T_SS_START_US (T_SS_START_US),
    .I_RAMP_UA     (I_RAMP_UA),
    .C_SS_PF       (C_SS_PF),
    .F_C_LIGHT_KHZ (F_C_LIGHT_KHZ),
    .F_C_HEAVY_KHZ (F_C_HEAVY_KHZ),
    .PM_LIGHT_DEG  (PM_LIGHT_DEG),
    .PM_HEAVY_DEG  (PM_HEAVY_DEG),
    .ERR_PCT       (ERR_PCT),
    .IQ_UA         (IQ_UA),
    .IPD_UA        (IPD_UA),
    .I_PASS_MAX_MA (I_PASS_MAX_MA),
    .R_PASS_OHM    (R_PASS_OHM)
  ) regulator (
    .VIN   (vin),
    .DVDD  (dvdd),
    .VREF  (vref),
    .CLK   (clk),
    .PD    (pd),
    .VOUT  (vout),
    .READY (ready),
    .IOUT  (iout),
    .IVIN  (ivin)
  );

  // clock of 1 MHz, first rising edge at 0.5 us
  initial begin
    clk = 1'b0;
    #500 clk = 1'b1;
    forever #500 clk = ~clk;
  end

  // resistor load
  always @(vout) iout = vout * ILOAD_A / 1.2;

  initial begin
    vin = VIN_V;
    dvdd = DVDD_V;
    vref = 0.6;
    iout = 0.0;
    pd = 1'b1;
    samples = $fopen("wake_model.txt", "w");
    if (samples == 0) $fatal(1, "cannot write wake_model.txt");
    $fdisplay(samples, "time_us vout_v ready pd");
    #5000 pd = 1'b0;
  end

  // samples every 20 ns, as the transistor bench's step
  initial begin
    forever begin
      #20 $fdisplay(samples, "%.4f %.6f %0d %0d", $realtime / 1000.0, vout, ready, pd);
      if ($realtime >= T_STOP_US * 1000.0) begin
        $fclose(samples);
        $finish;
      end
    end
  end

endmodule
