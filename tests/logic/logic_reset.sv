// Logic reset test

`timescale 1ns / 1ps

module logic_reset;

  localparam real PERIOD = 31.25;
  localparam real EARLY = 0.05;
  localparam int REPORTED = 40;
  localparam int WIDTH = 59;

  // Both copies start from unknown registers. late_core powers up with rst_n
  // high and sees it fall later; early_core has rst_n low from time 0, set by
  // its declaration, so it sees no reset edge at all.
  logic clk = 1'b0;
  logic enable = 1'b0;
  logic calibrate = 1'b0;
  logic ready = 1'b0;
  logic decision = 1'b0;
  logic late_rst_n = 1'b1;
  logic early_rst_n = 1'b0;

  logic             late_sample, late_boost, late_hold, late_cmp_clk, late_valid, late_calibrated;
  logic [8:0]       late_ref_p, late_gnd_p, late_ref_n, late_gnd_n;
  logic [5:0]       late_trim;
  logic [9:0]       late_data;
  logic             early_sample, early_boost, early_hold, early_cmp_clk, early_valid, early_calibrated;
  logic [8:0]       early_ref_p, early_gnd_p, early_ref_n, early_gnd_n;
  logic [5:0]       early_trim;
  logic [9:0]       early_data;
  logic [WIDTH-1:0] late_outputs, early_outputs;

  sar_logic late_core (
      .clk(clk), .rst_n(late_rst_n), .enable(enable), .calibrate(calibrate), .ready(ready),
      .decision(decision), .sample(late_sample), .boost(late_boost), .hold(late_hold),
      .cmp_clk(late_cmp_clk), .ref_p(late_ref_p), .gnd_p(late_gnd_p), .ref_n(late_ref_n),
      .gnd_n(late_gnd_n), .trim(late_trim), .data(late_data), .valid(late_valid),
      .calibrated(late_calibrated)
  );

  sar_logic early_core (
      .clk(clk), .rst_n(early_rst_n), .enable(enable), .calibrate(calibrate), .ready(ready),
      .decision(decision), .sample(early_sample), .boost(early_boost), .hold(early_hold),
      .cmp_clk(early_cmp_clk), .ref_p(early_ref_p), .gnd_p(early_gnd_p), .ref_n(early_ref_n),
      .gnd_n(early_gnd_n), .trim(early_trim), .data(early_data), .valid(early_valid),
      .calibrated(early_calibrated)
  );

  assign late_outputs = {late_sample, late_boost, late_hold, late_cmp_clk, late_ref_p, late_gnd_p,
                         late_ref_n, late_gnd_n, late_trim, late_data, late_valid, late_calibrated};
  assign early_outputs = {early_sample, early_boost, early_hold, early_cmp_clk, early_ref_p, early_gnd_p,
                          early_ref_n, early_gnd_n, early_trim, early_data, early_valid, early_calibrated};

  // run the clock
  always #(PERIOD / 2) clk = !clk;

  // answer each comparison
  // The decisions alternate so that every control takes both values. An
  // unknown cmp_clk before the first clk edges gets no answer.
  logic next_decision = 1'b1;

  always @(posedge early_cmp_clk)
    if (early_cmp_clk === 1'b1) begin
      #1.2 decision = next_decision;
      #0.8 ready = 1'b1;
      next_decision = !next_decision;
      @(negedge early_cmp_clk);
      ready = 1'b0;
      decision = 1'b0;
    end

  // name an output bit
  function automatic string bit_name(input int index);
    if (index == 58) return "sample";
    if (index == 57) return "boost";
    if (index == 56) return "hold";
    if (index == 55) return "cmp_clk";
    if (index >= 46) return $sformatf("ref_p[%0d]", index - 46);
    if (index >= 37) return $sformatf("gnd_p[%0d]", index - 37);
    if (index >= 28) return $sformatf("ref_n[%0d]", index - 28);
    if (index >= 19) return $sformatf("gnd_n[%0d]", index - 19);
    if (index >= 13) return $sformatf("trim[%0d]", index - 13);
    if (index >= 3) return $sformatf("data[%0d]", index - 3);
    if (index == 2) return "valid";
    return "calibrated";
  endfunction

  // count unknown output bits
  // An instance is checked from one cycle after its reset falls and from one
  // cycle after it rises, at every instant just before a clk edge.
  int  unknown = 0;
  int  instants = 0;
  real late_checked_from = 1.0e9;
  real early_checked_from = PERIOD;

  task automatic count_unknown(input string name, input logic [WIDTH-1:0] outputs);
    instants++;
    for (int index = 0; index < WIDTH; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown++;
        if (unknown <= REPORTED)
          $display("logic_reset: %s.%s is %b at %0.3f ns", name, bit_name(index), outputs[index], $realtime);
      end
  endtask

  always @(clk) begin
    #(PERIOD / 2 - EARLY);
    if ($realtime >= late_checked_from) count_unknown("late_core", late_outputs);
    if ($realtime >= early_checked_from) count_unknown("early_core", early_outputs);
  end

  task automatic assert_reset();
    late_rst_n = 1'b0;
    early_rst_n = 1'b0;
    late_checked_from = $realtime + PERIOD;
    early_checked_from = $realtime + PERIOD;
  endtask

  task automatic release_reset();
    late_rst_n = 1'b1;
    early_rst_n = 1'b1;
    late_checked_from = $realtime + PERIOD;
    early_checked_from = $realtime + PERIOD;
  endtask

  initial begin
    $display("logic_reset: power-up, late_core reset at 71.875 ns, early_core in reset from 0 ns");
    #(2.3 * PERIOD);
    late_rst_n = 1'b0;
    late_checked_from = $realtime + PERIOD;
    #(5.7 * PERIOD + 5.0);

    $display("logic_reset: reset released with enable low");
    release_reset();
    #(8 * PERIOD);

    $display("logic_reset: enable high for 40 cycles");
    enable = 1'b1;
    #(40 * PERIOD);

    $display("logic_reset: enable low for 24 cycles");
    enable = 1'b0;
    #(24 * PERIOD);

    $display("logic_reset: reset during a conversion, released with enable high");
    enable = 1'b1;
    #(9.3 * PERIOD);
    assert_reset();
    #(4 * PERIOD);
    release_reset();
    #(20 * PERIOD);

    $display("logic_reset: calibrate high for 90 cycles, enable high");
    calibrate = 1'b1;
    #(90 * PERIOD);

    $display("logic_reset: recalibration with enable low, reset in its tenth cycle, released with calibrate high");
    enable = 1'b0;
    calibrate = 1'b0;
    #(20 * PERIOD);
    calibrate = 1'b1;
    #(13.4 * PERIOD);
    assert_reset();
    #(4 * PERIOD);
    enable = 1'b1;
    release_reset();
    #(90 * PERIOD);

    $display("logic_reset: %0d instants checked, %0d output bits each", instants, WIDTH);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
