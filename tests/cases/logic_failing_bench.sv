module logic_bench;
  initial begin
    $display("bench_checks = 4");
    $display("bench_failures = 3");
    $finish;
  end
endmodule
