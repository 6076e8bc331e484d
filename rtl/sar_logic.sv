// SAR conversion control

`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       calibrate,
    input  logic       ready,
    input  logic       decision,
    output logic       sample,
    output logic       boost,
    output logic       hold,
    output logic       cmp_clk,
    output logic [8:0] ref_p,
    output logic [8:0] gnd_p,
    output logic [8:0] ref_n,
    output logic [8:0] gnd_n,
    output logic [5:0] trim,
    output logic [9:0] data,
    output logic       valid,
    output logic       calibrated
);

  localparam logic [3:0] LAST_TRACK = 4'd3;
  localparam logic [3:0] FIRST_COMPARE = 4'd5;
  localparam logic [3:0] LAST_COMPARE = 4'd14;
  localparam logic [3:0] DONE = 4'd15;

  // The first comparison of a search after reset comes at the 49th rising edge
  // of clk, more than 1500 ns after rst_n rises, because the VCM buffer must
  // settle before the comparator sees it. A search reaches its first
  // comparison two cycles after it starts.
  localparam int WARM_UP_CYCLES = 48;
  localparam int LEAD_IN = 2;
  localparam logic [5:0] MIDDLE_TRIM = 6'b100000;

  // search phases
  localparam logic [1:0] SEARCH_OPEN = 2'd0;
  localparam logic [1:0] SEARCH_TRACK = 2'd1;
  localparam logic [1:0] SEARCH_COMPARE = 2'd2;
  localparam logic [1:0] SEARCH_CLOSE = 2'd3;

  logic [1:0] start_sync;
  logic       idle;
  logic [3:0] state;
  logic       next_idle;
  logic [3:0] next_state;
  logic       clear;
  logic       compare_enable;
  logic [9:0] active;
  logic [9:0] one;
  logic [9:0] zero;
  logic [9:0] late;
  logic [9:0] open_bit;
  logic [9:0] taken_zero;

  logic [1:0] calibrate_sync;
  logic       calibrate_last;
  logic       calibrate_rose;
  logic       request;
  logic [5:0] warm_up;
  logic       warm;
  logic       start_search;
  logic       searching;
  logic [1:0] phase;
  logic [2:0] trial;
  logic [1:0] round;
  logic       next_searching;
  logic [1:0] next_phase;
  logic [2:0] next_trial;
  logic [1:0] next_round;
  logic       conversion_sample;
  logic       search_sample;
  logic       open_rise;
  logic       open_fall;
  logic       ballot_open;
  logic       vote;
  logic       first_vote;
  logic       second_vote;
  logic       too_high;

  // synchronise start
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) start_sync <= 2'b00;
    else start_sync <= {start_sync[0], enable};

  // synchronise calibrate
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      calibrate_sync <= 2'b00;
      calibrate_last <= 1'b0;
    end else begin
      calibrate_sync <= {calibrate_sync[0], calibrate};
      calibrate_last <= calibrate_sync[1];
    end

  assign calibrate_rose = calibrate_sync[1] && !calibrate_last;

  // count the warm-up after reset
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) warm_up <= '0;
    else if (!warm) warm_up <= warm_up + 6'd1;

  assign warm = warm_up == 6'(WARM_UP_CYCLES - LEAD_IN);

  // step state
  // A search starts only between conversions, and no conversion starts while
  // one is asked for or running.
  assign start_search = (request || calibrate_rose) && !searching && warm && (idle || state == DONE);

  always_comb begin
    next_idle  = 1'b0;
    next_state = state + 4'd1;
    if ((!start_sync[1] || request || calibrate_rose || searching) && (idle || state == DONE)) begin
      next_idle  = 1'b1;
      next_state = DONE;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      idle  <= 1'b1;
      state <= DONE;
    end else begin
      idle  <= next_idle;
      state <= next_state;
    end

  // step the search
  // Each comparison takes a track cycle and a compare cycle, three for each
  // trim bit from bit 5 down. An opening cycle comes before the first track
  // and a closing cycle after the last comparison.
  always_comb begin
    next_searching = searching;
    next_phase     = phase;
    next_trial     = trial;
    next_round     = round;
    if (start_search) begin
      next_searching = 1'b1;
      next_phase     = SEARCH_OPEN;
      next_trial     = 3'd5;
      next_round     = 2'd0;
    end else if (searching) begin
      case (phase)
        SEARCH_OPEN, SEARCH_TRACK: next_phase = phase + 2'd1;
        SEARCH_COMPARE: begin
          next_phase = SEARCH_TRACK;
          if (round != 2'd2) begin
            next_round = round + 2'd1;
          end else begin
            next_round = 2'd0;
            if (trial == 3'd0) next_phase = SEARCH_CLOSE;
            else next_trial = trial - 3'd1;
          end
        end
        default: next_searching = 1'b0;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      request    <= 1'b0;
      searching  <= 1'b0;
      phase      <= SEARCH_OPEN;
      trial      <= '0;
      round      <= '0;
      calibrated <= 1'b0;
    end else begin
      if (start_search) request <= 1'b0;
      else if (calibrate_rose && !searching) request <= 1'b1;
      searching <= next_searching;
      phase     <= next_phase;
      trial     <= next_trial;
      round     <= next_round;
      if (start_search) calibrated <= 1'b0;
      else if (searching && !next_searching) calibrated <= 1'b1;
    end

  // register phase outputs
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      conversion_sample <= 1'b0;
      boost  <= 1'b0;
      hold   <= 1'b1;
      clear  <= 1'b1;
      valid  <= 1'b0;
      active <= '0;
    end else begin
      conversion_sample <= !next_idle && next_state <= LAST_TRACK;
      boost  <= !next_idle && next_state != 4'd0 && next_state <= LAST_TRACK;
      hold   <= next_idle || next_state > LAST_TRACK;
      clear  <= next_idle || next_state <= LAST_TRACK || next_state == DONE;
      valid  <= !next_idle && next_state == DONE;
      active <= '0;
      if (!next_idle && next_state >= FIRST_COMPARE && next_state <= LAST_COMPARE)
        active <= 10'd1 << (LAST_COMPARE - next_state);
    end

  // track the top plates in the search
  // The search samples from the falling edge, so the top plates float for half
  // a cycle before cmp_clk rises. hold stays high, so the input switches stay
  // open. The two sample registers are never high together and change on
  // opposite edges, so their OR has no glitch.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) search_sample <= 1'b0;
    else search_sample <= searching && (phase == SEARCH_OPEN || phase == SEARCH_COMPARE);

  assign sample = conversion_sample | search_sample;

  // gate comparator clock
  // The enable changes only while clk is low, so cmp_clk has no glitch.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) compare_enable <= 1'b0;
    else compare_enable <= (!idle && state >= FIRST_COMPARE - 4'd1 && state < LAST_COMPARE)
                        || (searching && phase == SEARCH_TRACK);

  assign cmp_clk = clk & compare_enable;

  // capture decisions on ready
  // Only the active bit takes the decision, unless the fallback has already
  // taken it as 0.
  assign open_bit = active & ~late;

  always_ff @(posedge ready or posedge clear)
    if (clear) begin
      one  <= '0;
      zero <= '0;
    end else begin
      one  <= (one & ~open_bit) | (open_bit & {10{decision}});
      zero <= (zero & ~open_bit) | (open_bit & {10{!decision}});
    end

  // take a missing decision as 0
  // A ready that has not risen by the falling edge is ignored from then on, so a
  // metastable comparison costs one LSB and never stalls the conversion.
  always_ff @(negedge clk or posedge clear)
    if (clear) late <= '0;
    else late <= late | (active & ~(one | zero));

  // drive capacitors
  // Decision D(k+1) moves capacitor k, and D0 moves nothing. A ready at the
  // falling edge can set a bit's one and late together, so a captured 1 wins
  // and a plate never gets its VREF and ground drivers at once.
  assign taken_zero = zero | (late & ~one);

  assign ref_p = one[9:1];
  assign gnd_n = one[9:1];
  assign gnd_p = taken_zero[9:1];
  assign ref_n = taken_zero[9:1];

  // take each search decision
  // The ballot opens at the rising edge of a compare cycle and is cleared
  // from the falling edge, so a ready after the falling edge counts as 0 like a
  // missing one. open_rise and open_fall change on opposite edges, so their XOR
  // has no glitch.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) open_rise <= 1'b0;
    else open_rise <= open_rise ^ (next_searching && next_phase == SEARCH_COMPARE);

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) open_fall <= 1'b0;
    else open_fall <= open_rise;

  assign ballot_open = open_rise ^ open_fall;

  always_ff @(posedge ready or negedge ballot_open)
    if (!ballot_open) vote <= 1'b0;
    else vote <= decision;

  // count the votes of each trim bit
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      first_vote  <= 1'b0;
      second_vote <= 1'b0;
      too_high    <= 1'b0;
    end else if (searching && phase == SEARCH_COMPARE) begin
      case (round)
        2'd0: first_vote <= vote;
        2'd1: second_vote <= vote;
        default: too_high <= (first_vote && second_vote) || (first_vote && vote) || (second_vote && vote);
      endcase
    end

  // search the trim
  // The trim moves only at the rising edge that starts a track or the closing
  // cycle, while sample is high and its units sit on VCM, and never while the
  // top plates float. A majority of 1 means that the trial code is too high,
  // so its bit is cleared.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trim <= MIDDLE_TRIM;
    end else if (searching && phase == SEARCH_OPEN) begin
      trim <= MIDDLE_TRIM;
    end else if (searching && phase == SEARCH_COMPARE && round == 2'd2) begin
      if (too_high) trim[trial] <= 1'b0;
      if (trial != 3'd0) trim[trial-3'd1] <= 1'b1;
    end

  // load result
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) data <= '0;
    else if (!next_idle && next_state == DONE) data <= one;

endmodule
