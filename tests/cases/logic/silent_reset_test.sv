module reset_test;
  initial $finish;
endmodule
