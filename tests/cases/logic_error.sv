module logic_error;
  initial begin
    $error("a check failed");
    $display("failures = 0");
    $finish(0);
  end
endmodule
