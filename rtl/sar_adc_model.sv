// SAR ADC real-number model

`timescale 1ns / 1ps

module sar_adc_model (
    input  real        vin_p,
    input  real        vin_n,
    input  real        slope_p,
    input  real        slope_n,
    input  logic       sample,
    input  logic       hold,
    input  logic       cmp_clk,
    input  logic [8:0] ref_p,
    input  logic [8:0] gnd_p,
    input  logic [8:0] ref_n,
    input  logic [8:0] gnd_n,
    input  logic [5:0] trim,
    output logic       ready,
    output logic       decision
);

  // Capacitor index 9 is the dummy unit, which returns to VCM at the hold.
  localparam int PLATES = 10;
  localparam int DUMMY = 9;

  // block parameters
  real vref, vcm;
  real cap_p[PLATES], cap_n[PLATES];
  real parasitic_p, parasitic_n;
  real offset, noise, noise_scale;
  real trim_step;
  bit  has_trim_step;
  real delay_1mv, regen_tau, delay_min, ready_lag;
  real lag_p[3], lag_n[3];
  real settle_share_p[PLATES], settle_tau_p[PLATES];
  real settle_share_n[PLATES], settle_tau_n[PLATES];
  int  seed;

  // array state
  real total_p, total_n;
  real sampled_p, sampled_n;
  real level_p[PLATES], level_n[PLATES];
  real residue_p[PLATES], residue_n[PLATES];
  real moved_p[PLATES], moved_n[PLATES];
  logic floating;

  // read the parameter file
  // Every line holds one name and one value. A missing name stops the run,
  // because a model with a default in place of a block figure proves nothing.
  // trim_step alone may be left out by a run that keeps the trim at its middle
  // code, and the model stops as soon as the trim leaves it.
  initial begin
    string path, name;
    int    file, count, found;
    real   value;

    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    found = 0;
    has_trim_step = 1'b0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count == 2) begin
        found += store(name, value);
      end else if (count > 0) $fatal(1, "unreadable line in %s", path);
    end
    $fclose(file);
    if (found != 10 + 6 * PLATES + 6)
      $fatal(1, "%s holds %0d of the model's parameters", path, found);

    noise_scale = 1.0;
    if ($test$plusargs("noiseless")) noise_scale = 0.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    void'($urandom(seed));

    total_p = parasitic_p;
    total_n = parasitic_n;
    for (int k = 0; k < PLATES; k++) begin
      total_p += cap_p[k];
      total_n += cap_n[k];
    end
  end

  function automatic int store(string name, real value);
    int index;
    store = 1;
    if (name == "vref") vref = value;
    else if (name == "vcm") vcm = value;
    else if (name == "parasitic_p") parasitic_p = value;
    else if (name == "parasitic_n") parasitic_n = value;
    else if (name == "offset") offset = value;
    else if (name == "noise") noise = value;
    else if (name == "delay_1mv") delay_1mv = value;
    else if (name == "regen_tau") regen_tau = value;
    else if (name == "delay_min") delay_min = value;
    else if (name == "ready_lag") ready_lag = value;
    else if (name == "trim_step") begin
      trim_step = value;
      has_trim_step = 1'b1;
      store = 0;
    end
    else if ($sscanf(name, "lag_p%d", index) == 1) lag_p[index] = value;
    else if ($sscanf(name, "lag_n%d", index) == 1) lag_n[index] = value;
    else if ($sscanf(name, "cap_p%d", index) == 1) cap_p[index] = value;
    else if ($sscanf(name, "cap_n%d", index) == 1) cap_n[index] = value;
    else if ($sscanf(name, "settle_share_p%d", index) == 1) settle_share_p[index] = value;
    else if ($sscanf(name, "settle_tau_p%d", index) == 1) settle_tau_p[index] = value;
    else if ($sscanf(name, "settle_share_n%d", index) == 1) settle_share_n[index] = value;
    else if ($sscanf(name, "settle_tau_n%d", index) == 1) settle_tau_n[index] = value;
    else begin
      $display("model: unknown parameter %s", name);
      store = 0;
    end
  endfunction

  // sample the inputs
  // The bottom plates lag the input by a time constant that depends on the
  // input level, vin - v_bottom = tau(x) dvin/dt with x = vin - vcm, so the
  // lag carries the sampler's second and third harmonics.
  // The source moves in steps with a given slope, so each input is carried
  // forward from its last step to the sampling instant.
  real updated_p, updated_n;

  always @(vin_p or slope_p) updated_p = $realtime;
  always @(vin_n or slope_n) updated_n = $realtime;

  function automatic real tracked(real vin, real slope, real updated, real lag0, real lag1, real lag2);
    real now, x;
    now = vin + slope * ($realtime - updated);
    x = now - vcm;
    return now - (lag0 + lag1 * x + lag2 * x * x) * slope;
  endfunction

  // The input switches close only while the arrays track with hold low. In a
  // search hold stays high, so the bottom plates sample VCM.
  logic inputs_on = 1'b0;

  always @(posedge sample) begin
    #0.001;
    inputs_on = !hold;
  end

  always @(negedge sample) begin
    sampled_p = inputs_on ? tracked(vin_p, slope_p, updated_p, lag_p[0], lag_p[1], lag_p[2]) : vcm;
    sampled_n = inputs_on ? tracked(vin_n, slope_n, updated_n, lag_n[0], lag_n[1], lag_n[2]) : vcm;
    for (int k = 0; k < PLATES; k++) begin
      level_p[k] = sampled_p;
      level_n[k] = sampled_n;
      residue_p[k] = 0.0;
      residue_n[k] = 0.0;
      moved_p[k] = $realtime;
      moved_n[k] = $realtime;
    end
    floating = 1'b1;
  end

  always @(posedge sample) floating = 1'b0;

  // settle the top plates
  // A plate moving from one level to another changes its top plate by
  // C_k dV / C_total. The share of that step still unsettled decays with the
  // time constant of the plate's own driver, and a new move adds to what is
  // left of the last one. The share is fitted to the tail of the step, where
  // the next decision falls, so the first nanoseconds are not modelled.
  // While the arrays track, the top-plate switches hold both plates at vcm.
  // The trim's units on topp move at the hold and follow the code while the
  // plates float, so their charge lowers topp by trim_step per code above 32.
  function automatic real top_p(real at);
    real settled, pending;
    if (!floating) return vcm;
    settled = 0.0;
    pending = 0.0;
    for (int k = 0; k < PLATES; k++) begin
      settled += cap_p[k] * (level_p[k] - sampled_p);
      if (residue_p[k] != 0.0 && at > moved_p[k] && at - moved_p[k] < 40.0 * settle_tau_p[k])
        pending += residue_p[k] * $exp(-(at - moved_p[k]) / settle_tau_p[k]);
    end
    return vcm + settled / total_p - pending - trim_step * (real'(trim) - 32.0);
  endfunction

  function automatic real top_n(real at);
    real settled, pending;
    if (!floating) return vcm;
    settled = 0.0;
    pending = 0.0;
    for (int k = 0; k < PLATES; k++) begin
      settled += cap_n[k] * (level_n[k] - sampled_n);
      if (residue_n[k] != 0.0 && at > moved_n[k] && at - moved_n[k] < 40.0 * settle_tau_n[k])
        pending += residue_n[k] * $exp(-(at - moved_n[k]) / settle_tau_n[k]);
    end
    return vcm + settled / total_n - pending;
  endfunction

  function automatic real drive(logic to_ref, logic to_gnd);
    if (to_ref) return vref;
    if (to_gnd) return 0.0;
    return vcm;
  endfunction

  // move the plates
  // A plate moves only while its top plate floats. Each move waits 1 ps so
  // that a sampling edge at the same instant comes first.
  for (genvar k = 0; k < PLATES; k++) begin : plate
    logic p_ref, p_gnd, n_ref, n_gnd;

    if (k == DUMMY) begin : dummy
      assign p_ref = 1'b0;
      assign p_gnd = 1'b0;
      assign n_ref = 1'b0;
      assign n_gnd = 1'b0;
    end else begin : driven
      assign p_ref = ref_p[k];
      assign p_gnd = gnd_p[k];
      assign n_ref = ref_n[k];
      assign n_gnd = gnd_n[k];
    end

    always @(hold or p_ref or p_gnd) begin
      real target;
      target = drive(p_ref, p_gnd);
      #0.001;
      if (floating && hold && target != level_p[k]) begin
        residue_p[k] = residue_p[k] * $exp(-($realtime - moved_p[k]) / settle_tau_p[k])
                     + settle_share_p[k] * cap_p[k] * (target - level_p[k]) / total_p;
        level_p[k] = target;
        moved_p[k] = $realtime;
      end
    end

    always @(hold or n_ref or n_gnd) begin
      real target;
      target = drive(n_ref, n_gnd);
      #0.001;
      if (floating && hold && target != level_n[k]) begin
        residue_n[k] = residue_n[k] * $exp(-($realtime - moved_n[k]) / settle_tau_n[k])
                     + settle_share_n[k] * cap_n[k] * (target - level_n[k]) / total_n;
        level_n[k] = target;
        moved_n[k] = $realtime;
      end
    end
  end

  // compare the top plates
  // topn is the positive input. The decision time grows with the log of the
  // input, and a decision later than the clock's falling edge never arrives.
  initial begin
    ready = 1'b0;
    decision = 1'b0;
    floating = 1'b0;
  end

  // draw unit Gaussian noise
  // Box-Muller on the seeded uniform generator, which runs many times faster
  // in Icarus than $dist_normal.
  function automatic real gaussian();
    real first, second;
    first = ($urandom + 1.0) / 4294967297.0;
    second = $urandom / 4294967296.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  // refuse a trim without its step
  always @(trim)
    if (!has_trim_step && !$isunknown(trim) && trim != 6'd32)
      $fatal(1, "model: the trim left its middle code (%0d), but the parameters give no trim_step", trim);

  always @(posedge cmp_clk) begin
    real input_v, wait_ns;
    input_v = top_n($realtime) - top_p($realtime) - offset + noise_scale * noise * gaussian();
    wait_ns = delay_1mv + regen_tau * $ln(1.0e-3 / ($abs(input_v) + 1.0e-18));
    if (wait_ns < delay_min) wait_ns = delay_min;
    if (wait_ns > 20.0) wait_ns = 20.0;
    #(wait_ns);
    if (cmp_clk) begin
      decision = input_v > 0.0;
      #(ready_lag);
      if (cmp_clk) ready = 1'b1;
    end
  end

  always @(negedge cmp_clk) begin
    ready = 1'b0;
    decision = 1'b0;
  end

endmodule
