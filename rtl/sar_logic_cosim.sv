// SAR control for d_cosim

`timescale 1ns / 1ps

module sar_logic_cosim (
    input  logic [5:0]  inputs,
    output logic [30:0] controls,
    output logic [26:0] results
);

  // The ngspice shim shifts a 32-bit integer, so no port may be wider than 32 bits.
  logic [57:0] outputs;

  assign controls = outputs[57:27];
  assign results  = outputs[26:0];

  sar_logic logic_core (
      .clk       (inputs[5]),
      .rst_n     (inputs[4]),
      .enable    (inputs[3]),
      .calibrate (inputs[2]),
      .ready     (inputs[1]),
      .decision  (inputs[0]),
      .sample    (outputs[57]),
      .boost     (outputs[56]),
      .hold      (outputs[55]),
      .cmp_clk   (outputs[54]),
      .ref_p     (outputs[53:45]),
      .gnd_p     (outputs[44:36]),
      .ref_n     (outputs[35:27]),
      .gnd_n     (outputs[26:18]),
      .trim      (outputs[17:12]),
      .data      (outputs[11:2]),
      .valid     (outputs[1]),
      .calibrated(outputs[0])
  );

endmodule
