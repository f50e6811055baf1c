module logic_bench;
  initial begin
    $display("bench_checks = 1");
    $finish;
  end
endmodule
