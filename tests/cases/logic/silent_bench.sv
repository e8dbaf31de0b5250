module sequencer_bench;
  initial begin
    $display("model: typical parameters; 0 checks, 0 failed");
    $finish;
  end
endmodule
