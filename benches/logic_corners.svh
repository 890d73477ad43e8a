// Model parameter sets for the logic bench's slowest and fastest rings
//
// Copied from model_params.svh, which the model bench wrote in its run folders
// at ss_cold and at ff_hot (signoff sim of the model bench on 2026-12-21, on
// the analog circuits of commit 4a1b794, PTAT ring on 1.86 units of the I_P
// copy and R2 of 34 units), with
// TEMP_C moved to the end of the range where the rings run slowest (-40 C) or
// fastest (125 C). They are stimulus for the sequencer's bench only. The model
// bench never reads them and fits its own parameters from block runs on every
// run, so these sets are copied again from that bench whenever the rings or
// the core change.

// slowest rings: ss_cold, -40 C
`define DUCAT_SLOW_VDD 1.62
`define DUCAT_SLOW_SET \
  .TEMP_C(-40.0), \
  .REF_TEMP_C(27), \
  .REF_VDD(1.62), \
  .PTAT_COPY(1.86), \
  .R1_OHM(48269.89536), \
  .R2_OHM(752285.6084), \
  .VBE_V(0.686252), \
  .R1_TC1(0.0003547394802), \
  .R1_TC2(1.621570981e-06), \
  .R2_TC1(0.0008948032124), \
  .R2_TC2(2.401442787e-06), \
  .VBE_TC1(-0.001814303713), \
  .VBE_TC2(-7.332991714e-07), \
  .IP_VC1(0.01470312291), \
  .IP_VC2(-0.007073820906), \
  .IV_VC1(0.004239189484), \
  .IV_VC2(-0.00235565098), \
  .RING_REF_A(2.049355771e-06), \
  .RING_F_HZ(3677605.074), \
  .RING_EXPONENT(0.951435711), \
  .RING_F_TC1(0.001558906256), \
  .RING_F_TC2(-2.686717123e-06), \
  .RING_EXP_TC1(0.0001133634894), \
  .RING_EXP_TC2(1.319522149e-06), \
  .RING_F_VC1(-0.04975481613), \
  .RING_F_VC2(-0.5100342079), \
  .RING_EXP_VC1(0.1444275124), \
  .RING_EXP_VC2(-0.1078084041), \
  .PROC_F_HZ(18719400), \
  .PROC_F_TC1(0.0006998407915), \
  .PROC_F_TC2(-1.202010558e-06), \
  .PROC_F_VC1(1.46050817), \
  .PROC_F_VC2(-0.8431688982), \
  .WAKE_NS(1494.51), \
  .WAKE_TC1(-0.006526943621), \
  .WAKE_TC2(1.477845912e-05), \
  .WAKE_VC1(-2.422811003), \
  .WAKE_VC2(1.58977759)

// fastest rings: ff_hot, 125 C
`define DUCAT_FAST_VDD 1.98
`define DUCAT_FAST_SET \
  .TEMP_C(125.0), \
  .REF_TEMP_C(27), \
  .REF_VDD(1.98), \
  .PTAT_COPY(1.86), \
  .R1_OHM(38307.6804), \
  .R2_OHM(614646.9912), \
  .VBE_V(0.683287), \
  .R1_TC1(0.0004402313323), \
  .R1_TC2(9.09319984e-07), \
  .R2_TC1(0.0009756554841), \
  .R2_TC2(2.348882423e-06), \
  .VBE_TC1(-0.00182265697), \
  .VBE_TC2(-7.129551099e-07), \
  .IP_VC1(0.008126542607), \
  .IP_VC2(-0.004136547284), \
  .IV_VC1(0.002255040654), \
  .IV_VC2(-0.002133029571), \
  .RING_REF_A(2.563132647e-06), \
  .RING_F_HZ(5878621.905), \
  .RING_EXPONENT(1.034527283), \
  .RING_F_TC1(0.0004845101407), \
  .RING_F_TC2(-1.484594863e-06), \
  .RING_EXP_TC1(0.000463985695), \
  .RING_EXP_TC2(3.619633091e-07), \
  .RING_F_VC1(-0.5280222534), \
  .RING_F_VC2(-0.4712391382), \
  .RING_EXP_VC1(0.05648437653), \
  .RING_EXP_VC2(-0.1994654585), \
  .PROC_F_HZ(53408100), \
  .PROC_F_TC1(0.000103015363), \
  .PROC_F_TC2(-2.725099971e-07), \
  .PROC_F_VC1(0.7215849833), \
  .PROC_F_VC2(-0.6733586356), \
  .WAKE_NS(515.259), \
  .WAKE_TC1(-0.002030134556), \
  .WAKE_TC2(-5.742905804e-05), \
  .WAKE_VC1(-1.057666238), \
  .WAKE_VC2(0.8016405857)
