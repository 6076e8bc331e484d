// Model record testbench

`timescale 1ns / 1fs

module model_record;

  localparam real PERIOD = 31.25;
  localparam real CONVERSION = 16 * PERIOD;
  localparam real PI = 3.141592653589793;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       enable = 1'b1;
  logic       calibrate = 1'b0;
  logic       ready, decision;
  logic       sample, boost, hold, cmp_clk, valid, calibrated;
  logic [8:0] ref_p, gnd_p, ref_n, gnd_n;
  logic [5:0] trim;
  logic [9:0] data;
  real        vin_p, vin_n, slope_p, slope_n;

  sar_logic logic_core (
      .clk(clk), .rst_n(rst_n), .enable(enable), .calibrate(calibrate), .ready(ready),
      .decision(decision), .sample(sample), .boost(boost), .hold(hold), .cmp_clk(cmp_clk),
      .ref_p(ref_p), .gnd_p(gnd_p), .ref_n(ref_n), .gnd_n(gnd_n), .trim(trim),
      .data(data), .valid(valid), .calibrated(calibrated)
  );

  sar_adc_model converter (
      .vin_p(vin_p), .vin_n(vin_n), .slope_p(slope_p), .slope_n(slope_n),
      .sample(sample), .hold(hold), .cmp_clk(cmp_clk),
      .ref_p(ref_p), .gnd_p(gnd_p), .ref_n(ref_n), .gnd_n(gnd_n), .trim(trim),
      .ready(ready), .decision(decision)
  );

  // run the clock
  always #(PERIOD / 2) clk = !clk;

  // read the stimulus
  // A record is DC inputs from a file (one per conversion), a sine of
  // given amplitude and cycles, or a ramp, always about vcm = 0.6 V.
  string inputs_path, codes_path;
  int    inputs_file, codes_file, conversions, cycles, taken;
  real   amplitude, ramp_from, ramp_to, dc_level, vcm, start;
  bit    is_dc, is_sine, is_ramp, is_search;

  initial begin
    vcm = 0.6;
    is_dc = $value$plusargs("inputs=%s", inputs_path);
    is_sine = $value$plusargs("amplitude=%f", amplitude);
    is_ramp = $value$plusargs("ramp_from=%f", ramp_from);
    is_search = $test$plusargs("search");
    if (is_dc + is_sine + is_ramp + is_search != 1)
      $fatal(1, "give exactly one of +inputs, +amplitude, +ramp_from, +search");
    calibrate = is_search;
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "no +codes=FILE");
    if (is_sine && !$value$plusargs("cycles=%d", cycles)) $fatal(1, "a sine needs +cycles");
    if (is_ramp && !$value$plusargs("ramp_to=%f", ramp_to)) $fatal(1, "a ramp needs +ramp_to");
    if (!is_dc && !is_search && !$value$plusargs("conversions=%d", conversions)) $fatal(1, "no +conversions");
    if (is_dc) begin
      inputs_file = $fopen(inputs_path, "r");
      if (inputs_file == 0) $fatal(1, "cannot open %s", inputs_path);
      if ($fscanf(inputs_file, "%f\n", dc_level) != 1) $fatal(1, "no input in %s", inputs_path);
    end
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "cannot write %s", codes_path);
  end

  // drive the differential input
  // The source steps 1 ps ahead of every rising edge that can end a track,
  // and gives its slope so the model can carry it on to the edge.
  task automatic differential(input real at, output real level, output real slope);
    real phase;
    if (is_sine) begin
      phase = 2.0 * PI * cycles / (conversions * CONVERSION);
      slope = amplitude * phase * $cos(phase * at);
      level = amplitude * $sin(phase * at);
    end else if (is_ramp) begin
      slope = (ramp_to - ramp_from) / (conversions * CONVERSION);
      level = ramp_from + slope * (at - start);
    end else begin
      slope = 0.0;
      level = dc_level;
    end
  endtask

  initial begin
    real level, slope;
    #(PERIOD - 0.001);
    forever begin
      if (sample || !rst_n) begin
        differential($realtime, level, slope);
        vin_p = vcm + level / 2;
        vin_n = vcm - level / 2;
        slope_p = slope / 2;
        slope_n = -slope / 2;
      end
      #(PERIOD);
    end
  end

  // release reset
  initial begin
    #(4 * PERIOD + 3.0);
    rst_n = 1'b1;
  end

  // record the trim code of a search
  // A search record raises calibrate with reset, so the search runs at the
  // end of the power-up count and no conversion comes before it.
  always @(posedge calibrated)
    if (is_search) begin
      $fdisplay(codes_file, "%0d", trim);
      $fclose(codes_file);
      $display("model_record: search ended with trim %0d", trim);
      $finish;
    end

  // record the codes
  // The first conversion after reset is thrown away.
  initial taken = -1;

  always @(posedge valid) begin
    if (taken >= 0) $fdisplay(codes_file, "%0d", data);
    taken++;
    if (taken == 0) start = $realtime + PERIOD;
    if (is_dc && taken > 0) begin
      if ($feof(inputs_file)) begin
        $fclose(codes_file);
        $display("model_record: %0d codes", taken);
        $finish;
      end
      if ($fscanf(inputs_file, "%f\n", dc_level) != 1) $fatal(1, "unreadable input in %s", inputs_path);
    end
    if (!is_dc && taken == conversions) begin
      $fclose(codes_file);
      $display("model_record: %0d codes", taken);
      $finish;
    end
  end

endmodule
