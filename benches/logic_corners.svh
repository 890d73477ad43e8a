// Model parameter sets for the logic bench's slowest and fastest rings
//
// Copied from model_params.svh, which the model bench wrote in its run folders
// at ss_cold and at ff_hot (signoff sim of the model bench on 2026-12-20, on
// the analog circuits of commit 4d181b3, PTAT ring on its 2:1 copy), with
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
  .R1_OHM(48706.90618), \
  .R2_OHM(641926.9445), \
  .VBE_V(0.686252), \
  .R1_TC1(0.0003493827787), \
  .R1_TC2(1.659458155e-06), \
  .R2_TC1(0.0008749818805), \
  .R2_TC2(2.338788603e-06), \
  .VBE_TC1(-0.001814286765), \
  .VBE_TC2(-7.33485742e-07), \
  .IP_VC1(0.01432596282), \
  .IP_VC2(-0.006917716902), \
  .IV_VC1(0.004975861227), \
  .IV_VC2(-0.002814891033), \
  .RING_REF_A(2.190829306e-06), \
  .RING_F_HZ(3918175.993), \
  .RING_EXPONENT(0.9495947584), \
  .RING_F_TC1(0.00156548144), \
  .RING_F_TC2(-2.561942312e-06), \
  .RING_EXP_TC1(9.459490034e-05), \
  .RING_EXP_TC2(1.60794937e-06), \
  .RING_F_VC1(-0.03935658274), \
  .RING_F_VC2(-0.5185523631), \
  .RING_EXP_VC1(0.157706864), \
  .RING_EXP_VC2(-0.1398218621), \
  .PROC_F_HZ(18719400), \
  .PROC_F_TC1(0.0006998407915), \
  .PROC_F_TC2(-1.202010558e-06), \
  .PROC_F_VC1(1.46050817), \
  .PROC_F_VC2(-0.8431688982), \
  .WAKE_NS(1524.47), \
  .WAKE_TC1(-0.006635121611), \
  .WAKE_TC2(1.552100036e-05), \
  .WAKE_VC1(-2.457913585), \
  .WAKE_VC2(1.631405251)

// fastest rings: ff_hot, 125 C
`define DUCAT_FAST_VDD 1.98
`define DUCAT_FAST_SET \
  .TEMP_C(125.0), \
  .REF_TEMP_C(27), \
  .REF_VDD(1.98), \
  .PTAT_COPY(2), \
  .R1_OHM(38775.13438), \
  .R2_OHM(522462.5713), \
  .VBE_V(0.683287), \
  .R1_TC1(0.0004098477636), \
  .R1_TC2(1.02306197e-06), \
  .R2_TC1(0.0009623669746), \
  .R2_TC2(2.266646464e-06), \
  .VBE_TC1(-0.00182265697), \
  .VBE_TC2(-7.129551099e-07), \
  .IP_VC1(0.007960310194), \
  .IP_VC2(-0.003949559914), \
  .IV_VC1(0.002729308654), \
  .IV_VC2(-0.002182974929), \
  .RING_REF_A(2.734257746e-06), \
  .RING_F_HZ(6285450.551), \
  .RING_EXPONENT(1.036523187), \
  .RING_F_TC1(0.0005133509388), \
  .RING_F_TC2(-1.464398654e-06), \
  .RING_EXP_TC1(0.0004713621964), \
  .RING_EXP_TC2(1.92768757e-07), \
  .RING_F_VC1(-0.5236468785), \
  .RING_F_VC2(-0.4824986484), \
  .RING_EXP_VC1(0.0778524), \
  .RING_EXP_VC2(-0.1620549794), \
  .PROC_F_HZ(53408100), \
  .PROC_F_TC1(0.000103015363), \
  .PROC_F_TC2(-2.725099971e-07), \
  .PROC_F_VC1(0.7215849833), \
  .PROC_F_VC2(-0.6733586356), \
  .WAKE_NS(517.797), \
  .WAKE_TC1(-0.001960413264), \
  .WAKE_TC2(-5.654253719e-05), \
  .WAKE_VC1(-1.061639416), \
  .WAKE_VC2(0.8896969005)
