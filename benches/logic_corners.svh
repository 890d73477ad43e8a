// Model parameter sets for the logic bench's slowest and fastest rings
//
// Copied from model_params.svh, which the model bench wrote in its run folders
// at ss_cold and at ff_hot (signoff sim of the model bench on 2026-12-20, on
// the circuits of commit 293ab97), with TEMP_C moved to the end of the range
// where the rings run slowest (-40 C) or fastest (125 C). They are stimulus
// for the sequencer's bench only. The model bench never reads them and fits
// its own parameters from block runs on every run, so these sets are copied
// again from that bench whenever the rings or the core change.

// slowest rings: ss_cold, -40 C
`define DUCAT_SLOW_VDD 1.62
`define DUCAT_SLOW_SET \
  .TEMP_C(-40.0), \
  .REF_TEMP_C(27), \
  .REF_VDD(1.62), \
  .R1_OHM(48704.70085), \
  .R2_OHM(641950.964), \
  .VBE_V(0.686252), \
  .R1_TC1(0.0003499681732), \
  .R1_TC2(1.648209802e-06), \
  .R2_TC1(0.0008756054972), \
  .R2_TC2(2.345811723e-06), \
  .VBE_TC1(-0.001814317912), \
  .VBE_TC2(-7.330923895e-07), \
  .IP_VC1(0.0141869661), \
  .IP_VC2(-0.006707785391), \
  .IV_VC1(0.005118962612), \
  .IV_VC2(-0.003031534542), \
  .RING_REF_A(1.549188895e-06), \
  .RING_F_HZ(2816398.208), \
  .RING_EXPONENT(0.9527613731), \
  .RING_F_TC1(0.001517433465), \
  .RING_F_TC2(-3.044228153e-06), \
  .RING_EXP_TC1(0.0001418226873), \
  .RING_EXP_TC2(1.441102349e-06), \
  .RING_F_VC1(-0.08838426992), \
  .RING_F_VC2(-0.4793820305), \
  .RING_EXP_VC1(0.1418123898), \
  .RING_EXP_VC2(-0.1139707156), \
  .PROC_F_HZ(18719400), \
  .PROC_F_TC1(0.0006998407915), \
  .PROC_F_TC2(-1.202010558e-06), \
  .PROC_F_VC1(1.46050817), \
  .PROC_F_VC2(-0.8431688982), \
  .WAKE_NS(1354.15), \
  .WAKE_TC1(-0.008046712806), \
  .WAKE_TC2(2.837516581e-05), \
  .WAKE_VC1(-2.666526242), \
  .WAKE_VC2(2.113315112)

// fastest rings: ff_hot, 125 C
`define DUCAT_FAST_VDD 1.98
`define DUCAT_FAST_SET \
  .TEMP_C(125.0), \
  .REF_TEMP_C(27), \
  .REF_VDD(1.98), \
  .R1_OHM(38774.29577), \
  .R2_OHM(522470.5612), \
  .VBE_V(0.683287), \
  .R1_TC1(0.0004096099518), \
  .R1_TC2(1.018492305e-06), \
  .R2_TC1(0.0009630202039), \
  .R2_TC2(2.277002434e-06), \
  .VBE_TC1(-0.001822654221), \
  .VBE_TC2(-7.129348985e-07), \
  .IP_VC1(0.007870023262), \
  .IP_VC2(-0.004116353699), \
  .IV_VC1(0.002761210515), \
  .IV_VC2(-0.002124008088), \
  .RING_REF_A(1.933436689e-06), \
  .RING_F_HZ(4398110.022), \
  .RING_EXPONENT(1.030107096), \
  .RING_F_TC1(0.0003649829843), \
  .RING_F_TC2(-1.497537186e-06), \
  .RING_EXP_TC1(0.0004203112406), \
  .RING_EXP_TC2(1.45659909e-08), \
  .RING_F_VC1(-0.5431878582), \
  .RING_F_VC2(-0.4224117351), \
  .RING_EXP_VC1(0.05393783189), \
  .RING_EXP_VC2(-0.1800286242), \
  .PROC_F_HZ(53408100), \
  .PROC_F_TC1(0.000103015363), \
  .PROC_F_TC2(-2.725099971e-07), \
  .PROC_F_VC1(0.7215849833), \
  .PROC_F_VC2(-0.6733586356), \
  .WAKE_NS(473.32), \
  .WAKE_TC1(-0.001798911961), \
  .WAKE_TC2(-6.12318348e-05), \
  .WAKE_VC1(-1.114160148), \
  .WAKE_VC2(0.7775997938)
