`timescale 1ns / 1ps

module sequencer_bench #(
  // the model's parameters, from the model bench's block runs at the corner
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

  // clock and expected counts, in cycles
  localparam real PERIOD_NS = 1000.0;
  localparam real FIRST_EDGE_NS = 500.0;
  localparam int SYNC_STAGES = 2;
  localparam int BIAS_SETTLE = 8;
  localparam int RAMP_CYCLES = 150;
  localparam int READY_DELAY = 100;

  // supplies, loads and the regulation band
  localparam real VREF_V = 0.6;
  localparam real DVDD_V = 1.2;
  localparam real VIN_HIGH_V = 3.3;
  localparam real VIN_LOW_V = 2.7;
  localparam real VIN_DIP_V = 0.5;
  localparam real LIGHT_A = 100e-6;
  localparam real HEAVY_A = 10e-3;
  localparam real BAND = 0.02;

  // slow input and late reference, 1 V/ms and 10 mV/us
  localparam real VIN_SLOPE_V_PER_NS = 1e-6;
  localparam real VREF_SLOPE_V_PER_NS = 1e-5;
  localparam real RAMP_STEP_NS = 100.0;

  // a brown-out 100 mV below the lockout's falling threshold, and VOUT held 50 mV below power-good's
  localparam real VIN_BROWN_V = VIN_UV_FALL_V - 0.1;
  localparam real VOUT_PULL_V = VOUT_PG_FALL_V - 0.05;
  // a resistor that takes the pass device's whole current at VOUT_PULL_V, as a load at 1.2 V
  localparam real PULL_A = 1.2 * I_PASS_MAX_MA * 1e-3 / VOUT_PULL_V;

  // 1.2 Ohm across the output while parked, so that each case starts from an empty output
  localparam real DISCHARGE_A = 1.0;
  localparam real PARK_NS = 20000.0;

  // watched nets: the sequencer's outputs, then the model's decisions
  localparam int BIAS_EN = 0;
  localparam int RAMP_EN = 1;
  localparam int HANDOVER = 2;
  localparam int READY = 3;
  localparam int PGOOD = 4;
  localparam int BIAS_OK = 5;
  localparam int UV_OK = 6;
  localparam int OUT_OK = 7;
  localparam int OUTPUTS = 5;
  localparam int WATCHED = 8;

  // invariants, judged once a case
  localparam int LOW_IN_PD = 0;
  localparam int RAMP_WITH_BIAS = 1;
  localparam int HANDOVER_WITH_RAMP = 2;
  localparam int READY_WITH_HANDOVER = 3;
  localparam int KNOWN = 4;
  localparam int ON_CLOCK_EDGE = 5;
  localparam int READY_REGULATED = 6;
  localparam int RAMP_FROM_ZERO = 7;
  localparam int RAMP_COMPLETE = 8;
  localparam int PGOOD_IN_ON = 9;
  localparam int RAMP_WITH_DECISIONS = 10;
  localparam int INVARIANTS = 11;

  real vin;
  real dvdd;
  real vref;
  real vout;
  real iout;
  real ivin;
  real load_a;
  real vin_on;
  logic clk;
  logic pd;
  logic ready;
  logic pgood;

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

  wire [WATCHED-1:0] watched = {regulator.out_ok, regulator.uv_ok, regulator.bias_ok, pgood, ready,
                                 regulator.handover, regulator.ramp_en, regulator.bias_en};
  wire [OUTPUTS-1:0] outputs = watched[OUTPUTS-1:0];

  string names [WATCHED] = '{"BIAS_EN", "RAMP_EN", "HANDOVER", "READY", "PGOOD", "BIAS_OK", "UV_OK", "OUT_OK"};
  string invariant_names [INVARIANTS] = '{
    "all outputs low while PD is high",
    "RAMP_EN only with BIAS_EN",
    "HANDOVER only with RAMP_EN",
    "READY only with HANDOVER",
    "no unknown output",
    "outputs change only at a rising clock edge or with PD",
    "READY only with VOUT within 2% of 1.2 V, except while the bench pulls it down",
    "soft-start at zero when RAMP_EN rises",
    "soft-start within 2% of VREF when HANDOVER rises",
    "PGOOD only with HANDOVER",
    "RAMP_EN rises only with BIAS_OK and UV_OK"
  };

  string scenario;
  int checks;
  int failures;
  int rises [WATCHED];
  int falls [WATCHED];
  real first_rise [WATCHED];
  real first_fall [WATCHED];
  bit [INVARIANTS-1:0] broken;
  real first_broken [INVARIANTS];
  real last_clock_edge;
  real last_mark;
  bit in_band;
  bit pulled;
  real band_entry;
  int band_exits;
  real least_margin;
  real vout_at_ready;
  bit band_at_pgood;
  real vin_at_bias_ok;
  real vin_at_uv_ok;
  real vin_at_ramp;
  real vin_at_ready;
  real vref_at_bias_ok;

  // the wake-up that the running case expects
  real plan_from;
  real plan_ramp;
  real plan_handover;
  real plan_ready;
  real plan_decision;

  // clock of 1 MHz, rising at 0.5 us + k us
  initial begin
    clk = 1'b0;
    #(FIRST_EDGE_NS) clk = 1'b1;
    forever #(PERIOD_NS / 2.0) clk = ~clk;
  end

  // resistor load
  always @(vout or load_a) iout = vout * load_a / 1.2;

  // CHECKS

  function automatic real next_edge(input real t);
    return FIRST_EDGE_NS + PERIOD_NS * ($floor((t - FIRST_EDGE_NS) / PERIOD_NS) + 1.0);
  endfunction

  function automatic bit on_edge(input real t);
    real phase;
    phase = t - FIRST_EDGE_NS - PERIOD_NS * $floor((t - FIRST_EDGE_NS) / PERIOD_NS);
    return phase < 1.0 || phase > PERIOD_NS - 1.0;
  endfunction

  // the output band is around 1.2 V, twice the nominal reference, so that a lost VREF does not move it
  function automatic bit regulated(input real v);
    return v >= 2.0 * VREF_V * (1.0 - BAND) && v <= 2.0 * VREF_V * (1.0 + BAND);
  endfunction

  // the edge at which the sequencer's registers answer an asynchronous decision that changed at t
  function automatic real answer_edge(input real t);
    return next_edge(t) + SYNC_STAGES * PERIOD_NS;
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("MISS %s: %s (at %.3f us)", scenario, what, $realtime / 1000.0);
    end
  endtask

  task automatic violate(input int which);
    if (!broken[which]) begin
      broken[which] = 1'b1;
      first_broken[which] = $realtime;
    end
  endtask

  task automatic wait_until(input real t);
    if (t > $realtime) #(t - $realtime);
  endtask

  // the next whole microsecond, half a cycle from the rising edges
  task automatic align();
    wait_until(PERIOD_NS * ($floor($realtime / PERIOD_NS) + 1.0));
  endtask

  task automatic mark();
    last_mark = $realtime;
    for (int i = 0; i < WATCHED; i++) begin
      rises[i] = 0;
      falls[i] = 0;
    end
  endtask

  // one edge, at t or, for a decision that changed on a clock edge, at either of two cycles
  task automatic expect_edge(input int which, input bit rising, input real t, input real t_other);
    string what;
    string verb;
    int count;
    real first;
    verb = rising ? "rose" : "fell";
    count = rising ? rises[which] : falls[which];
    first = rising ? first_rise[which] : first_fall[which];
    if (count == 0)
      what = $sformatf("%s did not %s; expected at %.1f us", names[which], rising ? "rise" : "fall", t / 1000.0);
    else if (count == 1)
      what = $sformatf("%s %s at %.1f us; expected at %.1f us", names[which], verb, first / 1000.0, t / 1000.0);
    else
      what = $sformatf("%s %s %0d times, first at %.1f us; expected once at %.1f us",
                       names[which], verb, count, first / 1000.0, t / 1000.0);
    check(count == 1 && ((first > t - 1.0 && first < t + 1.0) || (first > t_other - 1.0 && first < t_other + 1.0)),
          what);
  endtask

  task automatic expect_rise(input int which, input real t);
    expect_edge(which, 1'b1, t, t);
  endtask

  task automatic expect_fall(input int which, input real t);
    expect_edge(which, 1'b0, t, t);
  endtask

  // an output's answer to a decision that changed at t
  task automatic expect_answer(input int which, input bit rising, input real t);
    expect_edge(which, rising, answer_edge(t), on_edge(t) ? answer_edge(t) - PERIOD_NS : answer_edge(t));
  endtask

  task automatic expect_quiet(input int which);
    real first;
    first = (rises[which] > 0) ? first_rise[which] : first_fall[which];
    if (rises[which] > 0 && falls[which] > 0 && first_fall[which] < first) first = first_fall[which];
    check(rises[which] == 0 && falls[which] == 0,
          $sformatf("%s moved: %0d rising and %0d falling edges, the first at %.1f us",
                    names[which], rises[which], falls[which], first / 1000.0));
  endtask

  // edges of the watched nets since the last mark
  for (genvar i = 0; i < WATCHED; i++) begin : edges
    always @(posedge watched[i]) begin
      if (rises[i] == 0) first_rise[i] = $realtime;
      rises[i]++;
    end
    always @(negedge watched[i]) begin
      if (falls[i] == 0) first_fall[i] = $realtime;
      falls[i]++;
    end
  end

  always @(posedge clk) last_clock_edge = $realtime;

  // state invariants, a picosecond after each clock edge and each PD edge
  always @(posedge clk or pd) begin
    #0.001;
    if ($isunknown(outputs) || $isunknown(pd)) violate(KNOWN);
    if (pd && outputs != '0) violate(LOW_IN_PD);
    if (regulator.ramp_en && !regulator.bias_en) violate(RAMP_WITH_BIAS);
    if (regulator.handover && !regulator.ramp_en) violate(HANDOVER_WITH_RAMP);
    if (ready && !regulator.handover) violate(READY_WITH_HANDOVER);
    if (pgood && !regulator.handover) violate(PGOOD_IN_ON);
  end

  always @(outputs) begin
    if ($realtime != last_clock_edge && pd !== 1'b1) violate(ON_CLOCK_EDGE);
  end

  // regulation while READY is high, and the time it had been regulating when READY rose
  always @(vout or ready) begin
    if (regulated(vout) && !in_band) band_entry = $realtime;
    if (!regulated(vout) && in_band) band_exits++;
    in_band = regulated(vout);
    if (ready === 1'b1 && !in_band && !pulled) violate(READY_REGULATED);
  end

  always @(posedge ready) begin
    vout_at_ready = vout;
    vin_at_ready = vin;
    if (in_band && $realtime - band_entry < least_margin) least_margin = $realtime - band_entry;
  end

  always @(posedge pgood) band_at_pgood = regulated(vout);

  always @(posedge regulator.ramp_en) begin
    vin_at_ramp = vin;
    if (regulator.ss != 0.0) violate(RAMP_FROM_ZERO);
    if (!regulator.bias_ok || !regulator.uv_ok) violate(RAMP_WITH_DECISIONS);
  end

  always @(posedge regulator.bias_ok) begin
    vin_at_bias_ok = vin;
    vref_at_bias_ok = vref;
  end

  always @(posedge regulator.uv_ok) vin_at_uv_ok = vin;

  always @(posedge regulator.handover) begin
    if (regulator.ss < (1.0 - BAND) * vref) violate(RAMP_COMPLETE);
  end

  // CASES

  task automatic start(input string name);
    scenario = name;
    broken = '0;
  endtask

  task automatic finish();
    for (int i = 0; i < INVARIANTS; i++)
      check(!broken[i], $sformatf("broken: %s, first at %.3f us", invariant_names[i], first_broken[i] / 1000.0));
  endtask

  // PD high, output discharged, supply, reference and load for the case; returns on a whole microsecond
  task automatic park(input real vin_level, input real load);
    align();
    pd = 1'b1;
    vin_on = (vin_level > VIN_DIP_V) ? vin_level : VIN_HIGH_V;
    vin = vin_level;
    vref = VREF_V;
    pulled = 1'b0;
    load_a = DISCHARGE_A;
    #(PARK_NS);
    load_a = load;
    align();
  endtask

  // the wake-up from the later of BIAS_OK and UV_OK, each risen once since the mark or high throughout
  task automatic plan_wake();
    plan_decision = -1.0;
    for (int i = BIAS_OK; i <= UV_OK; i++) begin
      check(rises[i] <= 1 && watched[i] === 1'b1,
            $sformatf("the model's %s rose %0d times and is %b at the plan", names[i], rises[i], watched[i]));
      if (rises[i] > 0 && first_rise[i] > plan_decision) plan_decision = first_rise[i];
    end
    if (plan_decision >= 0.0) begin
      check(!on_edge(plan_decision), "the later of BIAS_OK and UV_OK rose on a clock edge, which leaves its cycle open");
      plan_ramp = next_edge(plan_decision) + (SYNC_STAGES - 1 + BIAS_SETTLE) * PERIOD_NS;
    end else begin
      check(1'b0, "neither BIAS_OK nor UV_OK rose for the wake-up");
      plan_ramp = next_edge(plan_from) + (SYNC_STAGES + BIAS_SETTLE) * PERIOD_NS;
    end
    plan_handover = plan_ramp + RAMP_CYCLES * PERIOD_NS;
    plan_ready = plan_handover + READY_DELAY * PERIOD_NS;
  endtask

  // PD release or VIN return now; plans the wake-up from the model's decisions
  task automatic begin_wake(input bit from_pd);
    plan_from = $realtime;
    mark();
    if (from_pd) pd = 1'b0;
    else vin = vin_on;
    wait_until(plan_from + 5.0 * PERIOD_NS + T_BIAS_US * 1000.0);
    if (from_pd) begin
      expect_rise(BIAS_EN, next_edge(plan_from) + (SYNC_STAGES - 1) * PERIOD_NS);
    end else begin
      expect_quiet(BIAS_EN);
      check(regulator.bias_en === 1'b1, "BIAS_EN low while the sequencer waits for the bias");
    end
    check(rises[BIAS_OK] == 1, $sformatf("the model's BIAS_OK rose %0d times after the enable", rises[BIAS_OK]));
    check(rises[UV_OK] == 1, $sformatf("the model's UV_OK rose %0d times after the enable", rises[UV_OK]));
    plan_wake();
  endtask

  function automatic bit planned(input real moment, input real t);
    return moment > last_mark && moment < t;
  endfunction

  // the planned edges from the last mark up to t, and no other; PGOOD comes with HANDOVER, with VOUT within 2%
  task automatic follow_wake(input real t);
    wait_until(t);
    if (planned(plan_ramp, t)) expect_rise(RAMP_EN, plan_ramp);
    else expect_quiet(RAMP_EN);
    if (planned(plan_handover, t)) begin
      expect_rise(HANDOVER, plan_handover);
      expect_rise(PGOOD, plan_handover);
      if (rises[PGOOD] > 0) check(band_at_pgood, "PGOOD rose before VOUT was within 2% of 1.2 V");
    end else begin
      expect_quiet(HANDOVER);
      expect_quiet(PGOOD);
    end
    if (planned(plan_ready, t)) expect_rise(READY, plan_ready);
    else expect_quiet(READY);
    for (int i = BIAS_EN; i <= PGOOD; i++)
      check(falls[i] == 0, $sformatf("%s fell during the wake-up, at %.1f us", names[i], first_fall[i] / 1000.0));
  endtask

  task automatic complete_wake();
    follow_wake(plan_ready + 10.25 * PERIOD_NS);
  endtask

  // READY, PGOOD and VOUT steady
  task automatic hold(input real duration);
    mark();
    #(duration);
    for (int i = BIAS_EN; i <= OUT_OK; i++) expect_quiet(i);
    check(ready === 1'b1, "READY low at the end of the hold");
    check(pgood === 1'b1, "PGOOD low at the end of the hold");
    check(regulated(vout), $sformatf("VOUT %.4f V at the end of the hold, outside 2%% of 1.2 V", vout));
  endtask

  // PD at t, not on an edge; all outputs low a picosecond later, with no clock edge between
  task automatic raise_pd(input real t, input bit [OUTPUTS-1:0] expected);
    wait_until(t);
    check(outputs === expected, $sformatf("outputs %b before PD, expected %b", outputs, expected));
    pd = 1'b1;
    #0.001;
    check(outputs === '0, $sformatf("outputs %b a picosecond after PD rose", outputs));
    mark();
  endtask

  // nothing moves while PD is high; the release starts a fresh wake-up
  task automatic release_pd(input real t);
    wait_until(t);
    for (int i = BIAS_EN; i <= PGOOD; i++) expect_quiet(i);
    begin_wake(1'b1);
  endtask

  // a loss of BIAS_OK now: the outputs that were high fall together at the sequencer's answer
  task automatic expect_restart(input real t_loss, input bit [OUTPUTS-1:0] expected);
    real t_drop;
    check(falls[BIAS_OK] == 1, $sformatf("the model's BIAS_OK fell %0d times", falls[BIAS_OK]));
    t_drop = (falls[BIAS_OK] > 0) ? answer_edge(first_fall[BIAS_OK]) : t_loss;
    expect_quiet(BIAS_EN);
    for (int i = RAMP_EN; i <= PGOOD; i++) begin
      if (expected[i]) expect_fall(i, t_drop);
      else expect_quiet(i);
    end
  endtask

  // VIN below the bias threshold from the next whole microsecond
  task automatic dip_vin(input real duration, input bit [OUTPUTS-1:0] expected);
    real t_dip;
    align();
    check(outputs === expected, $sformatf("outputs %b before the dip, expected %b", outputs, expected));
    t_dip = $realtime;
    vin = VIN_DIP_V;
    mark();
    wait_until(t_dip + 5.0 * PERIOD_NS);
    expect_restart(t_dip, expected);
    mark();
    wait_until(t_dip + duration);
    for (int i = BIAS_EN; i <= PGOOD; i++) expect_quiet(i);
    check(outputs === 5'b00001, $sformatf("outputs %b at the end of the dip, expected only BIAS_EN", outputs));
    begin_wake(1'b0);
  endtask

  task automatic normal_wake(input string name, input real load, input real vin_level);
    start(name);
    park(vin_level, load);
    begin_wake(1'b1);
    complete_wake();
    hold(100000.0);
    $display("%s: RAMP_EN %.1f us, HANDOVER and PGOOD %.1f us, READY %.1f us after PD; VOUT %.4f V",
             name, (plan_ramp - plan_from) / 1000.0, (plan_handover - plan_from) / 1000.0,
             (plan_ready - plan_from) / 1000.0, vout);
    finish();
  endtask

  task automatic bias_withheld();
    start("BIAS_OK withheld");
    park(0.0, LIGHT_A);
    vin_on = VIN_HIGH_V;
    plan_from = $realtime;
    mark();
    pd = 1'b0;
    #(300.0 * PERIOD_NS);
    expect_rise(BIAS_EN, next_edge(plan_from) + (SYNC_STAGES - 1) * PERIOD_NS);
    for (int i = RAMP_EN; i <= OUT_OK; i++) expect_quiet(i);
    check(vout < 0.01, $sformatf("VOUT %.4f V with no input", vout));
    align();
    begin_wake(1'b0);
    complete_wake();
    hold(20000.0);
    finish();
  endtask

  task automatic bias_dropped(input string name, input real cycles_from_ramp);
    bit [OUTPUTS-1:0] outputs_then;
    start(name);
    park(VIN_HIGH_V, LIGHT_A);
    begin_wake(1'b1);
    follow_wake(plan_ramp + cycles_from_ramp * PERIOD_NS);
    outputs_then = outputs;
    dip_vin(20.0 * PERIOD_NS, outputs_then);
    complete_wake();
    hold(20000.0);
    finish();
  endtask

  task automatic pd_in_release();
    start("PD in the OFF release");
    park(VIN_HIGH_V, LIGHT_A);
    plan_from = $realtime;
    mark();
    pd = 1'b0;
    raise_pd(plan_from + 750.0, 5'b00000);
    release_pd(plan_from + 5000.0);
    complete_wake();
    hold(20000.0);
    finish();
  endtask

  task automatic pd_in_state(input string name, input real t_from_ramp, input bit [OUTPUTS-1:0] expected,
                             input real width);
    real t_pd;
    start(name);
    park(VIN_HIGH_V, LIGHT_A);
    begin_wake(1'b1);
    t_pd = plan_ramp + t_from_ramp;
    follow_wake(t_pd);
    raise_pd(t_pd, expected);
    release_pd(t_pd + width);
    complete_wake();
    hold(20000.0);
    finish();
  endtask

  task automatic charged_restart(input string name, input real load, input real vin_level, input real width);
    start(name);
    park(vin_level, load);
    begin_wake(1'b1);
    complete_wake();
    hold(50000.0);
    raise_pd($realtime + 250.0, 5'b11111);
    #(width);
    check(vout > 2.0 * VREF_V * (1.0 - BAND), $sformatf("VOUT %.4f V at the release, not charged", vout));
    release_pd($realtime);
    complete_wake();
    hold(20000.0);
    $display("%s: VOUT %.4f V at READY's return", name, vout_at_ready);
    finish();
  endtask

  // VIN below the bias threshold between two clock edges, so the synchroniser never sees BIAS_OK fall
  task automatic short_dip(input string name, input real t_from_ramp, input real width);
    real t_dip;
    start(name);
    park(VIN_HIGH_V, LIGHT_A);
    begin_wake(1'b1);
    t_dip = plan_ramp + t_from_ramp;
    check(!on_edge(t_dip) && t_dip + width + T_BIAS_US * 1000.0 < next_edge(t_dip),
          "the dip and the bias's return do not fit between two clock edges");
    wait_until(t_dip);
    vin = VIN_DIP_V;
    #(width);
    vin = VIN_HIGH_V;
    complete_wake();
    $display("%s: SS %.4f V, VOUT %.4f V at the end", name, regulator.ss, vout);
    hold(20000.0);
    finish();
  endtask

  // VIN from 0 V at 1 V/ms with PD low; levels change half a model step off its steps and clock edges
  task automatic slow_vin(input string name, input real load);
    start(name);
    park(0.0, load);
    plan_from = $realtime;
    mark();
    pd = 1'b0;
    #(RAMP_STEP_NS / 2.0);
    while (vin < VIN_HIGH_V) begin
      vin = VIN_SLOPE_V_PER_NS * ($realtime - plan_from);
      if (vin > VIN_HIGH_V) vin = VIN_HIGH_V;
      #(RAMP_STEP_NS);
    end
    expect_rise(BIAS_EN, next_edge(plan_from) + (SYNC_STAGES - 1) * PERIOD_NS);
    check(rises[BIAS_OK] == 1, $sformatf("the model's BIAS_OK rose %0d times on the ramp", rises[BIAS_OK]));
    check(rises[UV_OK] == 1, $sformatf("the model's UV_OK rose %0d times on the ramp", rises[UV_OK]));
    check(vin_at_uv_ok >= VIN_UV_RISE_V && vin_at_uv_ok < VIN_UV_RISE_V + 0.001,
          $sformatf("UV_OK rose at VIN %.4f V, not at the rising threshold %.4f V", vin_at_uv_ok, VIN_UV_RISE_V));
    plan_wake();
    complete_wake();
    check(vin_at_ramp >= VIN_UV_RISE_V, $sformatf("RAMP_EN rose at VIN %.4f V, below the lockout", vin_at_ramp));
    hold(20000.0);
    $display("%s: BIAS_OK at VIN %.4f V, UV_OK at %.4f V, RAMP_EN at %.4f V, READY at %.4f V; VOUT %.4f V",
             name, vin_at_bias_ok, vin_at_uv_ok, vin_at_ramp, vin_at_ready, vout);
    finish();
  endtask

  // VREF at 0 V through the release, rising at 10 mV/us after 100 us; then lost for 20 us in ON
  task automatic late_vref(input string name);
    real t_rise;
    real t_loss;
    start(name);
    park(VIN_HIGH_V, LIGHT_A);
    vref = 0.0;
    plan_from = $realtime;
    mark();
    pd = 1'b0;
    #(100.0 * PERIOD_NS);
    expect_rise(BIAS_EN, next_edge(plan_from) + (SYNC_STAGES - 1) * PERIOD_NS);
    check(rises[UV_OK] == 1, $sformatf("the model's UV_OK rose %0d times after the enable", rises[UV_OK]));
    for (int i = RAMP_EN; i <= BIAS_OK; i++) expect_quiet(i);
    check(vout < 0.01, $sformatf("VOUT %.4f V with no reference", vout));

    // the reference arrives
    mark();
    t_rise = $realtime;
    #(RAMP_STEP_NS / 2.0);
    while (vref < VREF_V) begin
      vref = VREF_SLOPE_V_PER_NS * ($realtime - t_rise);
      if (vref > VREF_V) vref = VREF_V;
      #(RAMP_STEP_NS);
    end
    check(rises[BIAS_OK] == 1, $sformatf("the model's BIAS_OK rose %0d times with the reference", rises[BIAS_OK]));
    check(vref_at_bias_ok >= VREF_OK_V && vref_at_bias_ok < VREF_OK_V + 0.002,
          $sformatf("BIAS_OK rose at VREF %.4f V, not at the reference check's %.4f V", vref_at_bias_ok, VREF_OK_V));
    plan_wake();
    complete_wake();
    hold(20000.0);
    $display("%s: BIAS_OK at VREF %.4f V, RAMP_EN %.1f us after the reference started; VOUT %.4f V",
             name, vref_at_bias_ok, (plan_ramp - t_rise) / 1000.0, vout);

    // the reference lost: a restart with a full soft start
    align();
    t_loss = $realtime;
    vref = 0.0;
    mark();
    wait_until(t_loss + 5.0 * PERIOD_NS);
    expect_restart(t_loss, 5'b11111);
    mark();
    wait_until(t_loss + 20.0 * PERIOD_NS);
    for (int i = BIAS_EN; i <= PGOOD; i++) expect_quiet(i);
    check(outputs === 5'b00001, $sformatf("outputs %b without the reference, expected only BIAS_EN", outputs));
    plan_from = $realtime;
    mark();
    vref = VREF_V;
    wait_until(plan_from + 5.0 * PERIOD_NS);
    check(rises[BIAS_OK] == 1, $sformatf("the model's BIAS_OK rose %0d times on the reference's return",
                                         rises[BIAS_OK]));
    plan_wake();
    complete_wake();
    hold(20000.0);
    $display("%s: VOUT %.4f V at READY after the restart", name, vout_at_ready);
    finish();
  endtask

  // VIN at VIN_BROWN_V from the next whole microsecond: READY and PGOOD answer UV_OK, and nothing else moves
  task automatic brown_out(input real width);
    real t_brown;
    real t_back;
    bit [OUTPUTS-1:0] outputs_then;
    bit ready_due;
    align();
    outputs_then = outputs;
    t_brown = $realtime;
    t_back = t_brown + width;
    ready_due = outputs_then[HANDOVER] && plan_ready < t_back;
    check(plan_handover < t_brown || plan_handover > t_back + 5.0 * PERIOD_NS,
          "the brown-out spans HANDOVER's cycle, which the bench does not plan");
    band_exits = 0;
    mark();
    vin = VIN_BROWN_V;
    wait_until(t_back);
    check(falls[UV_OK] == 1, $sformatf("the model's UV_OK fell %0d times in the brown-out", falls[UV_OK]));
    for (int i = BIAS_EN; i <= HANDOVER; i++) expect_quiet(i);
    for (int i = READY; i <= PGOOD; i++) begin
      if (outputs_then[i] && falls[UV_OK] > 0) expect_answer(i, 1'b0, first_fall[UV_OK]);
      else expect_quiet(i);
    end
    expect_quiet(BIAS_OK);
    expect_quiet(OUT_OK);
    mark();
    vin = vin_on;
    wait_until(t_back + 5.0 * PERIOD_NS);
    check(rises[UV_OK] == 1, $sformatf("the model's UV_OK rose %0d times after the brown-out", rises[UV_OK]));
    for (int i = BIAS_EN; i <= HANDOVER; i++) expect_quiet(i);
    if ((outputs_then[READY] || ready_due) && rises[UV_OK] > 0) expect_answer(READY, 1'b1, first_rise[UV_OK]);
    else expect_quiet(READY);
    if (outputs_then[PGOOD] && rises[UV_OK] > 0) expect_answer(PGOOD, 1'b1, first_rise[UV_OK]);
    else expect_quiet(PGOOD);
    check(band_exits == 0, $sformatf("VOUT left 2%% of 1.2 V %0d times in the brown-out", band_exits));
  endtask

  task automatic brown_out_in_on(input string name, input real load);
    start(name);
    park(VIN_HIGH_V, load);
    begin_wake(1'b1);
    complete_wake();
    hold(20000.0);
    brown_out(30.0 * PERIOD_NS);
    hold(20000.0);
    $display("%s: VIN %.4f V for 30 us; VOUT %.4f V at the end", name, VIN_BROWN_V, vout);
    finish();
  endtask

  task automatic brown_out_in_ramp(input string name);
    start(name);
    park(VIN_HIGH_V, HEAVY_A);
    begin_wake(1'b1);
    follow_wake(plan_ramp + 40.0 * PERIOD_NS);
    brown_out(30.0 * PERIOD_NS);
    complete_wake();
    hold(20000.0);
    finish();
  endtask

  task automatic brown_out_across_ready(input string name);
    start(name);
    park(VIN_HIGH_V, HEAVY_A);
    begin_wake(1'b1);
    follow_wake(plan_ready - 20.0 * PERIOD_NS);
    brown_out(50.0 * PERIOD_NS);
    hold(20000.0);
    finish();
  endtask

  // a resistor that the pass device's whole current holds at VOUT_PULL_V: PGOOD answers OUT_OK, READY stays;
  // READY is not held to the band through the pull and the 30 us after it
  task automatic pull_output(input string name, input real load);
    real t_pull;
    real t_release;
    real vout_held;
    real vout_peak;
    start(name);
    park(VIN_HIGH_V, load);
    begin_wake(1'b1);
    complete_wake();
    hold(20000.0);
    align();
    t_pull = $realtime;
    mark();
    pulled = 1'b1;
    load_a = PULL_A;
    wait_until(t_pull + 30.0 * PERIOD_NS);
    vout_held = vout;
    check(vout < VOUT_PG_FALL_V, $sformatf("VOUT %.4f V at the end of the pull, above power-good's threshold", vout));
    check(falls[OUT_OK] == 1, $sformatf("the model's OUT_OK fell %0d times in the pull", falls[OUT_OK]));
    if (falls[OUT_OK] > 0) expect_answer(PGOOD, 1'b0, first_fall[OUT_OK]);
    for (int i = BIAS_EN; i <= READY; i++) expect_quiet(i);
    for (int i = BIAS_OK; i <= UV_OK; i++) expect_quiet(i);
    t_release = $realtime;
    mark();
    load_a = load;
    vout_peak = vout;
    while ($realtime < t_release + 30.0 * PERIOD_NS) begin
      #(STEP_NS);
      if (vout > vout_peak) vout_peak = vout;
    end
    check(rises[OUT_OK] == 1, $sformatf("the model's OUT_OK rose %0d times after the pull", rises[OUT_OK]));
    if (rises[OUT_OK] > 0) expect_answer(PGOOD, 1'b1, first_rise[OUT_OK]);
    for (int i = BIAS_EN; i <= READY; i++) expect_quiet(i);
    for (int i = BIAS_OK; i <= UV_OK; i++) expect_quiet(i);
    check(regulated(vout), $sformatf("VOUT %.4f V 30 us after the pull, outside 2%% of 1.2 V", vout));
    pulled = 1'b0;
    hold(20000.0);
    $display("%s: VOUT %.4f V in the pull, %.4f V at its highest in the 30 us after it", name, vout_held, vout_peak);
    finish();
  endtask

  // Cases start on whole microseconds, half a cycle from the rising edges. The moments of PD and of the short
  // dips are from RAMP_EN's planned edge, which follows the later of the model's BIAS_OK and UV_OK. While the
  // bias takes less than a cycle, a plain wake-up has BIAS_EN at 1.5 us, RAMP_EN at 11.5 us, HANDOVER and PGOOD
  // at 161.5 us and READY at 261.5 us.
  initial begin
    vin = VIN_HIGH_V;
    vin_on = VIN_HIGH_V;
    dvdd = DVDD_V;
    vref = VREF_V;
    load_a = LIGHT_A;
    iout = 0.0;
    pd = 1'b1;
    pulled = 1'b0;
    checks = 0;
    failures = 0;
    least_margin = 1.0e12;
    in_band = 1'b0;
    band_entry = 0.0;
    band_exits = 0;
    last_clock_edge = -1.0;
    mark();
    $display("model: block runs' C_SS_PF %.4g, I_RAMP_UA %.4g, V_STOP_MV %.4g, T_BIAS_US %.4g, BIAS_OK_RISES %0d",
             C_SS_PF, I_RAMP_UA, V_STOP_MV, T_BIAS_US, BIAS_OK_RISES);
    $display("model: block runs' VREF_OK_V %.4g, VIN_UV_RISE_V %.4g, VIN_UV_FALL_V %.4g", VREF_OK_V, VIN_UV_RISE_V,
             VIN_UV_FALL_V);
    $display("model: block runs' VOUT_PG_FALL_V %.4g, VOUT_PG_RISE_V %.4g", VOUT_PG_FALL_V, VOUT_PG_RISE_V);

    start("bench");
    check(VIN_DIP_V < VIN_BIAS_OK_V, "the dip does not reach below the model's bias threshold");
    check(VIN_BROWN_V > VIN_BIAS_OK_V && VIN_BROWN_V - 2.0 * VREF_V * (1.0 + BAND) > HEAVY_A * R_PASS_OHM,
          "the brown-out reaches the bias threshold or the pass device's dropout at 10 mA");
    check((VIN_HIGH_V - VOUT_PULL_V) / R_PASS_OHM > I_PASS_MAX_MA * 1e-3,
          "the pass device's headroom, not its full drive, would set the pulled output");
    check(VREF_OK_V > 0.0 && VREF_OK_V < VREF_V, "the reference check's threshold is not between 0 V and VREF");
    finish();

    normal_wake("normal wake-up, 100 uA, 3.3 V", LIGHT_A, VIN_HIGH_V);
    normal_wake("normal wake-up, 10 mA, 2.7 V", HEAVY_A, VIN_LOW_V);
    bias_withheld();
    bias_dropped("BIAS_OK dropped in RAMP", 60.0);
    bias_dropped("BIAS_OK dropped in ON before READY", RAMP_CYCLES + 40.0);
    bias_dropped("BIAS_OK dropped in ON after READY", RAMP_CYCLES + READY_DELAY + 30.0);
    pd_in_release();
    pd_in_state("PD in BIAS", -2250.0, 5'b00001, 4750.0);
    pd_in_state("PD in RAMP", 74750.0, 5'b00011, 4750.0);
    pd_in_state("PD in ON before READY", 189750.0, 5'b10111, 4750.0);
    pd_in_state("PD in ON after READY", 289750.0, 5'b11111, 4750.0);
    pd_in_state("PD pulse of 0.2 us at the start of the ramp", 1750.0, 5'b00011, 200.0);
    pd_in_state("PD pulse of 0.2 us in the middle of the ramp", 49750.0, 5'b00011, 200.0);
    pd_in_state("PD pulse of 3 us late in the ramp", 139750.0, 5'b00011, 3000.0);
    charged_restart("restart from a charged output, 100 uA, 3.3 V", LIGHT_A, VIN_HIGH_V, 9750.0);
    charged_restart("restart from a charged output, 10 mA, 2.7 V", HEAVY_A, VIN_LOW_V, 750.0);
    short_dip("VIN dip of 0.3 us in the middle of the ramp", 70100.0, 300.0);
    short_dip("VIN dip of 0.3 us late in the ramp", 140100.0, 300.0);
    slow_vin("VIN rising at 1 V/ms through the lockout, 10 mA", HEAVY_A);
    late_vref("VREF late, then lost in ON");
    brown_out_in_on("VIN brown-out in ON after READY, 10 mA", HEAVY_A);
    brown_out_in_on("VIN brown-out in ON after READY, 100 uA", LIGHT_A);
    brown_out_in_ramp("VIN brown-out in RAMP, 10 mA");
    brown_out_across_ready("VIN brown-out across READY's cycle, 10 mA");
    pull_output("VOUT pulled below power-good in ON, 10 mA", HEAVY_A);

    $display("least time from VOUT within 2%% to READY: %.1f us", least_margin / 1000.0);
    $display("%0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
