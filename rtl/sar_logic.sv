// SAR conversion control

`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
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
    output logic [9:0] data,
    output logic       valid
);

  localparam logic [3:0] LAST_TRACK = 4'd3;
  localparam logic [3:0] FIRST_COMPARE = 4'd5;
  localparam logic [3:0] LAST_COMPARE = 4'd14;
  localparam logic [3:0] DONE = 4'd15;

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

  // synchronise start
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) start_sync <= 2'b00;
    else start_sync <= {start_sync[0], enable};

  // step state
  always_comb begin
    next_idle  = 1'b0;
    next_state = state + 4'd1;
    if (!start_sync[1] && (idle || state == DONE)) begin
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

  // register phase outputs
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sample <= 1'b0;
      boost  <= 1'b0;
      hold   <= 1'b1;
      clear  <= 1'b1;
      valid  <= 1'b0;
      active <= '0;
    end else begin
      sample <= !next_idle && next_state <= LAST_TRACK;
      boost  <= !next_idle && next_state != 4'd0 && next_state <= LAST_TRACK;
      hold   <= next_idle || next_state > LAST_TRACK;
      clear  <= next_idle || next_state <= LAST_TRACK || next_state == DONE;
      valid  <= !next_idle && next_state == DONE;
      active <= '0;
      if (!next_idle && next_state >= FIRST_COMPARE && next_state <= LAST_COMPARE)
        active <= 10'd1 << (LAST_COMPARE - next_state);
    end

  // gate comparator clock
  // The enable changes only while clk is low, so cmp_clk has no glitch.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) compare_enable <= 1'b0;
    else compare_enable <= !idle && state >= FIRST_COMPARE - 4'd1 && state < LAST_COMPARE;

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

  // load result
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) data <= '0;
    else if (!next_idle && next_state == DONE) data <= one;

endmodule
