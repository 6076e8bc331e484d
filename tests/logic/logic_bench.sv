// Logic testbench

`timescale 1ns / 1ps

module logic_bench;

  localparam real PERIOD = 31.25;
  localparam real EARLY = 0.05;
  localparam real NOISE_SIGMAS = 4.0;
  localparam int REPORTED = 60;
  localparam int TIMEOUT_CYCLES = 4000;
  localparam int IDLE = -1;
  localparam int UNCHECKED = -2;

  // A search is counted as states SEARCH to SEARCH + 37: an opening cycle, a
  // track cycle and a compare cycle for each of three comparisons per trim
  // bit, and a closing cycle. After reset it starts at the 47th rising edge,
  // so that the first comparison comes at the 49th.
  localparam int SEARCH = 100;
  localparam int LEAD_IN = 2;
  localparam int SEARCH_COMPARISONS = 18;
  localparam int SEARCH_CYCLES = LEAD_IN + 2 * SEARCH_COMPARISONS;
  localparam int WARM_UP_EDGES = 47;
  localparam int FIRST_COMPARE_EDGE = 49;
  localparam real WARM_UP_NS = 1460.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       enable = 1'b1;
  logic       calibrate = 1'b0;
  logic       ready, decision;
  logic       model_ready, model_decision;
  logic       standin_ready = 1'b0;
  logic       standin_decision = 1'b0;
  logic       standin = 1'b0;
  logic       search_standin = 1'b0;
  logic       model_bit = 1'b0;
  logic       sample, boost, hold, cmp_clk, valid, calibrated;
  logic [8:0] ref_p, gnd_p, ref_n, gnd_n;
  logic [5:0] trim;
  logic [9:0] data;
  real        vin_p = 0.6, vin_n = 0.6, slope_p = 0.0, slope_n = 0.0;

  assign ready = ((standin || search_standin) && !model_bit) ? standin_ready : model_ready;
  assign decision = ((standin || search_standin) && !model_bit) ? standin_decision : model_decision;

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
      .ready(model_ready), .decision(model_decision)
  );

  // run the clock
  always #(PERIOD / 2) clk = !clk;

  // count failed checks
  int failures = 0;
  int checks = 0;
  int conversions = 0;
  int results = 0;
  int state = UNCHECKED;

  function automatic void check(input bit passed, input string what);
    checks++;
    if (!passed) begin
      failures++;
      if (failures <= REPORTED)
        $display("logic_bench: FAIL at %0.3f ns, conversion %0d, state %0d: %s",
                 $realtime, conversions, state, what);
    end
  endfunction

  // read the model parameters
  // The bench needs the arrays, the offset, the trim step and the noise to
  // compute the ideal code.
  real vref, vcm, offset, noise, parasitic_p, parasitic_n, trim_step;
  real cap_p[10], cap_n[10];

  task automatic read_parameters();
    string path, name;
    int    file, index;
    real   value;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(file)) begin
      if ($fscanf(file, "%s %f\n", name, value) != 2) name = "";
      if (name == "vref") vref = value;
      else if (name == "vcm") vcm = value;
      else if (name == "offset") offset = value;
      else if (name == "noise") noise = value;
      else if (name == "trim_step") trim_step = value;
      else if (name == "parasitic_p") parasitic_p = value;
      else if (name == "parasitic_n") parasitic_n = value;
      else if ($sscanf(name, "cap_p%d", index) == 1) cap_p[index] = value;
      else if ($sscanf(name, "cap_n%d", index) == 1) cap_n[index] = value;
    end
    $fclose(file);
  endtask

  // convert with ideal timing
  // Same charge equations as the model, without settling and noise, and with
  // the trim that the bench expects.
  logic [5:0] bench_trim = 6'd32;
  logic       bench_calibrated = 1'b0;

  function automatic real trimmed_offset();
    return offset - trim_step * (real'(bench_trim) - 32.0);
  endfunction

  function automatic int reference_code(input real difference);
    real level_p[10], level_n[10];
    real sampled_p, sampled_n, total_p, total_n, top_p, top_n;
    int  code;
    bit  high;
    sampled_p = vcm + difference / 2;
    sampled_n = vcm - difference / 2;
    total_p = parasitic_p;
    total_n = parasitic_n;
    for (int k = 0; k < 10; k++) begin
      total_p += cap_p[k];
      total_n += cap_n[k];
      level_p[k] = vcm;
      level_n[k] = vcm;
    end
    code = 0;
    for (int position = 9; position >= 0; position--) begin
      top_p = vcm;
      top_n = vcm;
      for (int k = 0; k < 10; k++) begin
        top_p += cap_p[k] * (level_p[k] - sampled_p) / total_p;
        top_n += cap_n[k] * (level_n[k] - sampled_n) / total_n;
      end
      high = top_n - top_p - trimmed_offset() > 0.0;
      if (high) code += 1 << position;
      if (position > 0) begin
        level_p[position - 1] = high ? vref : 0.0;
        level_n[position - 1] = high ? 0.0 : vref;
      end
    end
    return code;
  endfunction

  function automatic real input_noise();
    real arrays;
    arrays = 0.0;
    for (int k = 0; k < 10; k++) arrays += cap_p[k];
    return noise * (arrays + parasitic_p) / arrays;
  endfunction

  // stand in for the comparator
  // Timing letters for D9 to D0: O on time, J just before the falling edge,
  // E at the falling edge, L late (after the falling edge), R runt after the
  // falling edge, N never, M left to the model.
  logic [9:0] plan_values;
  string      plan_timing;
  int         standin_count;

  function automatic logic [9:0] planned_code(input logic [9:0] values, input string timing);
    planned_code = '0;
    for (int position = 9; position >= 0; position--)
      if (timing[9 - position] == "O" || timing[9 - position] == "J")
        planned_code[position] = values[position];
  endfunction

  function automatic bit has_model_bits(input string timing);
    has_model_bits = 1'b0;
    for (int index = 0; index < 10; index++) if (timing[index] == "M") has_model_bits = 1'b1;
  endfunction

  function automatic logic [9:0] planned_mask(input string timing);
    planned_mask = '0;
    for (int position = 9; position >= 0; position--)
      planned_mask[position] = timing[9 - position] != "E" && timing[9 - position] != "M";
  endfunction

  task automatic respond(input logic value, input byte timing);
    case (timing)
      "O": begin
        #1.2 standin_decision = value;
        #0.8 standin_ready = 1'b1;
        @(negedge cmp_clk);
      end
      "J": begin
        #14.5 standin_decision = value;
        #0.8 standin_ready = 1'b1;
        @(negedge cmp_clk);
      end
      "E": begin
        #14.825 standin_decision = value;
        #0.8 standin_ready = 1'b1;
        @(negedge cmp_clk);
      end
      "L": begin
        @(negedge cmp_clk);
        #0.4 standin_decision = value;
        #0.8 standin_ready = 1'b1;
        #6.0;
      end
      "R": begin
        #15.2 standin_decision = value;
        @(negedge cmp_clk);
        #0.2 standin_ready = 1'b1;
        #0.3 standin_ready = 1'b0;
        #0.5;
      end
      "M": begin
        model_bit = 1'b1;
        @(negedge cmp_clk);
        #0.001 model_bit = 1'b0;
      end
      default: @(negedge cmp_clk);
    endcase
    standin_ready = 1'b0;
    standin_decision = 1'b0;
  endtask

  always @(negedge sample) standin_count = 0;

  always @(posedge cmp_clk)
    if (standin && !in_search(state)) begin
      int position;
      position = 9 - standin_count;
      standin_count++;
      if (position >= 0) respond(plan_values[position], plan_timing[9 - position]);
    end

  // stand in for the comparator in a search
  // The plan gives the 18 comparisons in order, with the same timing letters.
  logic [17:0] search_plan_values;
  string       search_plan_timing;
  int          search_standin_count;

  function automatic logic [5:0] planned_trim(input logic [17:0] values, input string timing);
    int ones;
    planned_trim = 6'd32;
    for (int trial = 5; trial >= 0; trial--) begin
      ones = 0;
      for (int round = 0; round < 3; round++) begin
        int index;
        index = 3 * (5 - trial) + round;
        if ((timing[index] == "O" || timing[index] == "J") && values[17 - index]) ones++;
      end
      if (ones >= 2) planned_trim[trial] = 1'b0;
      if (trial > 0) planned_trim[trial - 1] = 1'b1;
    end
  endfunction

  always @(posedge cmp_clk)
    if (search_standin && in_search(state)) begin
      int index;
      index = search_standin_count;
      search_standin_count++;
      if (index < SEARCH_COMPARISONS) respond(search_plan_values[17 - index], search_plan_timing[index]);
    end

  // track the conversion
  // The bench keeps its own state count from the rising edge of sample and
  // checks every output against it twice a cycle, just before each clk edge.
  real        rise_time = 0.0;
  real        reset_time = 0.0;
  real        release_time = 0.0;
  real        start_time = 0.0;
  bit         first_after_release = 1'b0;
  bit         back_to_back = 1'b0;
  bit         hold_idle = 1'b0;
  logic [9:0] taken, decided, either;
  bit         ready_seen = 1'b0;
  real        ready_time;
  logic       ready_value;
  int         valid_rises, cmp_rises;
  real        sampled_difference;
  logic       sampled_by_standin;
  logic [9:0] sampled_plan_values;
  string      sampled_plan_timing;
  event       advanced;

  // follow the searches
  // search_due is set when the logic must search before its next conversion.
  bit         search_due = 1'b0;
  bit         after_release = 1'b0;
  bit         check_warm_up = 1'b0;
  int         searches = 0;
  int         search_rises;
  int         edges_after_release = 0;
  int         edges_after_calibrate = 0;
  logic [2:0] votes;
  logic [5:0] search_code;
  logic [5:0] trim_at_rise;

  function automatic bit in_search(input int at);
    return at >= SEARCH && at < SEARCH + SEARCH_CYCLES;
  endfunction

  // Search cycles LEAD_IN, LEAD_IN + 2 and so on are compare cycles. The odd
  // cycles track, and the last of them is the closing cycle.
  function automatic bit search_compare(input int at);
    return in_search(at) && at - SEARCH >= LEAD_IN && (at - SEARCH) % 2 == 0;
  endfunction

  function automatic bit search_track(input int at);
    return in_search(at) && (at - SEARCH) % 2 == 1;
  endfunction

  // The comparator's noise can turn any trial within a few sigma of the
  // threshold, and the search then ends next to that trial.
  function automatic real trim_window();
    return 1.0 + NOISE_SIGMAS * converter.noise_scale * noise / trim_step;
  endfunction

  function automatic real ideal_trim();
    real code;
    code = 32.0 + offset / trim_step;
    if (code < 0.0) code = 0.0;
    if (code > 63.0) code = 63.0;
    return code;
  endfunction

  task automatic advance();
    int previous;
    bit searched;
    previous = state;
    searched = search_due;
    if (!rst_n) state = ($realtime - reset_time >= PERIOD) ? IDLE : UNCHECKED;
    else if (search_due && (state == IDLE || state == 15) && edges_after_release >= WARM_UP_EDGES) state = SEARCH;
    else if (sample === 1'b1 && (state == IDLE || state == 15)) state = 0;
    else if (state >= 0 && state < 15) state++;
    else if (in_search(state) && state < SEARCH + SEARCH_CYCLES - 1) state++;
    else state = IDLE;

    if (state == SEARCH) begin
      search_due = 1'b0;
      searches++;
      search_rises = 0;
      search_standin_count = 0;
      votes = '0;
      search_code = 6'd32;
      bench_calibrated = 1'b0;
      $display("logic_bench: search %0d starts at %0.3f ns, offset %0.2f mV", searches, $realtime,
               offset * 1.0e3);
    end
    if (previous == SEARCH + SEARCH_CYCLES - 1) end_search();
    if (search_track(state)) bench_trim = search_code;
    if (state == 0) check(!search_due, "conversion started before the search");

    if (state == 0) begin
      conversions++;
      taken = '0;
      decided = '0;
      either = '0;
      valid_rises = 0;
      cmp_rises = 0;
      if (previous == 15)
        check(rise_time - start_time == 16 * PERIOD,
              $sformatf("conversion took %0.3f ns", rise_time - start_time));
      start_time = rise_time;
      if (first_after_release) begin
        first_after_release = 1'b0;
        check(rise_time - release_time >= PERIOD,
              $sformatf("first track %0.3f ns after rst_n rose", rise_time - release_time));
      end
    end
    ready_seen = 1'b0;
    if (previous == 15 && back_to_back)
      check(state == (searched ? SEARCH : 0), "no conversion followed state 15 with enable held high");
    if (previous == IDLE && after_release && back_to_back) begin
      after_release = 1'b0;
      check(state == 0, "no conversion in the second cycle after the search");
    end
    if (hold_idle) check(state == IDLE, "conversion running while it should be idle");
    if (state == SEARCH + SEARCH_CYCLES - 1)
      $display("logic_bench: search %0d closes at rising edge %0d after rst_n rose", searches, edges_after_release);
  endtask

  task automatic end_search();
    real ideal, window;
    ideal = ideal_trim();
    window = trim_window();
    bench_calibrated = 1'b1;
    after_release = 1'b1;
    check(search_rises == SEARCH_COMPARISONS,
          $sformatf("cmp_clk rose %0d times in the search", search_rises));
    if (search_standin) begin
      check(trim === planned_trim(search_plan_values, search_plan_timing),
            $sformatf("trim %0d for stand-in decisions %b timed %s, expected %0d", trim,
                      search_plan_values, search_plan_timing,
                      planned_trim(search_plan_values, search_plan_timing)));
      $display("logic_bench: search %0d, stand-in decisions %b timed %s, trim %0d", searches,
               search_plan_values, search_plan_timing, trim);
    end else begin
      check(real'(trim) >= ideal - window && real'(trim) <= ideal + window,
            $sformatf("trim %0d for an offset of %0.3f mV, ideal %0.2f, allowed %0.2f codes either way",
                      trim, offset * 1.0e3, ideal, window));
      $display("logic_bench: search %0d, offset %0.3f mV, trim %0d, ideal %0.2f, residual %0.3f mV",
               searches, offset * 1.0e3, trim, ideal, -trimmed_offset() * 1.0e3);
    end
  endtask

  // take a search decision at the falling edge
  // A ready after the falling edge counts as 0. The third vote of a bit moves
  // the code, and the trim takes it at the start of the next track cycle.
  task automatic take_vote(input real fall_time);
    int comparison, trial, round;
    if (!search_compare(state)) return;
    comparison = (state - SEARCH - LEAD_IN) / 2;
    trial = 5 - comparison / 3;
    round = comparison % 3;
    votes[round] = ready_seen && ready_time < fall_time - 0.0005 && ready_value;
    if (round == 2) begin
      if ((votes[0] + votes[1] + votes[2]) >= 2) search_code[trial] = 1'b0;
      if (trial > 0) search_code[trial - 1] = 1'b1;
    end
  endtask

  function automatic logic [35:0] expected_controls();
    logic [8:0] high_ref_p, high_gnd_p, high_ref_n, high_gnd_n;
    high_ref_p = '0;
    high_gnd_p = '0;
    high_ref_n = '0;
    high_gnd_n = '0;
    if (state >= 5 && state <= 14)
      for (int k = 0; k < 9; k++)
        if (decided[k + 1]) begin
          high_ref_p[k] = taken[k + 1];
          high_gnd_n[k] = taken[k + 1];
          high_gnd_p[k] = !taken[k + 1];
          high_ref_n[k] = !taken[k + 1];
        end
    return {high_ref_p, high_gnd_p, high_ref_n, high_gnd_n};
  endfunction

  task automatic check_outputs(input bit before_fall);
    logic       converting, tracking, boosted, comparing;
    logic [35:0] expected;
    logic [9:0] mask;
    int         low, high;
    real        window;
    // The search tracks from the falling edge of an opening or compare cycle
    // to the falling edge of the next cycle, with hold high.
    converting = state >= 0 && state <= 3;
    tracking = converting || (in_search(state) && search_track(state) == before_fall);
    boosted = state >= 1 && state <= 3;
    comparing = before_fall && ((state >= 5 && state <= 14) || search_compare(state));
    expected = expected_controls();

    check(sample === tracking, $sformatf("sample %b, expected %b", sample, tracking));
    check(boost === boosted, $sformatf("boost %b, expected %b", boost, boosted));
    check(hold === !converting, $sformatf("hold %b, expected %b", hold, !converting));
    check(cmp_clk === comparing, $sformatf("cmp_clk %b, expected %b", cmp_clk, comparing));
    check(valid === (state == 15), $sformatf("valid %b, expected %b", valid, state == 15));
    check(trim === bench_trim, $sformatf("trim %b, expected %b", trim, bench_trim));
    check(calibrated === bench_calibrated,
          $sformatf("calibrated %b, expected %b", calibrated, bench_calibrated));
    check({ref_p, gnd_p, ref_n, gnd_n} === expected,
          $sformatf("ref_p %b gnd_p %b ref_n %b gnd_n %b, expected %b %b %b %b",
                    ref_p, gnd_p, ref_n, gnd_n,
                    expected[35:27], expected[26:18], expected[17:9], expected[8:0]));

    if (state == 15 && before_fall) begin
      results++;
      if (either[0]) taken[0] = data[0];
      check(valid_rises == 1, $sformatf("valid rose %0d times", valid_rises));
      check(cmp_rises == 10, $sformatf("cmp_clk rose %0d times", cmp_rises));
      check(data === taken, $sformatf("data %b, decisions taken %b", data, taken));
      mask = sampled_by_standin ? planned_mask(sampled_plan_timing) : '0;
      check((data & mask) === (planned_code(sampled_plan_values, sampled_plan_timing) & mask),
            $sformatf("data %b for stand-in decisions %b timed %s, expected %b", data,
                      sampled_plan_values, sampled_plan_timing,
                      planned_code(sampled_plan_values, sampled_plan_timing)));

      // compare with the ideal code
      // A stand-in decision ahead of the model's may cost one LSB, never more.
      if (!sampled_by_standin || has_model_bits(sampled_plan_timing)) begin
        window = NOISE_SIGMAS * input_noise();
        low = reference_code(sampled_difference - window);
        high = reference_code(sampled_difference + window);
        if (sampled_by_standin) begin
          low--;
          high++;
        end
        check(data >= low && data <= high,
              $sformatf("data %0d for %0.5f V, expected %0d to %0d", data, sampled_difference, low, high));
      end

      if (sampled_by_standin)
        $display("logic_bench: conversion %0d, stand-in decisions %b timed %s, input %0.5f V, code %0d",
                 conversions, sampled_plan_values, sampled_plan_timing, sampled_difference, data);
      else
        $display("logic_bench: conversion %0d, input %0.5f V, code %0d, ideal %0d",
                 conversions, sampled_difference, data, reference_code(sampled_difference));
    end
  endtask

  always @(posedge clk) begin
    rise_time = $realtime;
    if (rst_n === 1'b1) begin
      edges_after_release++;
      edges_after_calibrate++;
    end
    #0.01;
    advance();
    ->advanced;
    #(PERIOD / 2 - 0.01 - EARLY);
    if (ready_seen) take(ready_value);
    if (state != UNCHECKED) check_outputs(1'b1);
    #(EARLY + 0.01);
    resolve(rise_time + PERIOD / 2);
    #(PERIOD / 2 - EARLY - 0.01);
    if (state != UNCHECKED) check_outputs(1'b0);
  end

  // take decisions as the logic should
  // A ready before the falling edge gives its decision, and a later one is
  // ignored. A ready at the falling edge itself may go either way, so the bench
  // takes the way the capacitor moved, which must be one of the two.
  always @(posedge ready)
    if (((state >= 5 && state <= 14) || search_compare(state)) && !ready_seen) begin
      ready_seen = 1'b1;
      ready_time = $realtime;
      ready_value = decision;
    end

  function automatic void take(input logic value);
    if (state >= 5 && state <= 14 && !decided[14 - state]) begin
      taken[14 - state] = value;
      decided[14 - state] = 1'b1;
    end
  endfunction

  task automatic resolve(input real fall_time);
    int position;
    if (in_search(state)) take_vote(fall_time);
    position = 14 - state;
    if (state >= 5 && state <= 14 && !decided[position]) begin
      if (ready_seen && ready_time < fall_time - 0.0005) begin
        take(ready_value);
      end else if (ready_seen && ready_time < fall_time + 0.0005) begin
        either[position] = 1'b1;
        if (position == 0) take(ready_value);
        else take({ref_p[position - 1], gnd_n[position - 1], gnd_p[position - 1], ref_n[position - 1]} == 4'b1100);
      end else begin
        take(1'b0);
      end
    end
  endtask

  always @(negedge sample) begin
    sampled_difference = vin_p - vin_n;
    sampled_by_standin = standin;
    sampled_plan_values = plan_values;
    sampled_plan_timing = plan_timing;
  end

  always @(negedge rst_n) begin
    reset_time = $realtime;
    state = UNCHECKED;
    bench_trim = 6'd32;
    bench_calibrated = 1'b0;
    search_due = 1'b0;
    after_release = 1'b0;
  end

  // watch the controls between checks
  // Controls rise only for the capacitor of the decision in progress, never
  // drive one plate to VREF and ground at once, and fall only at the park.
  // They are read 1 ps after a change, so that an order of evaluation within
  // one time step is not taken for a glitch.
  logic [35:0] controls_seen = '0;

  always @(ref_p or gnd_p or ref_n or gnd_n) begin
    logic [35:0] controls, rose, fell, allowed;
    int capacitor;
    #0.001;
    controls = {ref_p, gnd_p, ref_n, gnd_n};
    if (rst_n === 1'b1 && state != UNCHECKED) begin
      rose = controls & ~controls_seen;
      fell = controls_seen & ~controls;
      allowed = '0;
      capacitor = 13 - state;
      if (state >= 5 && state <= 13)
        for (int base = 0; base < 36; base += 9) allowed[base + capacitor] = 1'b1;
      check(!(|(ref_p & gnd_p)) && !(|(ref_n & gnd_n)),
            $sformatf("plate driven to VREF and ground at once: ref_p %b gnd_p %b ref_n %b gnd_n %b",
                      ref_p, gnd_p, ref_n, gnd_n));
      check(!(|(rose & ~allowed)),
            $sformatf("controls rose outside the capacitor of the decision: ref_p %b gnd_p %b ref_n %b gnd_n %b",
                      ref_p, gnd_p, ref_n, gnd_n));
      check(!(|fell) || (state == 14 && $realtime - rise_time < 0.002),
            $sformatf("controls fell before the park: ref_p %b gnd_p %b ref_n %b gnd_n %b",
                      ref_p, gnd_p, ref_n, gnd_n));
    end
    controls_seen = controls;
  end

  // Wait for the clk process of the same edge before comparing times.
  always @(posedge cmp_clk) begin
    #0;
    if (rst_n === 1'b1 && state != UNCHECKED) begin
      if (in_search(state)) search_rises++;
      else cmp_rises++;
      check($realtime == rise_time, "cmp_clk rose away from the rising edge of clk");
      if (check_warm_up) begin
        check_warm_up = 1'b0;
        check($realtime - release_time >= WARM_UP_NS && edges_after_release >= FIRST_COMPARE_EDGE,
              $sformatf("first comparison %0.3f ns after rst_n rose, at rising edge %0d",
                        $realtime - release_time, edges_after_release));
        $display("logic_bench: first comparison %0.3f ns after rst_n rose, at rising edge %0d",
                 $realtime - release_time, edges_after_release);
      end
    end
  end

  // hold the trim while the comparator compares
  always @(posedge cmp_clk) trim_at_rise = trim;

  always @(negedge cmp_clk)
    if (rst_n === 1'b1) check(trim === trim_at_rise, "trim moved while cmp_clk was high");

  always @(trim)
    if (rst_n === 1'b1 && cmp_clk !== 1'b0) check(1'b0, $sformatf("trim changed to %b with cmp_clk %b", trim, cmp_clk));

  // time the search's two cycles
  // sample rises and falls only at falling edges of clk in a search, cmp_clk
  // rises half a period after sample falls, and the trim moves only at a
  // rising edge, half a period after sample rose and half a period before it
  // falls. Each edge is read 1 ps late, after every process of its instant.
  real fall_time = 0.0;
  real sample_rise_time = -1.0e9;
  real sample_fall_time = -1.0e9;
  real trim_time = -1.0e9;

  always @(negedge clk) fall_time = $realtime;

  always @(posedge sample) begin
    sample_rise_time = $realtime;
    #0.001;
    if (rst_n === 1'b1 && in_search(state)) begin
      check(sample_rise_time == fall_time && !search_track(state),
            $sformatf("sample rose in search cycle %0d away from the falling edge", state - SEARCH));
    end
  end

  always @(negedge sample) begin
    sample_fall_time = $realtime;
    #0.001;
    if (rst_n === 1'b1 && in_search(state)) begin
      check(sample_fall_time == fall_time && search_track(state),
            $sformatf("sample fell in search cycle %0d away from the falling edge", state - SEARCH));
      check(sample_fall_time - sample_rise_time == PERIOD,
            $sformatf("the top plates tracked for %0.3f ns in a search", sample_fall_time - sample_rise_time));
      check(sample_fall_time - trim_time >= PERIOD / 2,
            $sformatf("sample fell %0.3f ns after the trim moved", sample_fall_time - trim_time));
      check(converter.inputs_on === 1'b0, "the model sampled the input in a search");
    end
  end

  always @(posedge cmp_clk) begin
    #0.001;
    if (rst_n === 1'b1 && in_search(state))
      check(sample === 1'b0 && $realtime - 0.001 - sample_fall_time == PERIOD / 2,
            $sformatf("cmp_clk rose %0.3f ns after sample fell in a search", $realtime - 0.001 - sample_fall_time));
  end

  always @(trim) begin
    trim_time = $realtime;
    #0.001;
    if (rst_n === 1'b1 && state != UNCHECKED)
      check(sample === 1'b1 && trim_time == rise_time && trim_time - sample_rise_time == PERIOD / 2,
            $sformatf("trim moved to %0d with sample %b, %0.3f ns after sample rose", trim, sample,
                      trim_time - sample_rise_time));
  end

  // keep the input switches open in a search
  // hold must stay high and boost low from the opening cycle to the closing
  // one, so that the arrays sample VCM and never the input.
  always @(sample or hold or boost) begin
    #0.001;
    if (rst_n === 1'b1 && in_search(state))
      check(hold === 1'b1 && boost === 1'b0,
            $sformatf("sample %b, hold %b, boost %b in a search", sample, hold, boost));
  end

  // report the calibration's latency
  always @(posedge calibrate) edges_after_calibrate = 0;

  always @(posedge calibrated) begin
    #0.02;
    if (rst_n === 1'b1)
      $display("logic_bench: calibrated rose at rising edge %0d after rst_n rose, %0d after calibrate rose",
               edges_after_release, edges_after_calibrate);
  end

  always @(posedge valid)
    if (rst_n === 1'b1 && state != UNCHECKED) valid_rises++;

  always @(data)
    if (valid === 1'b1 && $realtime != rise_time && state != UNCHECKED)
      check(1'b0, $sformatf("data changed to %b while valid was high", data));

  // sequence the bench
  localparam int MODEL_INPUTS = 15;
  localparam int PLANS = 10;
  real        model_inputs[MODEL_INPUTS];
  logic [9:0] plan_list_values[PLANS];
  string      plan_list_timing[PLANS];
  real        plan_list_input[PLANS];

  initial begin
    model_inputs[0] = 0.3;
    model_inputs[1] = -0.3;
    model_inputs[2] = -1.3;
    model_inputs[3] = -1.19;
    model_inputs[4] = -0.9;
    model_inputs[5] = -0.45;
    model_inputs[6] = -0.0123;
    model_inputs[7] = 0.0;
    model_inputs[8] = 0.0021;
    model_inputs[9] = 0.1;
    model_inputs[10] = 0.377;
    model_inputs[11] = 0.6;
    model_inputs[12] = 0.95;
    model_inputs[13] = 1.19;
    model_inputs[14] = 1.3;

    plan_list_values[0] = 10'b1010011010;
    plan_list_timing[0] = "OOOOOOOOOO";
    plan_list_values[1] = 10'b0101100101;
    plan_list_timing[1] = "OOOOOOOOOO";
    plan_list_values[2] = 10'b1111111111;
    plan_list_timing[2] = "LOOOOOOOOO";
    plan_list_values[3] = 10'b1111111111;
    plan_list_timing[3] = "LLLLLLLLLL";
    plan_list_values[4] = 10'b1011011101;
    plan_list_timing[4] = "OOONOOJOOR";
    plan_list_values[5] = 10'b1111111111;
    plan_list_timing[5] = "NNNNNNNNNN";
    plan_list_values[6] = 10'b0111111111;
    plan_list_timing[6] = "ORLOROLONO";
    plan_list_values[7] = 10'b1111111111;
    plan_list_timing[7] = "JJJJJJJJJJ";
    plan_list_values[8] = 10'b1100110011;
    plan_list_timing[8] = "EOOOOEOOOE";
    plan_list_values[9] = 10'b1000000000;
    plan_list_timing[9] = "EMMMMMMMMM";
    for (int plan = 0; plan < PLANS; plan++) plan_list_input[plan] = 0.0;
    plan_list_input[9] = 0.0005;
  end

  task automatic use_model(input real difference);
    standin = 1'b0;
    vin_p = vcm + difference / 2;
    vin_n = vcm - difference / 2;
  endtask

  task automatic use_standin(input int plan);
    standin = 1'b1;
    vin_p = vcm + plan_list_input[plan] / 2;
    vin_n = vcm - plan_list_input[plan] / 2;
    plan_values = plan_list_values[plan];
    plan_timing = plan_list_timing[plan];
  endtask

  task automatic wait_for_state(input int wanted, input int cycles, input string what);
    bit seen;
    seen = 1'b0;
    for (int cycle = 0; cycle < cycles && !seen; cycle++) begin
      @(advanced);
      seen = state == wanted;
    end
    check(seen, $sformatf("%s: state %0d not reached within %0d cycles", what, wanted, cycles));
  endtask

  // set the comparator's offset
  // The bench writes the model's own offset, so the ideal codes follow it.
  task automatic set_offset(input real value);
    offset = value;
    converter.offset = value;
  endtask

  // raise calibrate while the logic runs
  // The request is seen at the third rising edge after calibrate rises, and
  // from then on no conversion may start before the search.
  task automatic ask_search();
    calibrate = 1'b1;
    fork
      begin
        repeat (3) @(posedge clk);
        search_due = 1'b1;
      end
    join_none
  endtask

  task automatic run_search(input string what, input int cycles);
    wait_for_state(SEARCH, cycles, what);
    wait_for_state(SEARCH + SEARCH_CYCLES - 1, SEARCH_CYCLES, what);
    wait_for_state(IDLE, 1, what);
  endtask

  task automatic release_reset();
    rst_n = 1'b1;
    edges_after_release = 0;
    release_time = $realtime;
    first_after_release = 1'b1;
  endtask

  initial begin
    read_parameters();
    use_model(model_inputs[0]);
    $display("logic_bench: reset with enable high");
    repeat (5) @(posedge clk);
    #3.0 release_reset();
    wait_for_state(0, 6, "first conversion after reset");
    back_to_back = 1'b1;

    // convert DC inputs on the model
    $display("logic_bench: %0d DC inputs on the model", MODEL_INPUTS);
    for (int index = 1; index < MODEL_INPUTS; index++) begin
      wait_for_state(15, 17, "model conversion");
      use_model(model_inputs[index]);
    end

    // time the stand-in decisions
    for (int plan = 0; plan < PLANS; plan++) begin
      wait_for_state(15, 17, "conversion before the stand-in");
      use_standin(plan);
      if (plan == 0) begin
        wait_for_state(0, 1, "first stand-in conversion");
        $display("logic_bench: %0d conversions on the stand-in comparator", PLANS);
      end
    end
    wait_for_state(15, 17, "stand-in conversion");
    use_model(-0.7);

    // drop enable during a conversion
    wait_for_state(7, 17, "conversion before enable falls");
    $display("logic_bench: enable low in state 7");
    #5.0;
    back_to_back = 1'b0;
    enable = 1'b0;
    wait_for_state(IDLE, 20, "idle after enable fell");
    hold_idle = 1'b1;
    repeat (10) @(advanced);
    hold_idle = 1'b0;
    use_model(0.85);
    #7.0 enable = 1'b1;
    wait_for_state(0, 6, "conversion after enable rose");
    back_to_back = 1'b1;
    wait_for_state(15, 17, "conversion after enable rose");
    use_model(0.2);

    // reset during a conversion, release with enable low
    wait_for_state(9, 17, "conversion before reset");
    $display("logic_bench: reset in state 9, released with enable low");
    #7.0;
    back_to_back = 1'b0;
    rst_n = 1'b0;
    #40.0 enable = 1'b0;
    repeat (4) @(advanced);
    #5.0 release_reset();
    hold_idle = 1'b1;
    repeat (10) @(advanced);
    hold_idle = 1'b0;
    use_model(-1.1);
    #3.0 enable = 1'b1;
    wait_for_state(0, 6, "conversion after enable rose");
    back_to_back = 1'b1;
    wait_for_state(15, 17, "conversion after enable rose");
    use_model(0.04);

    // release reset just before a rising edge
    wait_for_state(15, 17, "conversion before the last reset");
    $display("logic_bench: reset released 0.2 ns before a rising edge");
    back_to_back = 1'b0;
    @(negedge clk) rst_n = 1'b0;
    repeat (3) @(advanced);
    #(PERIOD - 0.21) release_reset();
    wait_for_state(0, 6, "first conversion after the last reset");
    back_to_back = 1'b1;
    wait_for_state(15, 17, "last conversion");
    use_model(0.0);

    // calibrate after reset
    // The model's comparator is noiseless until the last search, so that every
    // trim can be held to one code of its ideal.
    $display("logic_bench: reset released with calibrate high, offset -9 mV, noiseless comparator");
    back_to_back = 1'b0;
    @(negedge clk) rst_n = 1'b0;
    converter.noise_scale = 0.0;
    set_offset(-9.0e-3);
    calibrate = 1'b1;
    repeat (3) @(advanced);
    #5.0 release_reset();
    search_due = 1'b1;
    check_warm_up = 1'b1;
    run_search("search after reset", 50);
    back_to_back = 1'b1;
    wait_for_state(15, 17, "first conversion after the search");
    use_model(0.0123);
    wait_for_state(15, 17, "second conversion after the search");
    use_model(-0.5);

    // recalibrate while idle
    wait_for_state(7, 17, "conversion before enable falls");
    $display("logic_bench: recalibration with enable low, offset +5.3 mV");
    back_to_back = 1'b0;
    calibrate = 1'b0;
    enable = 1'b0;
    wait_for_state(IDLE, 20, "idle before the recalibration");
    set_offset(5.3e-3);
    repeat (3) @(advanced);
    ask_search();
    run_search("recalibration while idle", 6);
    hold_idle = 1'b1;
    repeat (6) @(advanced);
    hold_idle = 1'b0;
    use_model(0.0);
    enable = 1'b1;
    wait_for_state(0, 6, "conversion after the recalibration");
    back_to_back = 1'b1;
    wait_for_state(15, 17, "conversion after the recalibration");
    use_model(0.9);

    // recalibrate between conversions, beyond each end of the trim
    $display("logic_bench: recalibration asked in state 6 with enable high, offset +14 mV");
    calibrate = 1'b0;
    @(advanced) set_offset(14.0e-3);
    wait_for_state(6, 17, "conversion before the recalibration");
    #4.0 ask_search();
    run_search("recalibration between conversions", 30);
    wait_for_state(15, 17, "conversion after the recalibration");
    use_model(-0.02);
    wait_for_state(15, 17, "conversion after the recalibration");
    use_model(0.0);
    $display("logic_bench: recalibration asked in state 15 with enable high, offset -14 mV");
    calibrate = 1'b0;
    @(advanced) set_offset(-14.0e-3);
    wait_for_state(15, 17, "conversion before the recalibration");
    #3.0 ask_search();
    run_search("recalibration between conversions", 40);
    wait_for_state(15, 17, "conversion after the recalibration");
    use_model(0.0);

    // search with stand-in decisions
    $display("logic_bench: search on the stand-in comparator");
    wait_for_state(7, 17, "conversion before enable falls");
    back_to_back = 1'b0;
    calibrate = 1'b0;
    enable = 1'b0;
    wait_for_state(IDLE, 20, "idle before the stand-in search");
    search_plan_values = 18'b110_111_011_110_101_111;
    search_plan_timing = "OLOONJOORJOOLONOOO";
    search_standin = 1'b1;
    repeat (2) @(advanced);
    ask_search();
    run_search("stand-in search", 6);
    search_standin = 1'b0;

    // reset in the middle of a search
    $display("logic_bench: reset in comparison 8 of a search, released with calibrate high, noisy comparator");
    calibrate = 1'b0;
    converter.noise_scale = 1.0;
    set_offset(2.1e-3);
    repeat (3) @(advanced);
    ask_search();
    wait_for_state(SEARCH + LEAD_IN + 2 * 7, 40, "search before reset");
    #20.0 rst_n = 1'b0;
    #0.5;
    check(trim === 6'd32 && calibrated === 1'b0 && sample === 1'b0 && hold === 1'b1 && cmp_clk === 1'b0,
          $sformatf("reset during a search left trim %b calibrated %b sample %b hold %b cmp_clk %b",
                    trim, calibrated, sample, hold, cmp_clk));
    enable = 1'b1;
    repeat (3) @(advanced);
    #5.0 release_reset();
    search_due = 1'b1;
    check_warm_up = 1'b1;
    run_search("search after the reset", 50);
    back_to_back = 1'b1;
    wait_for_state(15, 17, "conversion after the search");
    use_model(0.3);
    wait_for_state(15, 17, "last conversion");
    @(advanced);

    check(results == MODEL_INPUTS + PLANS + 18, $sformatf("%0d results checked", results));
    check(searches == 7, $sformatf("%0d searches", searches));
    $display("logic_bench: %0d conversions, %0d results, %0d searches, %0d checks",
             conversions, results, searches, checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // stop a bench that hangs
  initial begin
    repeat (TIMEOUT_CYCLES) @(posedge clk);
    check(1'b0, $sformatf("bench still running after %0d cycles", TIMEOUT_CYCLES));
    $fatal(1, "logic_bench: timed out with %0d failures", failures);
  end

endmodule
