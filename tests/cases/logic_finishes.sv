module logic_finishes;
  initial begin
    $display("failures = 2");
    $finish(0);
  end
endmodule
