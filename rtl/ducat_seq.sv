// Ducat conversion sequencer
//
// On a rising en the sequencer wakes the analog side, waits for bias_ready
// and then 32 more clk periods for the bias to settle, and counts the PTAT
// ring over 2^window sum-ring periods and the process ring over 64 clk
// periods. Each counter runs on its own ring clock behind a gate that is
// synchronised into that domain, and reports back to clk through a second
// synchroniser once the gate has closed. The codes are then latched, ready
// rises and the macro goes back to sleep, while a low en puts it to sleep at
// once without clk.

module ducat_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [3:0]  window,
  input  logic        sum_clk,
  input  logic        ptat_clk,
  input  logic        proc_clk,
  input  logic        bias_ready,
  output logic [12:0] tcode,
  output logic [9:0]  pcode,
  output logic        ready,
  output logic        error,
  output logic        sleep,
  output logic        tring_en,
  output logic        pring_en
);

  // bias_ready only says that I_P has passed I_V/4. At ss_cold and 125 C it
  // rises 1.11 us after en, while the drawn core alone needs 3.63 us from its
  // supply edge to come within 1 % of its final PTAT current, so the rings
  // must wait about 2.5 us plus the synchroniser. 32 clk periods (4 us) leave
  // margin over that.
  localparam int SETTLE_PERIODS = 32;

  typedef enum logic [2:0] {
    IDLE,
    WAKE,
    SETTLE,
    TEMPERATURE,
    PROCESS,
    DONE
  } state_t;

  // A low en clears the conversion state asynchronously, so that a clock
  // stopped right after en falls still leaves the macro asleep. Its release
  // is safe because nothing leaves IDLE before the en synchroniser has seen
  // two clk edges. Codes, ready and error are kept and see rst_n only.
  logic clear_n;
  assign clear_n = rst_n & en;

  state_t      state;
  logic [15:0] timer;
  logic [3:0]  window_q;
  logic [11:0] window_mask;
  logic        arm;
  logic        process_gate;
  logic        sleep_q, tring_en_q, pring_en_q;

  logic en_meta, en_sync;
  logic bias_meta, bias_sync;
  logic window_closed_meta, window_closed_sync;
  logic ptat_closed_meta, ptat_closed_sync;
  logic process_closed_meta, process_closed_sync;

  logic        window_gate, window_closed;
  logic [11:0] window_count;
  logic        ptat_meta, ptat_gate, ptat_closed;
  logic [12:0] ptat_count;
  logic        process_meta, process_gate_sync, process_closed;
  logic [9:0]  process_count;

  // Synchronisers into clk
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      en_meta             <= 1'b0;
      en_sync             <= 1'b0;
      bias_meta           <= 1'b0;
      bias_sync           <= 1'b0;
      window_closed_meta  <= 1'b0;
      window_closed_sync  <= 1'b0;
      ptat_closed_meta    <= 1'b0;
      ptat_closed_sync    <= 1'b0;
      process_closed_meta <= 1'b0;
      process_closed_sync <= 1'b0;
    end else begin
      en_meta             <= 1'b1;
      en_sync             <= en_meta;
      bias_meta           <= bias_ready;
      bias_sync           <= bias_meta;
      window_closed_meta  <= window_closed;
      window_closed_sync  <= window_closed_meta;
      ptat_closed_meta    <= ptat_closed;
      ptat_closed_sync    <= ptat_closed_meta;
      process_closed_meta <= process_closed;
      process_closed_sync <= process_closed_meta;
    end

  // Window clamp
  logic [3:0] window_clamped;
  always_comb
    if (window < 4'd4)
      window_clamped = 4'd4;
    else if (window > 4'd12)
      window_clamped = 4'd12;
    else
      window_clamped = window;

  assign window_mask = 12'((13'd1 << window_q) - 13'd1);

  // The temperature time-out is 2^(window+3) + 64 periods. The timer counts up
  // from zero, so the first value with bit window+3 and the six low bits set
  // is exactly 2^(window+3) + 63.
  logic temperature_timeout;
  assign temperature_timeout = timer[window_q + 4'd3] & (&timer[5:0]);

  // Sequence events
  logic start, bias_timeout, temperature_done, temperature_expired;
  logic process_done, process_timeout;
  assign start            = state == IDLE && en_sync;
  assign bias_timeout     = state == WAKE && !bias_sync && timer == 16'd127;
  assign temperature_done = window_closed_sync && ptat_closed_sync;
  assign temperature_expired =
    state == TEMPERATURE && !temperature_done && temperature_timeout;
  assign process_done     = state == PROCESS && process_closed_sync;
  assign process_timeout  = state == PROCESS && !process_closed_sync && timer[7];

  // Sequence
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      state        <= IDLE;
      timer        <= '0;
      window_q     <= 4'd4;
      sleep_q      <= 1'b1;
      tring_en_q   <= 1'b0;
      pring_en_q   <= 1'b0;
      arm          <= 1'b0;
      process_gate <= 1'b0;
    end else begin
      if (state != IDLE && state != DONE)
        timer <= timer + 16'd1;

      case (state)
        IDLE:
          if (start) begin
            state    <= WAKE;
            timer    <= '0;
            window_q <= window_clamped;
            sleep_q  <= 1'b0;
          end

        WAKE:
          if (bias_sync) begin
            state <= SETTLE;
            timer <= '0;
          end else if (bias_timeout) begin
            state   <= DONE;
            sleep_q <= 1'b1;
          end

        SETTLE:
          if (timer == 16'(SETTLE_PERIODS - 1)) begin
            state      <= TEMPERATURE;
            timer      <= '0;
            tring_en_q <= 1'b1;
            arm        <= 1'b1;
          end

        TEMPERATURE:
          if (temperature_done) begin
            state      <= PROCESS;
            timer      <= '0;
            tring_en_q <= 1'b0;
            pring_en_q <= 1'b1;
          end else if (temperature_timeout) begin
            state      <= DONE;
            tring_en_q <= 1'b0;
            sleep_q    <= 1'b1;
          end

        // The gate opens two clk periods after the ring starts, to skip its
        // first irregular periods, and stays open for exactly 64 periods.
        PROCESS: begin
          if (timer == 16'd1)
            process_gate <= 1'b1;
          else if (timer == 16'd65)
            process_gate <= 1'b0;

          if (process_done || process_timeout) begin
            state      <= DONE;
            pring_en_q <= 1'b0;
            sleep_q    <= 1'b1;
          end
        end

        // Counters are cleared one period after their rings stop, so that
        // the codes are taken from settled counts.
        DONE:
          arm <= 1'b0;

        default: ;
      endcase
    end

  // The power controls are also forced by clear_n directly, so that they are
  // defined while en or rst_n is low even before a clk edge has arrived.
  assign sleep    = sleep_q | ~clear_n;
  assign tring_en = tring_en_q & clear_n;
  assign pring_en = pring_en_q & clear_n;

  // Codes and flags
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tcode <= '0;
      pcode <= '0;
      ready <= 1'b0;
      error <= 1'b0;
    end else if (start) begin
      ready <= 1'b0;
      error <= 1'b0;
    end else if (bias_timeout || temperature_expired || process_timeout) begin
      error <= 1'b1;
    end else if (process_done) begin
      tcode <= ptat_count;
      pcode <= process_count;
      ready <= 1'b1;
    end

  // The ring-domain flops are held cleared by arm. It rises only while the
  // rings are still stopped, so its release needs no synchroniser there.

  // Window counter on the sum ring
  always_ff @(posedge sum_clk or negedge arm)
    if (!arm) begin
      window_gate   <= 1'b0;
      window_closed <= 1'b0;
      window_count  <= '0;
    end else if (!window_closed) begin
      if (window_gate)
        window_count <= window_count + 12'd1;

      if (window_gate && &(window_count | ~window_mask)) begin
        window_gate   <= 1'b0;
        window_closed <= 1'b1;
      end else begin
        window_gate <= 1'b1;
      end
    end

  // PTAT counter
  always_ff @(posedge ptat_clk or negedge arm)
    if (!arm) begin
      ptat_meta   <= 1'b0;
      ptat_gate   <= 1'b0;
      ptat_closed <= 1'b0;
      ptat_count  <= '0;
    end else begin
      ptat_meta <= window_gate;
      ptat_gate <= ptat_meta;

      if (ptat_gate && !ptat_meta)
        ptat_closed <= 1'b1;

      if (ptat_gate && !(&ptat_count))
        ptat_count <= ptat_count + 13'd1;
    end

  // Process counter
  always_ff @(posedge proc_clk or negedge arm)
    if (!arm) begin
      process_meta      <= 1'b0;
      process_gate_sync <= 1'b0;
      process_closed    <= 1'b0;
      process_count     <= '0;
    end else begin
      process_meta      <= process_gate;
      process_gate_sync <= process_meta;

      if (process_gate_sync && !process_meta)
        process_closed <= 1'b1;

      if (process_gate_sync && !(&process_count))
        process_count <= process_count + 10'd1;
    end

endmodule
