`timescale 1ns / 1ps

module sequencer_bench #(
  // the model's parameters, from the model bench's block runs at the corner
  parameter real VIN_BIAS_OK_V,
  parameter real T_BIAS_US,
  parameter bit  BIAS_OK_RISES,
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

  // 1.2 Ohm across the output while parked, so that each case starts from an empty output
  localparam real DISCHARGE_A = 1.0;
  localparam real PARK_NS = 20000.0;

  // watched nets
  localparam int BIAS_EN = 0;
  localparam int RAMP_EN = 1;
  localparam int HANDOVER = 2;
  localparam int READY = 3;
  localparam int BIAS_OK = 4;
  localparam int WATCHED = 5;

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
  localparam int INVARIANTS = 9;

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

  touna #(
    .VIN_BIAS_OK_V (VIN_BIAS_OK_V),
    .T_BIAS_US     (T_BIAS_US),
    .BIAS_OK_RISES (BIAS_OK_RISES),
    .T_SS_START_US (T_SS_START_US),
    .I_RAMP_UA     (I_RAMP_UA),
    .C_SS_PF       (C_SS_PF),
    .V_STOP_MV     (V_STOP_MV),
    .TAU_FINISH_US (TAU_FINISH_US),
    .F_C_LIGHT_KHZ (F_C_LIGHT_KHZ),
    .F_C_HEAVY_KHZ (F_C_HEAVY_KHZ),
    .PM_LIGHT_DEG  (PM_LIGHT_DEG),
    .PM_HEAVY_DEG  (PM_HEAVY_DEG),
    .ERR_PCT       (ERR_PCT),
    .IQ_UA         (IQ_UA),
    .IPD_UA        (IPD_UA),
    .I_PASS_MAX_MA (I_PASS_MAX_MA),
    .R_PASS_OHM    (R_PASS_OHM),
    .C_OUT_UF      (C_OUT_UF),
    .STEP_NS       (STEP_NS)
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

  wire [WATCHED-1:0] watched = {regulator.bias_ok, ready, regulator.handover, regulator.ramp_en, regulator.bias_en};
  wire [3:0] outputs = watched[3:0];

  string names [WATCHED] = '{"BIAS_EN", "RAMP_EN", "HANDOVER", "READY", "BIAS_OK"};
  string invariant_names [INVARIANTS] = '{
    "all outputs low while PD is high",
    "RAMP_EN only with BIAS_EN",
    "HANDOVER only with RAMP_EN",
    "READY only with HANDOVER",
    "no unknown output",
    "outputs change only at a rising clock edge or with PD",
    "READY only with VOUT within 2% of 2 VREF",
    "soft-start at zero when RAMP_EN rises",
    "soft-start within 2% of VREF when HANDOVER rises"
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
  bit in_band;
  real band_entry;
  real least_margin;
  real vout_at_ready;

  // the wake-up that the running case expects
  real plan_from;
  real plan_ramp;
  real plan_handover;
  real plan_ready;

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

  function automatic bit regulated(input real v);
    return v >= 2.0 * vref * (1.0 - BAND) && v <= 2.0 * vref * (1.0 + BAND);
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
    for (int i = 0; i < WATCHED; i++) begin
      rises[i] = 0;
      falls[i] = 0;
    end
  endtask

  task automatic expect_rise(input int which, input real t);
    string what;
    if (rises[which] == 0)
      what = $sformatf("%s did not rise; expected at %.1f us", names[which], t / 1000.0);
    else if (rises[which] == 1)
      what = $sformatf("%s rose at %.1f us; expected at %.1f us", names[which], first_rise[which] / 1000.0, t / 1000.0);
    else
      what = $sformatf("%s rose %0d times, first at %.1f us; expected once at %.1f us",
                       names[which], rises[which], first_rise[which] / 1000.0, t / 1000.0);
    check(rises[which] == 1 && first_rise[which] > t - 1.0 && first_rise[which] < t + 1.0, what);
  endtask

  task automatic expect_fall(input int which, input real t);
    string what;
    if (falls[which] == 0)
      what = $sformatf("%s did not fall; expected at %.1f us", names[which], t / 1000.0);
    else if (falls[which] == 1)
      what = $sformatf("%s fell at %.1f us; expected at %.1f us", names[which], first_fall[which] / 1000.0, t / 1000.0);
    else
      what = $sformatf("%s fell %0d times, first at %.1f us; expected once at %.1f us",
                       names[which], falls[which], first_fall[which] / 1000.0, t / 1000.0);
    check(falls[which] == 1 && first_fall[which] > t - 1.0 && first_fall[which] < t + 1.0, what);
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
    if (pd && outputs != 4'b0000) violate(LOW_IN_PD);
    if (regulator.ramp_en && !regulator.bias_en) violate(RAMP_WITH_BIAS);
    if (regulator.handover && !regulator.ramp_en) violate(HANDOVER_WITH_RAMP);
    if (ready && !regulator.handover) violate(READY_WITH_HANDOVER);
  end

  always @(outputs) begin
    if ($realtime != last_clock_edge && pd !== 1'b1) violate(ON_CLOCK_EDGE);
  end

  // regulation while READY is high, and the time it had been regulating when READY rose
  always @(vout or ready) begin
    if (regulated(vout) && !in_band) band_entry = $realtime;
    in_band = regulated(vout);
    if (ready === 1'b1 && !in_band) violate(READY_REGULATED);
  end

  always @(posedge ready) begin
    vout_at_ready = vout;
    if (in_band && $realtime - band_entry < least_margin) least_margin = $realtime - band_entry;
  end

  always @(posedge regulator.ramp_en) begin
    if (regulator.ss != 0.0) violate(RAMP_FROM_ZERO);
  end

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

  // PD high, output discharged, supply and load for the case; returns on a whole microsecond
  task automatic park(input real vin_level, input real load);
    align();
    pd = 1'b1;
    vin_on = (vin_level > VIN_DIP_V) ? vin_level : VIN_HIGH_V;
    vin = vin_level;
    load_a = DISCHARGE_A;
    #(PARK_NS);
    load_a = load;
    align();
  endtask

  // PD release or VIN return now; from BIAS_OK, plans the wake-up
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
    if (rises[BIAS_OK] > 0) begin
      check(!on_edge(first_rise[BIAS_OK]), "BIAS_OK rose on a clock edge, which leaves its cycle open");
      plan_ramp = next_edge(first_rise[BIAS_OK]) + (SYNC_STAGES - 1 + BIAS_SETTLE) * PERIOD_NS;
    end else begin
      plan_ramp = next_edge(plan_from) + (SYNC_STAGES + BIAS_SETTLE) * PERIOD_NS;
    end
    plan_handover = plan_ramp + RAMP_CYCLES * PERIOD_NS;
    plan_ready = plan_handover + READY_DELAY * PERIOD_NS;
  endtask

  // the planned edges up to t, and no other
  task automatic follow_wake(input real t);
    wait_until(t);
    if (plan_ramp < t) expect_rise(RAMP_EN, plan_ramp);
    else expect_quiet(RAMP_EN);
    if (plan_handover < t) expect_rise(HANDOVER, plan_handover);
    else expect_quiet(HANDOVER);
    if (plan_ready < t) begin
      expect_rise(READY, plan_ready);
    end else begin
      expect_quiet(READY);
    end
    for (int i = BIAS_EN; i <= READY; i++)
      check(falls[i] == 0, $sformatf("%s fell during the wake-up, at %.1f us", names[i], first_fall[i] / 1000.0));
  endtask

  task automatic complete_wake();
    follow_wake(plan_ready + 10.25 * PERIOD_NS);
  endtask

  // READY and VOUT steady
  task automatic hold(input real duration);
    mark();
    #(duration);
    for (int i = BIAS_EN; i <= BIAS_OK; i++) expect_quiet(i);
    check(ready === 1'b1, "READY low at the end of the hold");
    check(regulated(vout), $sformatf("VOUT %.4f V at the end of the hold, outside 2%% of 2 VREF", vout));
  endtask

  // PD at t, not on an edge; all outputs low a picosecond later, with no clock edge between
  task automatic raise_pd(input real t, input bit [3:0] expected);
    wait_until(t);
    check(outputs === expected, $sformatf("outputs %b before PD, expected %b", outputs, expected));
    pd = 1'b1;
    #0.001;
    check(outputs === 4'b0000, $sformatf("outputs %b a picosecond after PD rose", outputs));
    mark();
  endtask

  // nothing moves while PD is high; the release starts a fresh wake-up
  task automatic release_pd(input real t);
    wait_until(t);
    for (int i = BIAS_EN; i <= READY; i++) expect_quiet(i);
    begin_wake(1'b1);
  endtask

  // VIN below the bias threshold from the next whole microsecond
  task automatic dip_vin(input real duration, input bit [3:0] expected);
    real t_dip;
    real t_drop;
    align();
    check(outputs === expected, $sformatf("outputs %b before the dip, expected %b", outputs, expected));
    t_dip = $realtime;
    vin = VIN_DIP_V;
    mark();
    wait_until(t_dip + 5.0 * PERIOD_NS);
    check(falls[BIAS_OK] == 1, $sformatf("the model's BIAS_OK fell %0d times in the dip", falls[BIAS_OK]));
    t_drop = (falls[BIAS_OK] > 0) ? next_edge(first_fall[BIAS_OK]) + SYNC_STAGES * PERIOD_NS : t_dip;
    expect_quiet(BIAS_EN);
    for (int i = RAMP_EN; i <= READY; i++) begin
      if (expected[i]) expect_fall(i, t_drop);
      else expect_quiet(i);
    end
    mark();
    wait_until(t_dip + duration);
    for (int i = BIAS_EN; i <= READY; i++) expect_quiet(i);
    check(outputs === 4'b0001, $sformatf("outputs %b at the end of the dip, expected only BIAS_EN", outputs));
    begin_wake(1'b0);
  endtask

  task automatic normal_wake(input string name, input real load, input real vin_level);
    start(name);
    park(vin_level, load);
    begin_wake(1'b1);
    complete_wake();
    hold(100000.0);
    $display("%s: RAMP_EN %.1f us, HANDOVER %.1f us, READY %.1f us after PD; VOUT %.4f V",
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
    for (int i = RAMP_EN; i <= BIAS_OK; i++) expect_quiet(i);
    check(vout < 0.01, $sformatf("VOUT %.4f V with no input", vout));
    align();
    begin_wake(1'b0);
    complete_wake();
    hold(20000.0);
    finish();
  endtask

  task automatic bias_dropped(input string name, input real cycles_from_ramp);
    bit [3:0] outputs_then;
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
    raise_pd(plan_from + 750.0, 4'b0000);
    release_pd(plan_from + 5000.0);
    complete_wake();
    hold(20000.0);
    finish();
  endtask

  task automatic pd_in_state(input string name, input real t_from_ramp, input bit [3:0] expected,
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
    raise_pd($realtime + 250.0, 4'b1111);
    #(width);
    check(vout > 2.0 * vref * (1.0 - BAND), $sformatf("VOUT %.4f V at the release, not charged", vout));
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

  // Cases start on whole microseconds, half a cycle from the rising edges. The moments of PD and of the short
  // dips are from RAMP_EN's planned edge, which follows the model's BIAS_OK. While the bias takes less than a
  // cycle, a plain wake-up has BIAS_EN at 1.5 us, RAMP_EN at 11.5 us, HANDOVER at 161.5 us and READY at 261.5 us.
  initial begin
    vin = VIN_HIGH_V;
    vin_on = VIN_HIGH_V;
    dvdd = DVDD_V;
    vref = VREF_V;
    load_a = LIGHT_A;
    iout = 0.0;
    pd = 1'b1;
    checks = 0;
    failures = 0;
    least_margin = 1.0e12;
    in_band = 1'b0;
    band_entry = 0.0;
    last_clock_edge = -1.0;
    mark();
    $display("model: block runs' C_SS_PF %.4g, I_RAMP_UA %.4g, V_STOP_MV %.4g, T_BIAS_US %.4g, BIAS_OK_RISES %0d",
             C_SS_PF, I_RAMP_UA, V_STOP_MV, T_BIAS_US, BIAS_OK_RISES);

    start("bench");
    check(VIN_DIP_V < VIN_BIAS_OK_V, "the dip does not reach below the model's bias threshold");
    finish();

    normal_wake("normal wake-up, 100 uA, 3.3 V", LIGHT_A, VIN_HIGH_V);
    normal_wake("normal wake-up, 10 mA, 2.7 V", HEAVY_A, VIN_LOW_V);
    bias_withheld();
    bias_dropped("BIAS_OK dropped in RAMP", 60.0);
    bias_dropped("BIAS_OK dropped in ON before READY", RAMP_CYCLES + 40.0);
    bias_dropped("BIAS_OK dropped in ON after READY", RAMP_CYCLES + READY_DELAY + 30.0);
    pd_in_release();
    pd_in_state("PD in BIAS", -2250.0, 4'b0001, 4750.0);
    pd_in_state("PD in RAMP", 74750.0, 4'b0011, 4750.0);
    pd_in_state("PD in ON before READY", 189750.0, 4'b0111, 4750.0);
    pd_in_state("PD in ON after READY", 289750.0, 4'b1111, 4750.0);
    pd_in_state("PD pulse of 0.2 us at the start of the ramp", 1750.0, 4'b0011, 200.0);
    pd_in_state("PD pulse of 0.2 us in the middle of the ramp", 49750.0, 4'b0011, 200.0);
    pd_in_state("PD pulse of 3 us late in the ramp", 139750.0, 4'b0011, 3000.0);
    charged_restart("restart from a charged output, 100 uA, 3.3 V", LIGHT_A, VIN_HIGH_V, 9750.0);
    charged_restart("restart from a charged output, 10 mA, 2.7 V", HEAVY_A, VIN_LOW_V, 750.0);
    short_dip("VIN dip of 0.3 us in the middle of the ramp", 70100.0, 300.0);
    short_dip("VIN dip of 0.3 us late in the ramp", 140100.0, 300.0);

    $display("least time from VOUT within 2%% to READY: %.1f us", least_margin / 1000.0);
    $display("%0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
