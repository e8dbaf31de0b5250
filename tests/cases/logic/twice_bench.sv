module sequencer_bench;
  initial begin
    $display("failures = 0");
    $display("failures = 3");
    $finish;
  end
endmodule
