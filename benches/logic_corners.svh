// Model parameter sets for the logic bench's slowest and fastest rings
//
// Written by 'make logic-corners' from model_params.svh, which the model bench
// wrote in its run folders at ss_cold and at ff_hot, with TEMP_C moved to the
// end of the range where the rings run slowest (-40 C) or fastest (125 C).
// They are stimulus for the sequencer's bench only. The model bench never
// reads them and fits its own parameters from block runs on every run, so
// they are written again whenever the rings or the core change. Last written
// on 2026-12-21.

// slowest rings: ss_cold, -40 C
`define DUCAT_SLOW_VDD 1.62
`define DUCAT_SLOW_SET \
  .TEMP_C(-40.0), \
  .REF_TEMP_C(27), \
  .REF_VDD(1.62), \
  .PTAT_COPY(1.86), \
  .R1_OHM(48269.19666), \
  .R2_OHM(752275.2658), \
  .VBE_V(0.686253), \
  .R1_TC1(0.0003560588317), \
  .R1_TC2(1.607408901e-06), \
  .R2_TC1(0.0008950219277), \
  .R2_TC2(2.400147522e-06), \
  .VBE_TC1(-0.001814356775), \
  .VBE_TC2(-7.327871763e-07), \
  .IP_VC1(0.01471631291), \
  .IP_VC2(-0.007148178707), \
  .IV_VC1(0.004161853572), \
  .IV_VC2(-0.002264664768), \
  .RING_REF_A(2.049385773e-06), \
  .RING_F_HZ(3677616.248), \
  .RING_EXPONENT(0.9487834278), \
  .RING_F_TC1(0.001558666959), \
  .RING_F_TC2(-2.680177167e-06), \
  .RING_EXP_TC1(9.898802515e-05), \
  .RING_EXP_TC2(1.790026892e-06), \
  .RING_F_VC1(-0.04964161614), \
  .RING_F_VC2(-0.5101343939), \
  .RING_EXP_VC1(0.1312265138), \
  .RING_EXP_VC2(-0.04760282577), \
  .PROC_F_HZ(18719400), \
  .PROC_F_TC1(0.0006998407915), \
  .PROC_F_TC2(-1.202010558e-06), \
  .PROC_F_VC1(1.46050817), \
  .PROC_F_VC2(-0.8431688982), \
  .WAKE_NS(1494.3), \
  .WAKE_TC1(-0.006498091683), \
  .WAKE_TC2(1.501598078e-05), \
  .WAKE_VC1(-2.392091287), \
  .WAKE_VC2(1.539727651)

// fastest rings: ff_hot, 125 C
`define DUCAT_FAST_VDD 1.98
`define DUCAT_FAST_SET \
  .TEMP_C(125.0), \
  .REF_TEMP_C(27), \
  .REF_VDD(1.98), \
  .PTAT_COPY(1.86), \
  .R1_OHM(38307.24034), \
  .R2_OHM(614644.851), \
  .VBE_V(0.683287), \
  .R1_TC1(0.0004402758327), \
  .R1_TC2(9.092818885e-07), \
  .R2_TC1(0.0009756252764), \
  .R2_TC2(2.348717774e-06), \
  .VBE_TC1(-0.001822654221), \
  .VBE_TC2(-7.129348985e-07), \
  .IP_VC1(0.008137085966), \
  .IP_VC2(-0.004077406911), \
  .IV_VC1(0.00226658605), \
  .IV_VC2(-0.002068837433), \
  .RING_REF_A(2.563157558e-06), \
  .RING_F_HZ(5878672.301), \
  .RING_EXPONENT(1.034238436), \
  .RING_F_TC1(0.000484484013), \
  .RING_F_TC2(-1.484421131e-06), \
  .RING_EXP_TC1(0.0004645717965), \
  .RING_EXP_TC2(3.866507698e-07), \
  .RING_F_VC1(-0.5279115711), \
  .RING_F_VC2(-0.470690573), \
  .RING_EXP_VC1(0.06737038423), \
  .RING_EXP_VC2(-0.1728433029), \
  .PROC_F_HZ(53408100), \
  .PROC_F_TC1(0.000103015363), \
  .PROC_F_TC2(-2.725099971e-07), \
  .PROC_F_VC1(0.7215849833), \
  .PROC_F_VC2(-0.6733586356), \
  .WAKE_NS(517.589), \
  .WAKE_TC1(-0.001933199402), \
  .WAKE_TC2(-5.802992301e-05), \
  .WAKE_VC1(-1.048808308), \
  .WAKE_VC2(0.8441845713)
