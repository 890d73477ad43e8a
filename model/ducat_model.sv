`timescale 1ns/1ps

// Real-number model of ducat_analog
//
// The core gives I_P = VT ln(AREA_RATIO)/R1 and I_V = VBE/R2, with R1, R2 and
// VBE as quadratics in temperature and both currents scaled by a quadratic in
// the supply. The PTAT ring runs from PTAT_COPY I_P and the sum ring from
// I_P + I_V, both on one power law of their bias current, and the process
// ring and the wake delay are laws of temperature and supply. Every
// coefficient comes from block runs at the corner, and the sequencer runs on
// the model unchanged, counting its edges over the window.

module ducat_model #(
  parameter real TEMP_C         = 27.0,
  parameter real AREA_RATIO     = 8.0,
  parameter real PTAT_COPY      = 1.86,
  parameter real PTAT_RING_GAIN = 1.0,
  parameter real SUM_RING_GAIN  = 1.0,

  // fit anchor
  parameter real REF_TEMP_C     = -1.0e99,
  parameter real REF_VDD        = -1.0e99,

  // core
  parameter real R1_OHM         = -1.0e99,
  parameter real R1_TC1         = -1.0e99,
  parameter real R1_TC2         = -1.0e99,
  parameter real R2_OHM         = -1.0e99,
  parameter real R2_TC1         = -1.0e99,
  parameter real R2_TC2         = -1.0e99,
  parameter real VBE_V          = -1.0e99,
  parameter real VBE_TC1        = -1.0e99,
  parameter real VBE_TC2        = -1.0e99,
  parameter real IP_VC1         = -1.0e99,
  parameter real IP_VC2         = -1.0e99,
  parameter real IV_VC1         = -1.0e99,
  parameter real IV_VC2         = -1.0e99,

  // temperature rings: f = RING_F_HZ (I / RING_REF_A)^exponent
  parameter real RING_REF_A     = -1.0e99,
  parameter real RING_F_HZ      = -1.0e99,
  parameter real RING_F_TC1     = -1.0e99,
  parameter real RING_F_TC2     = -1.0e99,
  parameter real RING_F_VC1     = -1.0e99,
  parameter real RING_F_VC2     = -1.0e99,
  parameter real RING_EXPONENT  = -1.0e99,
  parameter real RING_EXP_TC1   = -1.0e99,
  parameter real RING_EXP_TC2   = -1.0e99,
  parameter real RING_EXP_VC1   = -1.0e99,
  parameter real RING_EXP_VC2   = -1.0e99,

  // process ring
  parameter real PROC_F_HZ      = -1.0e99,
  parameter real PROC_F_TC1     = -1.0e99,
  parameter real PROC_F_TC2     = -1.0e99,
  parameter real PROC_F_VC1     = -1.0e99,
  parameter real PROC_F_VC2     = -1.0e99,

  // sleep falling to bias_ready
  parameter real WAKE_NS        = -1.0e99,
  parameter real WAKE_TC1       = -1.0e99,
  parameter real WAKE_TC2       = -1.0e99,
  parameter real WAKE_VC1       = -1.0e99,
  parameter real WAKE_VC2       = -1.0e99
) (
  input  real  VDD,
  input  real  VSS,
  input  logic sleep,
  input  logic tring_en,
  input  logic pring_en,
  output logic sum_clk,
  output logic ptat_clk,
  output logic proc_clk,
  output logic bias_ready
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE    = 1.602176634e-19;

  // Block-run parameters
  // A parameter left at its default stops the run, because a typed-in value
  // would no longer follow the transistors.
  function automatic bit unset(input real value);
    return value < -1.0e98;
  endfunction

  initial begin
    if (unset(REF_TEMP_C))    $fatal(1, "ducat_model: REF_TEMP_C is not set");
    if (unset(REF_VDD))       $fatal(1, "ducat_model: REF_VDD is not set");
    if (unset(R1_OHM))        $fatal(1, "ducat_model: R1_OHM is not set");
    if (unset(R1_TC1))        $fatal(1, "ducat_model: R1_TC1 is not set");
    if (unset(R1_TC2))        $fatal(1, "ducat_model: R1_TC2 is not set");
    if (unset(R2_OHM))        $fatal(1, "ducat_model: R2_OHM is not set");
    if (unset(R2_TC1))        $fatal(1, "ducat_model: R2_TC1 is not set");
    if (unset(R2_TC2))        $fatal(1, "ducat_model: R2_TC2 is not set");
    if (unset(VBE_V))         $fatal(1, "ducat_model: VBE_V is not set");
    if (unset(VBE_TC1))       $fatal(1, "ducat_model: VBE_TC1 is not set");
    if (unset(VBE_TC2))       $fatal(1, "ducat_model: VBE_TC2 is not set");
    if (unset(IP_VC1))        $fatal(1, "ducat_model: IP_VC1 is not set");
    if (unset(IP_VC2))        $fatal(1, "ducat_model: IP_VC2 is not set");
    if (unset(IV_VC1))        $fatal(1, "ducat_model: IV_VC1 is not set");
    if (unset(IV_VC2))        $fatal(1, "ducat_model: IV_VC2 is not set");
    if (unset(RING_REF_A))    $fatal(1, "ducat_model: RING_REF_A is not set");
    if (unset(RING_F_HZ))     $fatal(1, "ducat_model: RING_F_HZ is not set");
    if (unset(RING_F_TC1))    $fatal(1, "ducat_model: RING_F_TC1 is not set");
    if (unset(RING_F_TC2))    $fatal(1, "ducat_model: RING_F_TC2 is not set");
    if (unset(RING_F_VC1))    $fatal(1, "ducat_model: RING_F_VC1 is not set");
    if (unset(RING_F_VC2))    $fatal(1, "ducat_model: RING_F_VC2 is not set");
    if (unset(RING_EXPONENT)) $fatal(1, "ducat_model: RING_EXPONENT is not set");
    if (unset(RING_EXP_TC1))  $fatal(1, "ducat_model: RING_EXP_TC1 is not set");
    if (unset(RING_EXP_TC2))  $fatal(1, "ducat_model: RING_EXP_TC2 is not set");
    if (unset(RING_EXP_VC1))  $fatal(1, "ducat_model: RING_EXP_VC1 is not set");
    if (unset(RING_EXP_VC2))  $fatal(1, "ducat_model: RING_EXP_VC2 is not set");
    if (unset(PROC_F_HZ))     $fatal(1, "ducat_model: PROC_F_HZ is not set");
    if (unset(PROC_F_TC1))    $fatal(1, "ducat_model: PROC_F_TC1 is not set");
    if (unset(PROC_F_TC2))    $fatal(1, "ducat_model: PROC_F_TC2 is not set");
    if (unset(PROC_F_VC1))    $fatal(1, "ducat_model: PROC_F_VC1 is not set");
    if (unset(PROC_F_VC2))    $fatal(1, "ducat_model: PROC_F_VC2 is not set");
    if (unset(WAKE_NS))       $fatal(1, "ducat_model: WAKE_NS is not set");
    if (unset(WAKE_TC1))      $fatal(1, "ducat_model: WAKE_TC1 is not set");
    if (unset(WAKE_TC2))      $fatal(1, "ducat_model: WAKE_TC2 is not set");
    if (unset(WAKE_VC1))      $fatal(1, "ducat_model: WAKE_VC1 is not set");
    if (unset(WAKE_VC2))      $fatal(1, "ducat_model: WAKE_VC2 is not set");
  end

  // Present values, for benches to read
  real vt, r1, r2, vbe;
  real i_p_a, i_v_a;
  real f_sum_hz, f_ptat_hz, f_proc_hz;
  real wake_ns;

  function automatic real ring_law(input real current, input real dt, input real dv);
    real exponent;
    if (current <= 0.0)
      return 0.0;
    exponent = RING_EXPONENT + RING_EXP_TC1 * dt + RING_EXP_TC2 * dt * dt
             + RING_EXP_VC1 * dv + RING_EXP_VC2 * dv * dv;
    return RING_F_HZ * $exp(RING_F_TC1 * dt + RING_F_TC2 * dt * dt
                            + RING_F_VC1 * dv + RING_F_VC2 * dv * dv)
           * $pow(current / RING_REF_A, exponent);
  endfunction

  // Operating point of the powered blocks at the present supply
  // The block runs once at time 0 before it waits, so a supply that is set
  // before the model starts is not missed.
  always begin : operating_point
    real dt, dv;
    dt = TEMP_C - REF_TEMP_C;
    dv = (VDD - VSS) - REF_VDD;

    vt  = BOLTZMANN * (TEMP_C + 273.15) / CHARGE;
    r1  = R1_OHM * (1.0 + R1_TC1 * dt + R1_TC2 * dt * dt);
    r2  = R2_OHM * (1.0 + R2_TC1 * dt + R2_TC2 * dt * dt);
    vbe = VBE_V + VBE_TC1 * dt + VBE_TC2 * dt * dt;

    // The replica follower is biased from the core, so a core without PTAT
    // current gives no I_V either.
    i_p_a = vt * $ln(AREA_RATIO) / r1 * (1.0 + IP_VC1 * dv + IP_VC2 * dv * dv);
    i_v_a = i_p_a > 0.0 ? vbe / r2 * (1.0 + IV_VC1 * dv + IV_VC2 * dv * dv) : 0.0;

    f_ptat_hz = PTAT_RING_GAIN * ring_law(PTAT_COPY * i_p_a, dt, dv);
    f_sum_hz  = SUM_RING_GAIN * ring_law(i_p_a + i_v_a, dt, dv);
    f_proc_hz = PROC_F_HZ * $exp(PROC_F_TC1 * dt + PROC_F_TC2 * dt * dt
                                 + PROC_F_VC1 * dv + PROC_F_VC2 * dv * dv);
    wake_ns   = WAKE_NS * $exp(WAKE_TC1 * dt + WAKE_TC2 * dt * dt
                               + WAKE_VC1 * dv + WAKE_VC2 * dv * dv);
    @(VDD or VSS);
  end

  // Wake
  // Each edge of sleep starts a new wake number, so a timer left over from
  // an earlier wake never raises bias_ready.
  int wake_number = 0;

  task automatic wake_timer(input int number);
    #(wake_ns) if (number == wake_number && sleep === 1'b0)
      bias_ready = 1'b1;
  endtask

  initial bias_ready = 1'b0;

  always @(sleep) begin
    wake_number = wake_number + 1;
    bias_ready = 1'b0;
    if (sleep === 1'b0 && i_p_a > 0.0)
      fork
        wake_timer(wake_number);
      join_none
  end

  // Rings
  logic sum_run, ptat_run, proc_run;

  assign sum_run  = tring_en === 1'b1 && sleep === 1'b0 && f_sum_hz > 0.0;
  assign ptat_run = tring_en === 1'b1 && sleep === 1'b0 && f_ptat_hz > 0.0;
  assign proc_run = pring_en === 1'b1 && sleep === 1'b0 && f_proc_hz > 0.0;

  ducat_model_ring sum_ring     (.run(sum_run),  .frequency_hz(f_sum_hz),  .clk(sum_clk));
  ducat_model_ring ptat_ring    (.run(ptat_run), .frequency_hz(f_ptat_hz), .clk(ptat_clk));
  ducat_model_ring process_ring (.run(proc_run), .frequency_hz(f_proc_hz), .clk(proc_clk));

endmodule

// One ring's output while it runs
// Edges are placed on an absolute time line, so the 1 ps time step does not
// build up over a 4096-period window.
module ducat_model_ring (
  input  logic run,
  input  real  frequency_hz,
  output logic clk
);

  logic phase = 1'b0;

  always begin : oscillate
    realtime next_edge;
    wait (run);
    next_edge = $realtime;
    while (run) begin
      next_edge = next_edge + 0.5e9 / frequency_hz;
      #(next_edge - $realtime) phase = run & ~phase;
    end
    phase = 1'b0;
  end

  assign clk = phase & run;

endmodule
