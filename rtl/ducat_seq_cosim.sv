`timescale 1ns / 1ps

// Single-vector wrapper of ducat_seq for co-simulation under ngspice d_cosim
module ducat_seq_cosim (
  input  logic [10:0] inputs,
  output logic [27:0] outputs
);

  // inputs  {clk, rst_n, en, window[3:0], sum_clk, ptat_clk, proc_clk, bias_ready}
  // outputs {sleep, tring_en, pring_en, ready, error, tcode[12:0], pcode[9:0]}
  ducat_seq sequencer (
    .clk        (inputs[10]),
    .rst_n      (inputs[9]),
    .en         (inputs[8]),
    .window     (inputs[7:4]),
    .sum_clk    (inputs[3]),
    .ptat_clk   (inputs[2]),
    .proc_clk   (inputs[1]),
    .bias_ready (inputs[0]),
    .sleep      (outputs[27]),
    .tring_en   (outputs[26]),
    .pring_en   (outputs[25]),
    .ready      (outputs[24]),
    .error      (outputs[23]),
    .tcode      (outputs[22:10]),
    .pcode      (outputs[9:0])
  );

endmodule
