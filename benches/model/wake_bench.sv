// Wake-up of the real-number model as the transistor wake bench runs it, and the model's soft-start ramp alone.
`timescale 1ns / 1ps

module wake_bench #(
  parameter real VIN_V,
  parameter real DVDD_V,
  parameter real ILOAD_A,         // load at 1.2 V, as a resistor
  parameter real T_ENABLE_US,     // PD falls, and the lone ramp's RAMP_EN rises
  parameter real T_STOP_US,
  parameter real VIN_BIAS_OK_V,
  parameter real T_BIAS_US,
  parameter bit  BIAS_OK_RISES,
  parameter real VREF_OK_V,
  parameter real VIN_UV_RISE_V,
  parameter real VIN_UV_FALL_V,
  parameter real VOUT_PG_FALL_V,
  parameter real VOUT_PG_RISE_V,
  parameter real T_SS_START_US,
  parameter real I_RAMP_UA,
  parameter real C_SS_PF,
  parameter real V_STOP_MV,
  parameter real TAU_FINISH_US,
  parameter real F_C_LIGHT_KHZ,
  parameter real F_C_HEAVY_KHZ,
  parameter real PM_LIGHT_DEG,
  parameter real PM_HEAVY_DEG,
  parameter real ERR_PCT,
  parameter real IQ_UA,
  parameter real IPD_UA,
  parameter real I_PASS_MAX_MA,
  parameter real R_PASS_OHM,
  parameter real C_OUT_UF,
  parameter real STEP_NS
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
  logic pgood;
  integer samples;

  // the lone ramp: RAMP_EN high and HANDOVER low, as the transistor ramp deck runs the soft-start
  logic ramp_en;
  logic ramp_bias_ok;
  logic ramp_uv_ok;
  logic ramp_out_ok;
  real ramp_vout;
  real ramp_ivin;
  real ramp_ss;

  touna #(
    .VIN_BIAS_OK_V  (VIN_BIAS_OK_V),
    .T_BIAS_US      (T_BIAS_US),
    .BIAS_OK_RISES  (BIAS_OK_RISES),
    .VREF_OK_V      (VREF_OK_V),
    .VIN_UV_RISE_V  (VIN_UV_RISE_V),
    .VIN_UV_FALL_V  (VIN_UV_FALL_V),
    .VOUT_PG_FALL_V (VOUT_PG_FALL_V),
    .VOUT_PG_RISE_V (VOUT_PG_RISE_V),
    .T_SS_START_US  (T_SS_START_US),
    .I_RAMP_UA      (I_RAMP_UA),
    .C_SS_PF        (C_SS_PF),
    .V_STOP_MV      (V_STOP_MV),
    .TAU_FINISH_US  (TAU_FINISH_US),
    .F_C_LIGHT_KHZ  (F_C_LIGHT_KHZ),
    .F_C_HEAVY_KHZ  (F_C_HEAVY_KHZ),
    .PM_LIGHT_DEG   (PM_LIGHT_DEG),
    .PM_HEAVY_DEG   (PM_HEAVY_DEG),
    .ERR_PCT        (ERR_PCT),
    .IQ_UA          (IQ_UA),
    .IPD_UA         (IPD_UA),
    .I_PASS_MAX_MA  (I_PASS_MAX_MA),
    .R_PASS_OHM     (R_PASS_OHM),
    .C_OUT_UF       (C_OUT_UF),
    .STEP_NS        (STEP_NS)
  ) regulator (
    .VIN   (vin),
    .DVDD  (dvdd),
    .VREF  (vref),
    .CLK   (clk),
    .PD    (pd),
    .VOUT  (vout),
    .READY (ready),
    .PGOOD (pgood),
    .IOUT  (iout),
    .IVIN  (ivin)
  );

  touna_analog #(
    .VIN_BIAS_OK_V  (VIN_BIAS_OK_V),
    .T_BIAS_US      (T_BIAS_US),
    .BIAS_OK_RISES  (BIAS_OK_RISES),
    .VREF_OK_V      (VREF_OK_V),
    .VIN_UV_RISE_V  (VIN_UV_RISE_V),
    .VIN_UV_FALL_V  (VIN_UV_FALL_V),
    .VOUT_PG_FALL_V (VOUT_PG_FALL_V),
    .VOUT_PG_RISE_V (VOUT_PG_RISE_V),
    .T_SS_START_US  (T_SS_START_US),
    .I_RAMP_UA      (I_RAMP_UA),
    .C_SS_PF        (C_SS_PF),
    .V_STOP_MV      (V_STOP_MV),
    .TAU_FINISH_US  (TAU_FINISH_US),
    .F_C_LIGHT_KHZ  (F_C_LIGHT_KHZ),
    .F_C_HEAVY_KHZ  (F_C_HEAVY_KHZ),
    .PM_LIGHT_DEG   (PM_LIGHT_DEG),
    .PM_HEAVY_DEG   (PM_HEAVY_DEG),
    .ERR_PCT        (ERR_PCT),
    .IQ_UA          (IQ_UA),
    .IPD_UA         (IPD_UA),
    .I_PASS_MAX_MA  (I_PASS_MAX_MA),
    .R_PASS_OHM     (R_PASS_OHM),
    .C_OUT_UF       (C_OUT_UF),
    .STEP_NS        (STEP_NS)
  ) ramp (
    .VIN      (vin),
    .DVDD     (dvdd),
    .VREF     (vref),
    .IOUT     (0.0),
    .BIAS_EN  (1'b1),
    .RAMP_EN  (ramp_en),
    .HANDOVER (1'b0),
    .BIAS_OK  (ramp_bias_ok),
    .UV_OK    (ramp_uv_ok),
    .OUT_OK   (ramp_out_ok),
    .VOUT     (ramp_vout),
    .IVIN     (ramp_ivin),
    .SS       (ramp_ss)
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
    ramp_en = 1'b0;
    samples = $fopen("wake_model.txt", "w");
    if (samples == 0) $fatal(1, "cannot write wake_model.txt");
    $fdisplay(samples, "time_us vout_v ready pd ramp_ss_v");
    #(T_ENABLE_US * 1000.0);
    pd = 1'b0;
    ramp_en = 1'b1;
  end

  // samples every 20 ns, as the transistor bench's step
  initial begin
    forever begin
      #20 $fdisplay(samples, "%.4f %.6f %0d %0d %.6f", $realtime / 1000.0, vout, ready, pd, ramp_ss);
      if ($realtime >= T_STOP_US * 1000.0) begin
        $fclose(samples);
        $finish;
      end
    end
  end

endmodule
