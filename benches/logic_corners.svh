// Model parameter sets for the logic bench's slowest and fastest rings
//
// Copied from model_params.svh, which the model bench wrote in its run folders
// at ss_cold and at ff_hot (signoff sim of the model bench on 2026-12-21, on
// the analog circuits of commit 77d96e4, PTAT ring on its 2:1 copy and R2 of
// 34 units), with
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
  .PTAT_COPY(2), \
  .R1_OHM(48706.68564), \
  .R2_OHM(744134.5023), \
  .VBE_V(0.686252), \
  .R1_TC1(0.0003495886979), \
  .R1_TC2(1.657304613e-06), \
  .R2_TC1(0.0008224250924), \
  .R2_TC2(2.059514334e-06), \
  .VBE_TC1(-0.001814303713), \
  .VBE_TC2(-7.332991714e-07), \
  .IP_VC1(0.01433847556), \
  .IP_VC2(-0.006987561191), \
  .IV_VC1(0.004789194132), \
  .IV_VC2(-0.002510059818), \
  .RING_REF_A(2.115532855e-06), \
  .RING_F_HZ(3790179.3), \
  .RING_EXPONENT(0.9494310922), \
  .RING_F_TC1(0.001561220144), \
  .RING_F_TC2(-2.622874768e-06), \
  .RING_EXP_TC1(9.625971106e-05), \
  .RING_EXP_TC2(1.694673434e-06), \
  .RING_F_VC1(-0.04477672949), \
  .RING_F_VC2(-0.514091994), \
  .RING_EXP_VC1(0.1532069309), \
  .RING_EXP_VC2(-0.1221949479), \
  .PROC_F_HZ(18719400), \
  .PROC_F_TC1(0.0006998407915), \
  .PROC_F_TC2(-1.202010558e-06), \
  .PROC_F_VC1(1.46050817), \
  .PROC_F_VC2(-0.8431688982), \
  .WAKE_NS(1494.47), \
  .WAKE_TC1(-0.006362072155), \
  .WAKE_TC2(1.480425036e-05), \
  .WAKE_VC1(-2.400414752), \
  .WAKE_VC2(1.625044137)

// fastest rings: ff_hot, 125 C
`define DUCAT_FAST_VDD 1.98
`define DUCAT_FAST_SET \
  .TEMP_C(125.0), \
  .REF_TEMP_C(27), \
  .REF_VDD(1.98), \
  .PTAT_COPY(2), \
  .R1_OHM(38774.99461), \
  .R2_OHM(605431.5321), \
  .VBE_V(0.683287), \
  .R1_TC1(0.0004098735373), \
  .R1_TC2(1.023238103e-06), \
  .R2_TC1(0.0009044006257), \
  .R2_TC2(1.977940111e-06), \
  .VBE_TC1(-0.00182265697), \
  .VBE_TC2(-7.129551099e-07), \
  .IP_VC1(0.007950268567), \
  .IP_VC2(-0.004005173082), \
  .IV_VC1(0.002559721502), \
  .IV_VC2(-0.002324533416), \
  .RING_REF_A(2.641780089e-06), \
  .RING_F_HZ(6065525.114), \
  .RING_EXPONENT(1.035191403), \
  .RING_F_TC1(0.0004987200977), \
  .RING_F_TC2(-1.475032714e-06), \
  .RING_EXP_TC1(0.0004675813832), \
  .RING_EXP_TC2(3.240905525e-07), \
  .RING_F_VC1(-0.5258151776), \
  .RING_F_VC2(-0.4761497962), \
  .RING_EXP_VC1(0.06660779437), \
  .RING_EXP_VC2(-0.1768673248), \
  .PROC_F_HZ(53408100), \
  .PROC_F_TC1(0.000103015363), \
  .PROC_F_TC2(-2.725099971e-07), \
  .PROC_F_VC1(0.7215849833), \
  .PROC_F_VC2(-0.6733586356), \
  .WAKE_NS(517.797), \
  .WAKE_TC1(-0.001920033285), \
  .WAKE_TC2(-5.695457779e-05), \
  .WAKE_VC1(-1.094438138), \
  .WAKE_VC2(0.7074339412)