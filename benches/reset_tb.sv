`timescale 1ns / 1ps

// Reset test of ducat_seq alone. Its ring and bias-ready inputs are held low,
// as the isolation cells of ducat_analog hold them while the macro is asleep.
module reset_tb;

  localparam real HALF_PERIOD_NS = 62.5;
  localparam real RESET_NS = 200.0;
  localparam real HOLD_NS = 1000.0;

  localparam logic [3:0] EN_VALUES = 4'bzx10;

  function automatic logic [3:0] window_value(int index);
    if (index < 16)
      return 4'(index);
    else if (index == 16)
      return 4'bxxxx;
    else
      return 4'bzzzz;
  endfunction

  function automatic string level_name(logic value);
    return value === 1'bx ? "x" : value === 1'bz ? "z" : value ? "1" : "0";
  endfunction

  function automatic int unknown_bits(logic [27:0] bits);
    int count = 0;
    foreach (bits[i])
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
        count++;
    return count;
  endfunction

  logic rst_n = 1'b1;
  logic free_clk = 1'b0;
  int   unknowns = 0;
  int   cases = 0;

  always #(HALF_PERIOD_NS) free_clk = ~free_clk;

  initial #(RESET_NS) rst_n = 1'b0;

  // Every case has its own sequencer, so that each starts from unknown flops
  // as at power-on.
  for (genvar en_index = 0; en_index < 4; en_index++) begin : en_case
    for (genvar window_index = 0; window_index < 18; window_index++) begin : window_case
      for (genvar clock_index = 0; clock_index < 2; clock_index++) begin : clock_case

        wire        clk = clock_index == 0 ? free_clk : 1'b0;
        wire        en = EN_VALUES[en_index];
        wire [3:0]  window = window_value(window_index);
        wire [12:0] tcode;
        wire [9:0]  pcode;
        wire        ready, error, sleep, tring_en, pring_en;

        ducat_seq sequencer (
          .clk        (clk),
          .rst_n      (rst_n),
          .en         (en),
          .window     (window),
          .sum_clk    (1'b0),
          .ptat_clk   (1'b0),
          .proc_clk   (1'b0),
          .bias_ready (1'b0),
          .tcode      (tcode),
          .pcode      (pcode),
          .ready      (ready),
          .error      (error),
          .sleep      (sleep),
          .tring_en   (tring_en),
          .pring_en   (pring_en)
        );

        // Outputs just after reset falls and after eight clk periods in reset
        initial begin : check
          logic [27:0] early, late, either;
          int count;

          #(RESET_NS + 1.0);
          early = {tcode, pcode, ready, error, sleep, tring_en, pring_en};
          #(HOLD_NS);
          late = {tcode, pcode, ready, error, sleep, tring_en, pring_en};

          foreach (either[i])
            either[i] = (early[i] === 1'b0 || early[i] === 1'b1) ? late[i] : 1'bx;
          count = unknown_bits(either);
          cases++;
          if (count > 0) begin
            $display("en %s window %b clk %s: %0d output bits unknown (just after reset %b, later %b)",
                     level_name(en), window, clock_index == 0 ? "running" : "stopped",
                     count, early, late);
            unknowns += count;
          end
        end

      end
    end
  end

  initial begin
    #(RESET_NS + HOLD_NS + 100.0);
    $display("cases = %0d", cases);
    $display("unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
