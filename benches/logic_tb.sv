`timescale 1ns / 1ps

`include "logic_corners.svh"

// One sequencer on one model, wired as in the macro, with its own clock and
// the checks that compare it with the model's frequencies.
module logic_rig #(
  parameter string NAME           = "rig",
  parameter bit    FAST           = 1'b0,
  parameter real   AREA_RATIO     = 8.0,
  parameter real   PTAT_RING_GAIN = 1.0,
  parameter real   SUM_RING_GAIN  = 1.0
);

  localparam real PERIOD_NS = 125.0;
  localparam real EDGE_NS   = 1.0;
  localparam real VDD       = FAST ? `DUCAT_FAST_VDD : `DUCAT_SLOW_VDD;

  logic        clk = 1'b0;
  logic        clock_on = 1'b1;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic [3:0]  window = 4'd4;

  logic        sum_clk, ptat_clk, proc_clk, bias_ready;
  logic        sleep, tring_en, pring_en;
  logic [12:0] tcode;
  logic [9:0]  pcode;
  logic        ready, error;

  int failures = 0;

  // clk stops at whatever level it has when clock_on falls
  always begin
    #(PERIOD_NS / 2.0);
    if (clock_on)
      clk = ~clk;
  end

  if (FAST) begin : analog
    ducat_model #(
      `DUCAT_FAST_SET,
      .AREA_RATIO     (AREA_RATIO),
      .PTAT_RING_GAIN (PTAT_RING_GAIN),
      .SUM_RING_GAIN  (SUM_RING_GAIN)
    ) model (
      .VDD (VDD), .VSS (0.0),
      .sleep (sleep), .tring_en (tring_en), .pring_en (pring_en),
      .sum_clk (sum_clk), .ptat_clk (ptat_clk), .proc_clk (proc_clk),
      .bias_ready (bias_ready)
    );
  end else begin : analog
    ducat_model #(
      `DUCAT_SLOW_SET,
      .AREA_RATIO     (AREA_RATIO),
      .PTAT_RING_GAIN (PTAT_RING_GAIN),
      .SUM_RING_GAIN  (SUM_RING_GAIN)
    ) model (
      .VDD (VDD), .VSS (0.0),
      .sleep (sleep), .tring_en (tring_en), .pring_en (pring_en),
      .sum_clk (sum_clk), .ptat_clk (ptat_clk), .proc_clk (proc_clk),
      .bias_ready (bias_ready)
    );
  end

  ducat_seq sequencer (
    .clk        (clk),
    .rst_n      (rst_n),
    .en         (en),
    .window     (window),
    .sum_clk    (sum_clk),
    .ptat_clk   (ptat_clk),
    .proc_clk   (proc_clk),
    .bias_ready (bias_ready),
    .tcode      (tcode),
    .pcode      (pcode),
    .ready      (ready),
    .error      (error),
    .sleep      (sleep),
    .tring_en   (tring_en),
    .pring_en   (pring_en)
  );

  function automatic real smaller(real a, real b);
    return a < b ? a : b;
  endfunction

  function automatic real larger(real a, real b);
    return a > b ? a : b;
  endfunction

  // Edge times and model values of the conversion under way
  realtime t_en, t_sleep_fall, t_bias_rise, t_tring_rise, t_tring_fall;
  realtime t_pring_rise, t_ready_rise, t_error_rise, t_bias_sync;
  real     wake_ns;
  real     ratio_min, ratio_max, sum_min, sum_max, ptat_min, proc_min, proc_max;
  int      clk_rises = 0;
  int      sum_rises = 0;

  task automatic forget;
    t_en         = -1.0;
    t_sleep_fall = -1.0;
    t_bias_rise  = -1.0;
    t_bias_sync  = -1.0;
    t_tring_rise = -1.0;
    t_tring_fall = -1.0;
    t_pring_rise = -1.0;
    t_ready_rise = -1.0;
    t_error_rise = -1.0;
    wake_ns      = -1.0;
    ratio_min    = 1.0e30;
    ratio_max    = -1.0;
    sum_min      = 1.0e30;
    sum_max      = -1.0;
    ptat_min     = 1.0e30;
    proc_min     = 1.0e30;
    proc_max     = -1.0;
  endtask

  initial forget();

  always @(posedge clk) clk_rises++;
  always @(posedge sum_clk) sum_rises++;

  always @(negedge sleep)   if (t_sleep_fall < 0.0) t_sleep_fall = $realtime;
  always @(posedge tring_en) if (t_tring_rise < 0.0) t_tring_rise = $realtime;
  always @(negedge tring_en) if (t_tring_fall < 0.0) t_tring_fall = $realtime;
  always @(posedge pring_en) if (t_pring_rise < 0.0) t_pring_rise = $realtime;
  always @(posedge ready)   if (t_ready_rise < 0.0) t_ready_rise = $realtime;
  always @(posedge error)   if (t_error_rise < 0.0) t_error_rise = $realtime;

  always @(posedge bias_ready)
    if (t_bias_rise < 0.0) begin
      t_bias_rise = $realtime;
      wake_ns = analog.model.wake_ns;
    end

  // bias_ready through two flops of our own, cleared while asleep as the
  // sequencer's are. t_bias_sync is the first clk edge that sees it high.
  logic bias_meta = 1'b0, bias_seen = 1'b0;

  always @(posedge clk or posedge sleep)
    if (sleep) begin
      bias_meta <= 1'b0;
      bias_seen <= 1'b0;
    end else begin
      bias_meta <= bias_ready;
      bias_seen <= bias_meta;
    end

  always @(posedge clk)
    if (bias_seen && !sleep && t_bias_sync < 0.0)
      t_bias_sync = $realtime;

  // The ranges hold every value that the model had while its rings ran.
  real ratio;

  always @(posedge sum_clk or posedge ptat_clk)
    if (tring_en && analog.model.f_sum_hz > 0.0) begin
      ratio     = analog.model.f_ptat_hz / analog.model.f_sum_hz;
      ratio_min = smaller(ratio_min, ratio);
      ratio_max = larger(ratio_max, ratio);
      sum_min   = smaller(sum_min, analog.model.f_sum_hz);
      sum_max   = larger(sum_max, analog.model.f_sum_hz);
      ptat_min  = smaller(ptat_min, analog.model.f_ptat_hz);
    end

  always @(posedge proc_clk)
    if (pring_en) begin
      proc_min = smaller(proc_min, analog.model.f_proc_hz);
      proc_max = larger(proc_max, analog.model.f_proc_hz);
    end

  // Checks
  function automatic int clamped(logic [3:0] pins);
    return pins < 4 ? 4 : pins > 12 ? 12 : int'(pins);
  endfunction

  task automatic fail(string label, string what, string expected, string seen);
    $display("FAIL %s %s: %s expected %s, seen %s", NAME, label, what, expected, seen);
    failures++;
  endtask

  task automatic check_bit(string label, string what, logic expected, logic seen);
    if (seen !== expected)
      fail(label, what, $sformatf("%b", expected), $sformatf("%b", seen));
  endtask

  task automatic check_range(string label, string what, real low, real high, real seen);
    if (!(seen >= low && seen <= high))
      fail(label, what, $sformatf("%.3f to %.3f", low, high), $sformatf("%.3f", seen));
  endtask

  task automatic check_code(string label, logic [12:0] old_tcode, logic [9:0] old_pcode);
    if (tcode !== old_tcode)
      fail(label, "tcode", $sformatf("%0d (kept)", old_tcode), $sformatf("%0d", tcode));
    if (pcode !== old_pcode)
      fail(label, "pcode", $sformatf("%0d (kept)", old_pcode), $sformatf("%0d", pcode));
  endtask

  // Control
  task automatic start_up;
    rst_n = 1'b0;
    en = 1'b0;
    clock_on = 1'b1;
    repeat (4) @(posedge clk);
    #(PERIOD_NS / 4.0);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    $display("%s model: sum ring %.4f MHz, PTAT ring %.4f MHz, process ring %.4f MHz, wake %.1f ns",
             NAME, analog.model.f_sum_hz / 1.0e6, analog.model.f_ptat_hz / 1.0e6,
             analog.model.f_proc_hz / 1.0e6, analog.model.wake_ns);
  endtask

  // en rises 40 ns after a clk edge, away from both edges
  task automatic raise_en(logic [3:0] pins);
    window = pins;
    @(posedge clk);
    #40.0;
    forget();
    en = 1'b1;
    t_en = $realtime;
  endtask

  task automatic lower_en;
    @(posedge clk);
    #40.0;
    en = 1'b0;
  endtask

  // Waits, each bounded by a count of clk periods
  task automatic wait_done(int periods);
    for (int count = 0; count < periods && t_ready_rise < 0.0 && t_error_rise < 0.0; count++)
      @(posedge clk);
    #(EDGE_NS);
  endtask

  // A whole conversion from a rising en that was raised at t_en
  task automatic finish(string label, logic [3:0] pins);
    int  width;
    real span, window_ns, expected_low, expected_high, low, high;

    width = clamped(pins);
    wait_done((1 << (width + 3)) + 400);
    label = $sformatf("%s window %0d", label, pins);

    if (t_ready_rise < 0.0)
      fail(label, "ready", "a rise", "none");
    check_bit(label, "ready", 1'b1, ready);
    check_bit(label, "error", 1'b0, error);
    check_bit(label, "sleep at the end", 1'b1, sleep);
    check_bit(label, "tring_en at the end", 1'b0, tring_en);
    check_bit(label, "pring_en at the end", 1'b0, pring_en);
    if (t_bias_rise < 0.0)
      fail(label, "bias_ready", "a rise", "none");
    if (ratio_max < 0.0)
      fail(label, "temperature rings", "running", "no edge");
    if (proc_max < 0.0)
      fail(label, "process ring", "running", "no edge");
    if (t_ready_rise < 0.0 || ratio_max < 0.0 || proc_max < 0.0 || t_bias_rise < 0.0)
      return;

    // codes
    expected_low  = smaller((1 << width) * ratio_min, 8191.0);
    expected_high = smaller((1 << width) * ratio_max, 8191.0);
    check_range(label, "tcode", expected_low - 1.0, expected_high + 1.0, tcode);
    expected_low  = smaller(64.0 * proc_min / 8.0e6, 1023.0);
    expected_high = smaller(64.0 * proc_max / 8.0e6, 1023.0);
    check_range(label, "pcode", expected_low - 1.0, expected_high + 1.0, pcode);

    // Phases in clk periods: the en synchroniser takes 2 to 3, the
    // bias-ready synchroniser and settling 34 to 35, of which the settling
    // is exactly 32 from the synchronised bias_ready. The temperature phase
    // is the window, up to one sum-ring period of start, up to two PTAT
    // periods of closing and 2 to 3 clk periods back. The process phase is
    // 69 clk periods and up to two process-ring periods of closing.
    window_ns = (1 << width) * 1.0e9;
    check_range(label, "en to sleep falling (clk periods)", 2.0, 3.0,
                (t_sleep_fall - t_en) / PERIOD_NS);
    check_range(label, "bias_ready to tring_en (clk periods)", 34.0, 35.0,
                (t_tring_rise - t_bias_rise) / PERIOD_NS);
    if (t_bias_sync < 0.0)
      fail(label, "synchronised bias_ready", "a rise", "none");
    else
      check_range(label, "synchronised bias_ready to tring_en (clk periods)", 31.999, 32.001,
                  (t_tring_rise - t_bias_sync) / PERIOD_NS);
    check_range(label, "temperature phase (clk periods)",
                (window_ns / sum_max) / PERIOD_NS + 2.0,
                ((window_ns + 1.0e9) / sum_min + 2.0e9 / ptat_min) / PERIOD_NS + 3.0,
                (t_tring_fall - t_tring_rise) / PERIOD_NS);
    check_range(label, "tring_en falling to pring_en (clk periods)", 0.0, 0.0,
                (t_pring_rise - t_tring_fall) / PERIOD_NS);
    check_range(label, "process phase (clk periods)", 69.0,
                69.0 + 2.0e9 / proc_min / PERIOD_NS,
                (t_ready_rise - t_pring_rise) / PERIOD_NS);

    // The same bounds from en, with the model's wake delay
    low  = wake_ns + 107.0 * PERIOD_NS + window_ns / sum_max;
    high = wake_ns + 110.0 * PERIOD_NS + (window_ns + 1.0e9) / sum_min
         + 2.0e9 / ptat_min + 2.0e9 / proc_min;
    span = t_ready_rise - t_en;
    check_range(label, "conversion time (us)", low / 1.0e3, high / 1.0e3, span / 1.0e3);

    $display("%s %s: tcode %0d for %.2f, pcode %0d for %.2f, conversion %.3f us within %.3f to %.3f",
             NAME, label, tcode, (1 << width) * ratio_min, pcode, 64.0 * proc_min / 8.0e6,
             span / 1.0e3, low / 1.0e3, high / 1.0e3);
  endtask

  task automatic convert(string label, logic [3:0] pins);
    raise_en(pins);
    finish(label, pins);
    lower_en();
    repeat (2) @(posedge clk);
  endtask

  // Cases
  task automatic case_normal;
    convert("normal", 4'd4);
    convert("normal", 4'd12);
  endtask

  task automatic case_clamp;
    for (int pins = 0; pins < 16; pins++)
      if (pins < 4 || pins > 12)
        convert("clamped", 4'(pins));
  endtask

  task automatic case_dead_core;
    string label = "window 4";

    raise_en(4'd4);
    for (int count = 0; count < 300 && t_error_rise < 0.0; count++)
      @(posedge clk);
    #(EDGE_NS);

    if (t_error_rise < 0.0)
      fail(label, "error", "a rise 130 to 131 clk periods after en", "none in 300 periods");
    else
      check_range(label, "error after en (clk periods)", 130.0, 131.0,
                  (t_error_rise - t_en) / PERIOD_NS);
    check_bit(label, "sleep released", 1'b1, t_sleep_fall >= 0.0);
    check_bit(label, "sleep at the end", 1'b1, sleep);
    check_bit(label, "tring_en at the end", 1'b0, tring_en);
    check_bit(label, "ready", 1'b0, ready);

    lower_en();
    repeat (2) @(posedge clk);
  endtask

  // The time-out counts 2^(W+3) + 64 clk periods from the edge that
  // enables the rings.
  task automatic case_dead_ring(logic [3:0] pins);
    string label = $sformatf("window %0d", pins);
    int    limit = (1 << (clamped(pins) + 3)) + 64;

    raise_en(pins);
    for (int count = 0; count < limit + 600 && t_error_rise < 0.0; count++)
      @(posedge clk);
    #(EDGE_NS);

    if (t_error_rise < 0.0)
      fail(label, "error", $sformatf("a rise %0d clk periods after tring_en", limit),
           $sformatf("none in %0d periods", limit + 600));
    else if (t_tring_rise < 0.0)
      fail(label, "tring_en", "a rise before the error", "none");
    else
      check_range(label, "error after tring_en (clk periods)", limit - 0.001, limit + 0.001,
                  (t_error_rise - t_tring_rise) / PERIOD_NS);
    check_bit(label, "sleep at the end", 1'b1, sleep);
    check_bit(label, "tring_en at the end", 1'b0, tring_en);
    check_bit(label, "pring_en at the end", 1'b0, pring_en);
    check_bit(label, "ready", 1'b0, ready);

    lower_en();
    repeat (2) @(posedge clk);
  endtask

  // Steps a running conversion into a phase and leaves it 40 ns after a clk
  // edge. It returns 0 if the phase was not reached.
  task automatic enter_phase(int phase, int width, output bit reached);
    int count;

    reached = 1'b0;
    for (count = 0; count < 10 && sleep; count++)
      @(posedge clk);
    if (phase >= 1)
      for (count = 0; count < 400 && !bias_ready; count++)
        @(posedge clk);
    if (phase >= 2)
      for (count = 0; count < 60 && !tring_en; count++)
        @(posedge clk);
    if (phase >= 3)
      for (count = 0; count < (1 << (width + 3)) + 100 && !pring_en; count++)
        @(posedge clk);

    case (phase)
      1: repeat (4) @(posedge clk);
      2: repeat ((1 << width) * 1.0e9 / analog.model.f_sum_hz / PERIOD_NS / 2.0) @(posedge clk);
      3: repeat (30) @(posedge clk);
      default: ;
    endcase
    #40.0;

    case (phase)
      0: reached = !sleep && !tring_en && (t_bias_rise < 0.0 || $realtime - t_bias_rise < 2.0 * PERIOD_NS);
      1: reached = bias_ready && !tring_en;
      2: reached = tring_en;
      3: reached = pring_en;
      default: ;
    endcase
  endtask

  task automatic case_abort;
    string       names [4] = '{"wake", "settle", "temperature", "process"};
    string       label;
    logic [12:0] old_tcode;
    logic [9:0]  old_pcode;
    logic        old_ready, old_error;
    bit          reached;
    int          rises;

    convert("before the aborts", 4'd6);

    for (int phase = 0; phase < 4; phase++) begin
      label = $sformatf("en falling in %s", names[phase]);
      old_tcode = tcode;
      old_pcode = pcode;
      raise_en(4'd6);
      enter_phase(phase, 6, reached);
      if (!reached)
        fail(label, "phase", names[phase], "not reached");

      old_ready = ready;
      old_error = error;
      rises = clk_rises;
      en = 1'b0;
      #(EDGE_NS);
      check_bit(label, "sleep at once", 1'b1, sleep);
      check_bit(label, "tring_en at once", 1'b0, tring_en);
      check_bit(label, "pring_en at once", 1'b0, pring_en);
      check_range(label, "clk edges before sleep", 0.0, 0.0, clk_rises - rises);

      repeat (20) @(posedge clk);
      #(EDGE_NS);
      check_code(label, old_tcode, old_pcode);
      check_bit(label, "ready kept", old_ready, ready);
      check_bit(label, "error kept", old_error, error);
      check_bit(label, "sleep kept", 1'b1, sleep);
    end
  endtask

  // en falls 10 ns after a clk edge and clk stops low 100 ns later, so that
  // no clk edge follows the fall.
  task automatic case_clock_stop;
    string       label = "clk stopped 100 ns after en fell";
    logic [12:0] old_tcode;
    logic [9:0]  old_pcode;
    bit          reached;
    int          rises, rings;

    old_tcode = tcode;
    old_pcode = pcode;
    raise_en(4'd6);
    enter_phase(2, 6, reached);
    if (!reached)
      fail(label, "phase", "temperature", "not reached");

    @(posedge clk);
    #10.0;
    rises = clk_rises;
    en = 1'b0;
    #(EDGE_NS);
    check_bit(label, "sleep at once", 1'b1, sleep);
    #(100.0 - EDGE_NS);
    clock_on = 1'b0;

    #1000.0;
    rings = sum_rises;
    #9000.0;
    check_range(label, "clk edges after en fell", 0.0, 0.0, clk_rises - rises);
    check_range(label, "sum-ring edges while stopped", 0.0, 0.0, sum_rises - rings);
    check_bit(label, "sleep", 1'b1, sleep);
    check_bit(label, "tring_en", 1'b0, tring_en);
    check_bit(label, "pring_en", 1'b0, pring_en);
    check_bit(label, "ready kept", 1'b0, ready);
    check_code(label, old_tcode, old_pcode);

    clock_on = 1'b1;
    repeat (4) @(posedge clk);
    convert("after clk restarted", 4'd6);
  endtask

  task automatic case_reenable(int periods);
    string label = $sformatf("re-enabled after %0d clk periods low", periods);
    bit    reached;

    raise_en(4'd6);
    enter_phase(2, 6, reached);
    if (!reached)
      fail(label, "phase", "temperature", "not reached");

    en = 1'b0;
    #(periods * PERIOD_NS);
    forget();
    en = 1'b1;
    t_en = $realtime;
    finish(label, 4'd6);
    lower_en();
    repeat (2) @(posedge clk);
  endtask

  task automatic case_saturate;
    convert("saturating", 4'd12);
  endtask

  task automatic case_burst;
    convert("burst first", 4'd8);
    convert("burst second", 4'd5);
  endtask

endmodule

module logic_tb;

  logic_rig #(.NAME("slow"), .FAST(1'b0)) slow ();
  logic_rig #(.NAME("fast"), .FAST(1'b1)) fast ();
  logic_rig #(.NAME("dead core"), .FAST(1'b0), .AREA_RATIO(1.0)) dead_core ();
  logic_rig #(.NAME("dead PTAT ring"), .FAST(1'b0), .PTAT_RING_GAIN(0.0)) dead_ptat ();
  logic_rig #(.NAME("dead sum ring"), .FAST(1'b1), .SUM_RING_GAIN(0.0)) dead_sum ();
  logic_rig #(.NAME("PTAT ring 2.5 times fast"), .FAST(1'b1), .PTAT_RING_GAIN(2.5)) fast_ptat ();

  function automatic int failures;
    return slow.failures + fast.failures + dead_core.failures
         + dead_ptat.failures + dead_sum.failures + fast_ptat.failures;
  endfunction

  initial begin
    fork
      slow.start_up();
      fast.start_up();
      dead_core.start_up();
      dead_ptat.start_up();
      dead_sum.start_up();
      fast_ptat.start_up();
    join

    slow.case_normal();
    fast.case_normal();
    fast.case_clamp();
    dead_core.case_dead_core();
    dead_ptat.case_dead_ring(4'd4);
    dead_sum.case_dead_ring(4'd4);
    dead_sum.case_dead_ring(4'd12);
    slow.case_abort();
    slow.case_clock_stop();
    slow.case_reenable(1);
    slow.case_reenable(2);
    fast.case_burst();
    fast_ptat.case_saturate();

    $display("failures = %0d", failures());
    $finish(0);
  end

  // A case that hangs past its own bounds ends the run as a failure.
  initial begin
    #100.0e6;
    $display("FAIL bench: still running after 100 ms");
    $display("failures = %0d", failures() + 1);
    $finish(0);
  end

endmodule
