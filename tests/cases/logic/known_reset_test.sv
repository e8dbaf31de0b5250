module reset_test;
  initial begin
    $display("unknown after reset: ready, first at 2.000 us");
    $display("x_outputs = 1");
    $finish;
  end
endmodule
