module sequencer_bench;
  initial begin
    $display("MISS normal wake-up: READY rose at 260.5 us; expected at 261.5 us (at 293.750 us)");
    $display("MISS PD in RAMP: RAMP_EN did not rise; expected at 11.5 us (at 293.750 us)");
    $display("failures = 2");
    $finish;
  end
endmodule
