module rx_sequencer
  import rx_training_pkg::*;
(
  input  logic               clk_word,
  input  logic               rst_n,
  input  logic               comparators_done,
  input  logic               comparators_fail,
  input  logic               offset_done,
  input  logic               offset_fail,
  input  logic               baseline_done,
  input  logic               baseline_in_range,
  input  logic               lms_finished,
  input  logic signed [11:0] h0,
  output logic [3:0]         step,
  output logic               comparators_active,
  output logic               offset_active,
  output logic               trim_start,
  output logic               trim_count,
  output logic               trim_decide,
  output logic               baseline_start,
  output logic               lms_start,
  output logic               lms_final,
  output logic [2:0]         gain,
  output logic               fast_charge,
  output logic               idle_request,
  output logic               cal_en,
  output logic               cal_input,
  output logic               trained,
  output logic [3:0]         error
);

  localparam logic [3:0] SETTLE   = 4'd1;
  localparam logic [3:0] IDLE     = 4'd2;
  localparam logic [3:0] TRIM     = 4'd3;
  localparam logic [3:0] OFFSET   = 4'd4;
  localparam logic [3:0] BASELINE = 4'd5;
  localparam logic [3:0] GAIN     = 4'd6;
  localparam logic [3:0] ADAPT    = 4'd7;
  localparam logic [3:0] DONE     = 4'd8;

  if (TIMEOUT_SUM_UI >= 2 ** 20) begin : timeout_check
    $error("training time-outs sum to %0d UI", TIMEOUT_SUM_UI);
  end

  // UI since the step began, counted a word at a time
  logic [19:0] ui;
  logic [3:0]  slot;
  logic        entry;

  assign entry = ui == '0;

  // trim decisions, discarded words first
  assign comparators_active = step == TRIM;
  assign offset_active      = step == OFFSET;
  assign trim_start         = entry;
  assign trim_count         = int'(slot) >= DISCARD_WORDS;
  assign trim_decide        = int'(slot) == SLOT_WORDS - 1;
  assign baseline_start     = step == BASELINE && entry;

  // gain step, one short adaptation a code
  // Every code is tried, and the code whose data level lies nearest 130 mV is kept. Two
  // codes can still tie on the 0.25 mV grid of the estimate, and a tie goes to the higher gain.
  logic                gain_advanced;
  logic [12:0]         distance;
  logic [12:0]         best_distance;
  logic [2:0]          best_gain;
  logic                nearest;
  logic                gain_scanned;

  assign lms_start    = (step == GAIN && (entry || gain_advanced)) || (step == ADAPT && entry);
  assign lms_final    = step == ADAPT;
  assign distance     = h0 >= 12'(H0_TARGET) ? 13'(h0) - 13'(H0_TARGET) : 13'(H0_TARGET) - 13'(h0);
  assign nearest      = gain == 3'd0 || distance <= best_distance;
  assign gain_scanned = lms_finished && gain == 3'd7;

  // step end, failure and time-out
  logic        step_done, step_failed, timed_out;
  logic [19:0] timeout;
  logic [3:0]  next_step, next_error;

  always_comb begin
    step_done   = 1'b0;
    step_failed = 1'b0;
    timeout     = '1;
    case (step)
      SETTLE: begin
        step_done = int'(ui) == SETTLE_UI - WORD_UI;
        timeout   = 20'(SETTLE_TIMEOUT_UI);
      end
      IDLE: begin
        step_done = int'(ui) == IDLE_UI - WORD_UI;
        timeout   = 20'(IDLE_TIMEOUT_UI);
      end
      TRIM: begin
        step_done   = comparators_done;
        step_failed = comparators_fail;
        timeout     = 20'(TRIM_TIMEOUT_UI);
      end
      OFFSET: begin
        step_done   = offset_done;
        step_failed = offset_fail;
        timeout     = 20'(OFFSET_TIMEOUT_UI);
      end
      BASELINE: begin
        step_done   = baseline_done;
        step_failed = !baseline_in_range;
        timeout     = 20'(BASELINE_TIMEOUT_UI);
      end
      GAIN: begin
        step_done = gain_scanned && (nearest ? distance : best_distance) <= 13'(H0_WINDOW);
        timeout   = 20'(GAIN_TIMEOUT_UI);
      end
      ADAPT: begin
        step_done = lms_finished;
        timeout   = 20'(ADAPT_TIMEOUT_UI);
      end
      default: ;
    endcase
    timed_out = step != DONE && !step_done && ui >= timeout;

    next_step  = step;
    next_error = error;
    if (step_done || timed_out) begin
      next_step = step + 4'd1;
      if (error == 4'd0)
        next_error = timed_out ? 4'd8 + step : step_failed ? step : 4'd0;
    end
  end

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      step          <= SETTLE;
      error         <= '0;
      ui            <= '0;
      slot          <= '0;
      gain          <= '0;
      gain_advanced <= 1'b0;
      best_distance <= '0;
      best_gain     <= '0;
    end else begin
      step          <= next_step;
      error         <= next_error;
      gain_advanced <= 1'b0;
      if (next_step != step) begin
        ui   <= '0;
        slot <= '0;
      end else if (step != DONE) begin
        ui   <= ui + 20'(WORD_UI);
        slot <= int'(slot) == SLOT_WORDS - 1 ? '0 : slot + 4'd1;
      end
      if (step == GAIN && lms_finished) begin
        if (nearest) begin
          best_distance <= distance;
          best_gain     <= gain;
        end
        if (gain != 3'd7) begin
          gain          <= gain + 3'd1;
          gain_advanced <= 1'b1;
        end else if (!nearest) begin
          gain <= best_gain;
        end
      end
    end

  // switches and status change with the step
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      fast_charge  <= 1'b1;
      idle_request <= 1'b1;
      cal_en       <= 1'b0;
      cal_input    <= 1'b0;
      trained      <= 1'b0;
    end else begin
      fast_charge  <= next_step == SETTLE;
      idle_request <= next_step <= OFFSET;
      cal_en       <= next_step == TRIM;
      cal_input    <= next_step == TRIM;
      trained      <= next_step == DONE && next_error == 4'd0;
    end

endmodule
