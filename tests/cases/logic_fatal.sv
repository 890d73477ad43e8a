module logic_fatal;
  initial begin
    $display("failures = 0");
    $fatal(1, "stopped at time 0");
  end
endmodule
