// SAR control for d_cosim

`timescale 1ns / 1ps

module sar_logic_cosim (
    input  logic [4:0]  inputs,
    output logic [25:0] controls,
    output logic [24:0] results
);

  // The ngspice shim shifts a 32-bit integer, so no port may be wider than 32 bits.
  logic [50:0] outputs;

  assign controls = outputs[50:25];
  assign results  = outputs[24:0];

  sar_logic logic_core (
      .clk     (inputs[4]),
      .rst_n   (inputs[3]),
      .enable  (inputs[2]),
      .ready   (inputs[1]),
      .decision(inputs[0]),
      .sample  (outputs[50]),
      .boost   (outputs[49]),
      .hold    (outputs[48]),
      .cmp_clk (outputs[47]),
      .ref_p   (outputs[46:38]),
      .gnd_p   (outputs[37:29]),
      .ref_n   (outputs[28:20]),
      .gnd_n   (outputs[19:11]),
      .data    (outputs[10:1]),
      .valid   (outputs[0])
  );

endmodule
