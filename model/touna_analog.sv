// Real-number model of the regulator's analog part: bias, checks, soft-start, loop, pass device and supply currents.
`timescale 1ns / 1ps

module touna_analog #(
  parameter real VIN_BIAS_OK_V,   // V, input level above which the bias runs
  parameter real T_BIAS_US,       // us, BIAS_EN to BIAS_OK
  parameter bit  BIAS_OK_RISES,   // 0 for a bias whose BIAS_OK never rises
  parameter real VREF_OK_V,       // V, reference level from which BIAS_OK may rise
  parameter real VIN_UV_RISE_V,   // V, input level from which UV_OK rises
  parameter real VIN_UV_FALL_V,   // V, input level below which UV_OK falls
  parameter real VOUT_PG_FALL_V,  // V, output level below which OUT_OK falls
  parameter real VOUT_PG_RISE_V,  // V, output level from which OUT_OK rises
  parameter real T_SS_START_US,   // us, RAMP_EN to the ramp current
  parameter real I_RAMP_UA,       // uA, ramp current into C_ss
  parameter real C_SS_PF,         // pF, soft-start capacitance with its load
  parameter real V_STOP_MV,       // mV, VREF less SS where the comparator stops the ramp
  parameter real TAU_FINISH_US,   // us, time constant of the finishing switch on C_ss
  parameter real F_C_LIGHT_KHZ,   // kHz, loop crossover at 100 uA
  parameter real F_C_HEAVY_KHZ,   // kHz, loop crossover at 10 mA
  parameter real PM_LIGHT_DEG,    // deg, loop phase margin at 100 uA
  parameter real PM_HEAVY_DEG,    // deg, loop phase margin at 10 mA
  parameter real ERR_PCT,         // %, untrimmed output error
  parameter real IQ_UA,           // uA, quiescent current while regulating
  parameter real IPD_UA,          // uA, input current in power-down
  parameter real I_PASS_MAX_MA,   // mA, pass device current at the buffer's full drive
  parameter real R_PASS_OHM,      // Ohm, pass device in dropout
  parameter real C_OUT_UF,        // uF, external output capacitor
  parameter real STEP_NS          // ns, time step of the model
) (
  input  real  VIN,
  input  real  DVDD,
  input  real  VREF,
  input  real  IOUT,        // A, load current drawn from VOUT
  input  logic BIAS_EN,
  input  logic RAMP_EN,
  input  logic HANDOVER,
  output logic BIAS_OK,
  output logic UV_OK,
  output logic OUT_OK,
  output real  VOUT,
  output real  IVIN,        // A, input current
  output real  SS
);

  localparam real DT = STEP_NS * 1e-9;
  localparam real FINISH_SHARE = 1.0 - $exp(-DT / (TAU_FINISH_US * 1e-6));
  localparam real I_LIGHT = 100e-6;
  localparam real I_HEAVY = 10e-3;
  localparam real PI = 3.14159265358979;
  // the integral path's zero, a decade below the crossover, costs 5.7 degrees
  localparam real PM_MOST_DEG = 90.0 - 5.71;
  localparam real C_OUT = C_OUT_UF * 1e-6;

  real bias_on_time;
  real ramp_on_time;
  real now;
  real vtarget;
  real ipass;
  real ipass_range;
  real fc;
  real gm;
  real share;
  real pm;
  real lag_rad;
  real tau_lag;
  real lag_step;
  real icommand;
  real ilagged;
  real error;
  real iintegral;
  real ilimit;
  real vref_held;
  real ss_stop;
  logic bias_running;

  initial begin
    BIAS_OK = 1'b0;
    UV_OK = 1'b0;
    OUT_OK = 1'b0;
    VOUT = 0.0;
    IVIN = 0.0;
    SS = 0.0;
    bias_on_time = -1.0;
    ramp_on_time = -1.0;
    iintegral = 0.0;
    ipass = 0.0;
    ilagged = 0.0;
  end

  always #(STEP_NS) begin
    now = $realtime * 1e-9;
    vref_held = (VREF > 0.0) ? VREF : 0.0;

    // bias start-up, and BIAS_OK with the reference check
    bias_running = BIAS_EN && (VIN >= VIN_BIAS_OK_V);
    if (!bias_running) bias_on_time = -1.0;
    else if (bias_on_time < 0.0) bias_on_time = now;
    BIAS_OK = BIAS_OK_RISES && bias_running && (DVDD > 0.5) && (now - bias_on_time >= T_BIAS_US * 1e-6)
              && (VREF >= VREF_OK_V);

    // lockout, hysteretic on VIN; a comparator starved of the bias or of DVDD reads as lockout
    if (!bias_running || !(DVDD > 0.5)) UV_OK = 1'b0;
    else if (VIN >= VIN_UV_RISE_V)     UV_OK = 1'b1;
    else if (VIN < VIN_UV_FALL_V)      UV_OK = 1'b0;

    // soft-start: C_ss charged by I_ramp up to the comparator's stop, then closed on VREF by the finishing switch
    // only RAMP_EN discharges C_ss; without the bias the ramp current stops and SS holds
    if (!RAMP_EN) begin
      SS = 0.0;
      ramp_on_time = -1.0;
    end else if (HANDOVER) begin
      SS = vref_held;
    end else if (bias_running) begin
      if (ramp_on_time < 0.0) ramp_on_time = now;
      ss_stop = vref_held - V_STOP_MV * 1e-3;
      if (now - ramp_on_time >= T_SS_START_US * 1e-6) begin
        if (SS < ss_stop) begin
          SS = SS + I_RAMP_UA / C_SS_PF * 1e6 * DT;
          if (SS > ss_stop) SS = ss_stop;
        end else begin
          SS = SS + (vref_held - SS) * FINISH_SHARE;
        end
      end
    end

    // loop crossover and phase margin, power law and log-linear in the pass current between 100 uA and 10 mA
    // the pass device's gm sets them, so they follow the pass current, not the load
    ipass_range = (ipass < I_LIGHT) ? I_LIGHT : (ipass > I_HEAVY) ? I_HEAVY : ipass;
    share = $ln(ipass_range / I_LIGHT) / $ln(I_HEAVY / I_LIGHT);
    fc = F_C_LIGHT_KHZ * 1e3 * $pow(F_C_HEAVY_KHZ / F_C_LIGHT_KHZ, share);
    pm = PM_LIGHT_DEG + (PM_HEAVY_DEG - PM_LIGHT_DEG) * share;

    // two equal lag poles take the rest of the phase at the crossover, and gm makes up their loss of gain
    lag_rad = (PM_MOST_DEG - ((pm < PM_MOST_DEG) ? pm : PM_MOST_DEG)) / 2.0 * PI / 180.0;
    tau_lag = $tan(lag_rad) / (2.0 * PI * fc);
    gm = 2.0 * PI * fc * C_OUT * (1.0 + $tan(lag_rad) * $tan(lag_rad));

    // loop: the pass current from the error at FB, proportional with gm and integral from a decade
    // below the crossover, so that the output settles to 2 SS, then through the two lag poles
    // the pass device sources only, up to its current and its headroom
    if (RAMP_EN && bias_running) begin
      vtarget = 2.0 * SS * (1.0 + ERR_PCT / 100.0);
      error = vtarget - VOUT;
      ilimit = (VIN - VOUT) / R_PASS_OHM;
      if (ilimit > I_PASS_MAX_MA * 1e-3) ilimit = I_PASS_MAX_MA * 1e-3;
      if (ilimit < 0.0) ilimit = 0.0;
      iintegral = iintegral + gm * 0.2 * PI * fc * error * DT;
      if (iintegral > ilimit) iintegral = ilimit;
      if (iintegral < 0.0) iintegral = 0.0;
      icommand = iintegral + gm * error;
      if (icommand > ilimit) icommand = ilimit;
      if (icommand < 0.0) icommand = 0.0;
      lag_step = 1.0 - $exp(-DT / (tau_lag + 1e-15));
      ilagged = ilagged + (icommand - ilagged) * lag_step;
      ipass = ipass + (ilagged - ipass) * lag_step;
    end else begin
      iintegral = 0.0;
      ilagged = 0.0;
      ipass = 0.0;
    end
    VOUT = VOUT + (ipass - IOUT) * DT / C_OUT;
    if (VOUT < 0.0) VOUT = 0.0;

    // power-good, hysteretic on the new VOUT, low without the bias
    if (!bias_running)                OUT_OK = 1'b0;
    else if (VOUT >= VOUT_PG_RISE_V)  OUT_OK = 1'b1;
    else if (VOUT < VOUT_PG_FALL_V)   OUT_OK = 1'b0;

    // input current: pass device, then quiescent or power-down
    IVIN = ipass + (BIAS_EN ? IQ_UA * 1e-6 : IPD_UA * 1e-6);
  end

endmodule
