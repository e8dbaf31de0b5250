// The model's own thresholds: a slow VIN ramp through the lockout, a late VREF, and VOUT forced through power-good.
`timescale 1ns / 1ps

module threshold_bench #(
  parameter real VIN_V,           // input of the late reference and of the forced output
  parameter real DVDD_V,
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

  localparam real VREF_V = 0.6;
  localparam real LIGHT_A = 100e-6;

  // VIN from 0 V to 3.6 V and back at 1 V/ms, the lockout's slow ramp
  localparam real VIN_TOP_V = 3.6;
  localparam real VIN_SLOPE_V_PER_NS = 1e-6;

  // VREF held at 0 V, then rising at 1 V/ms
  localparam real VREF_LATE_NS = 100000.0;
  localparam real VREF_SLOPE_V_PER_NS = 1e-6;

  // VOUT forced up to 1.3 V and back down to 1.0 V by 2 mA into C_out, with the loop off
  localparam real FORCE_A = 2e-3;
  localparam real VOUT_TOP_V = 1.3;
  localparam real VOUT_BOTTOM_V = 1.0;

  real vin_slow;
  real vin;
  real dvdd;
  real vref;
  real vref_late;
  real supply_vout;
  real supply_iout;
  real supply_ivin;
  real reference_vout;
  real reference_iout;
  real reference_ivin;
  real forced_vout;
  real forced_iout;
  real forced_ivin;
  real forced_ss;
  logic clk;
  logic pd;
  logic supply_ready;
  logic supply_pgood;
  logic reference_ready;
  logic reference_pgood;
  logic forced_bias_ok;
  logic forced_uv_ok;
  logic forced_out_ok;

  bit falling;
  bit rise_seen;
  bit fall_seen;
  bit vref_seen;
  bit pg_rise_seen;
  bit pg_fall_seen;
  real vin_rise;
  real vin_fall;
  real vref_ok;
  real vout_rise;
  real vout_fall;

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
  ) supply (
    .VIN   (vin_slow),
    .DVDD  (dvdd),
    .VREF  (vref),
    .CLK   (clk),
    .PD    (pd),
    .VOUT  (supply_vout),
    .READY (supply_ready),
    .PGOOD (supply_pgood),
    .IOUT  (supply_iout),
    .IVIN  (supply_ivin)
  );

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
  ) reference (
    .VIN   (vin),
    .DVDD  (dvdd),
    .VREF  (vref_late),
    .CLK   (clk),
    .PD    (pd),
    .VOUT  (reference_vout),
    .READY (reference_ready),
    .PGOOD (reference_pgood),
    .IOUT  (reference_iout),
    .IVIN  (reference_ivin)
  );

  // the analog part alone, bias on and loop off, so that only the forced current moves VOUT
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
  ) forced (
    .VIN      (vin),
    .DVDD     (dvdd),
    .VREF     (vref),
    .IOUT     (forced_iout),
    .BIAS_EN  (1'b1),
    .RAMP_EN  (1'b0),
    .HANDOVER (1'b0),
    .BIAS_OK  (forced_bias_ok),
    .UV_OK    (forced_uv_ok),
    .OUT_OK   (forced_out_ok),
    .VOUT     (forced_vout),
    .IVIN     (forced_ivin),
    .SS       (forced_ss)
  );

  // clock of 1 MHz, first rising edge at 0.5 us
  initial begin
    clk = 1'b0;
    #500 clk = 1'b1;
    forever #500 clk = ~clk;
  end

  // resistor loads
  always @(supply_vout) supply_iout = supply_vout * LIGHT_A / 1.2;
  always @(reference_vout) reference_iout = reference_vout * LIGHT_A / 1.2;

  // Ramps move half a model step after the model's steps, so that each step reads the level just set.
  initial begin
    vin_slow = 0.0;
    vref_late = 0.0;
    forced_iout = -FORCE_A;
    falling = 1'b0;
    #(STEP_NS / 2.0);
    forever begin
      vin_slow = falling ? VIN_TOP_V - VIN_SLOPE_V_PER_NS * ($realtime - VIN_TOP_V / VIN_SLOPE_V_PER_NS)
                         : VIN_SLOPE_V_PER_NS * $realtime;
      if (!falling && vin_slow >= VIN_TOP_V) falling = 1'b1;
      if (vin_slow < 0.0) vin_slow = 0.0;
      vref_late = ($realtime < VREF_LATE_NS) ? 0.0 : VREF_SLOPE_V_PER_NS * ($realtime - VREF_LATE_NS);
      if (vref_late > VREF_V) vref_late = VREF_V;
      if (forced_vout >= VOUT_TOP_V) forced_iout = FORCE_A;
      #(STEP_NS);
    end
  end

  // crossings: the level that the model's step read
  always @(posedge supply.uv_ok) begin
    if (!rise_seen) vin_rise = vin_slow;
    rise_seen = 1'b1;
  end

  always @(negedge supply.uv_ok) begin
    if (rise_seen && !fall_seen) vin_fall = vin_slow;
    if (rise_seen) fall_seen = 1'b1;
  end

  always @(posedge reference.bias_ok) begin
    if (!vref_seen) vref_ok = vref_late;
    vref_seen = 1'b1;
  end

  // OUT_OK follows the step's new VOUT
  always @(posedge forced_out_ok) begin
    if (!pg_rise_seen) vout_rise = forced_vout;
    pg_rise_seen = 1'b1;
  end

  always @(negedge forced_out_ok) begin
    if (pg_rise_seen && !pg_fall_seen) vout_fall = forced_vout;
    if (pg_rise_seen) pg_fall_seen = 1'b1;
  end

  task automatic report(input bit seen, input string name, input real value, input string what);
    if (seen) $display("%s = %.6g", name, value);
    else $display("threshold bench: %s: %s", name, what);
  endtask

  initial begin
    vin = VIN_V;
    dvdd = DVDD_V;
    vref = VREF_V;
    pd = 1'b0;
    rise_seen = 1'b0;
    fall_seen = 1'b0;
    vref_seen = 1'b0;
    pg_rise_seen = 1'b0;
    pg_fall_seen = 1'b0;
    // each run ends at its crossing, or at the end of its sweep
    wait ((fall_seen || (falling && vin_slow <= 0.0)) && (vref_seen || vref_late >= VREF_V)
          && (pg_fall_seen || (forced_iout > 0.0 && forced_vout <= VOUT_BOTTOM_V)));
    report(rise_seen, "model_vin_rise_v", vin_rise, "UV_OK never rose on the slow VIN ramp");
    report(fall_seen, "model_vin_fall_v", vin_fall, "UV_OK never fell on the slow VIN ramp");
    report(vref_seen, "model_vref_ok_v", vref_ok, "BIAS_OK never rose with the late VREF");
    report(pg_rise_seen, "model_vout_rise_v", vout_rise, "OUT_OK never rose on the forced VOUT");
    report(pg_fall_seen, "model_vout_fall_v", vout_fall, "OUT_OK never fell on the forced VOUT");
    $finish;
  end

endmodule
