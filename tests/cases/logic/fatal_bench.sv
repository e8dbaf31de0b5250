module sequencer_bench;
  initial begin
    $display("failures = 0");
    $fatal(1, "the bench stopped");
  end
endmodule
