// Real-number model of the TOUNA regulator macro: the sequencer's RTL around the analog part's equations.
`timescale 1ns / 1ps

module touna #(
  parameter real VIN_BIAS_OK_V,   // V
  parameter real T_BIAS_US,       // us
  parameter bit  BIAS_OK_RISES,   // 0 or 1
  parameter real VREF_OK_V,       // V
  parameter real VIN_UV_RISE_V,   // V
  parameter real VIN_UV_FALL_V,   // V
  parameter real VOUT_PG_FALL_V,  // V
  parameter real VOUT_PG_RISE_V,  // V
  parameter real T_SS_START_US,   // us
  parameter real I_RAMP_UA,       // uA
  parameter real C_SS_PF,         // pF
  parameter real V_STOP_MV,       // mV
  parameter real TAU_FINISH_US,   // us
  parameter real F_C_LIGHT_KHZ,   // kHz
  parameter real F_C_HEAVY_KHZ,   // kHz
  parameter real PM_LIGHT_DEG,    // deg
  parameter real PM_HEAVY_DEG,    // deg
  parameter real ERR_PCT,         // %
  parameter real IQ_UA,           // uA
  parameter real IPD_UA,          // uA
  parameter real I_PASS_MAX_MA,   // mA
  parameter real R_PASS_OHM,      // Ohm
  parameter real C_OUT_UF,        // uF
  parameter real STEP_NS          // ns
) (
  input  real  VIN,
  input  real  DVDD,
  input  real  VREF,
  input  logic CLK,
  input  logic PD,
  output real  VOUT,
  output logic READY,
  output logic PGOOD,
  input  real  IOUT,        // A, load current drawn from VOUT; real nets carry no current
  output real  IVIN         // A, input current
);

  logic bias_en;
  logic ramp_en;
  logic handover;
  logic bias_ok;
  logic uv_ok;
  logic out_ok;
  real  ss;

  touna_seq sequencer (
    .clk      (CLK),
    .pd       (PD),
    .bias_ok  (bias_ok),
    .uv_ok    (uv_ok),
    .out_ok   (out_ok),
    .bias_en  (bias_en),
    .ramp_en  (ramp_en),
    .handover (handover),
    .ready    (READY),
    .pgood    (PGOOD)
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
  ) analog (
    .VIN      (VIN),
    .DVDD     (DVDD),
    .VREF     (VREF),
    .IOUT     (IOUT),
    .BIAS_EN  (bias_en),
    .RAMP_EN  (ramp_en),
    .HANDOVER (handover),
    .BIAS_OK  (bias_ok),
    .UV_OK    (uv_ok),
    .OUT_OK   (out_ok),
    .VOUT     (VOUT),
    .IVIN     (IVIN),
    .SS       (ss)
  );

endmodule
