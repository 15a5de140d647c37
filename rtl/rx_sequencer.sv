module rx_sequencer
  import rx_training_pkg::*;
(
  input  logic               clk_word,
  input  logic               rst_n,
  input  logic               comparators_done,
  input  logic               comparators_fail,
  input  logic               offset_done,
  input  logic               offset_fail,
  input  logic               offset_flat,
  input  logic               baseline_done,
  input  logic               baseline_in_range,
  input  logic               lms_finished,
  input  logic               lms_balanced,
  input  logic signed [11:0] h0,
  input  logic signed [11:0] h1,
  input  logic signed [11:0] h2,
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

  // The line was not idle in the CTLE offset step, which is what the idle wait asks for.
  localparam logic [3:0] NOT_IDLE = IDLE;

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
  // Every code is tried, and among those whose decisions were balanced the code whose data level
  // lies nearest 130 mV is kept if it lies within 30 mV. Otherwise the code that leaves the most
  // data level past the rounding of h1 + h2 and h1 - h2 is kept, if that level reaches 62 mV.
  // Ties go to the higher gain.
  logic               gain_advanced;
  logic               found, found_now;
  logic [12:0]        distance, best_distance;
  logic [2:0]         best_gain;
  logic               nearest;
  logic [12:0]        sum_loss, diff_loss;
  logic signed [13:0] usable, best_usable;
  logic [2:0]         usable_gain;
  logic               more_usable;
  logic               gain_scanned, in_window, usable_enough, gain_failed;
  logic [2:0]         kept_gain;

  assign lms_start    = (step == GAIN && (entry || gain_advanced)) || (step == ADAPT && entry);
  assign lms_final    = step == ADAPT;
  assign distance     = h0 >= 12'(H0_TARGET) ? 13'(h0) - 13'(H0_TARGET) : 13'(H0_TARGET) - 13'(h0);
  assign nearest      = lms_balanced && (!found || distance <= best_distance);
  assign sum_loss     = rounding_loss(13'(h1) + 13'(h2));
  assign diff_loss    = rounding_loss(13'(h1) - 13'(h2));
  assign usable       = 14'(h0) - 14'(sum_loss >= diff_loss ? sum_loss : diff_loss);
  assign more_usable  = lms_balanced && (!found || usable >= best_usable);
  assign found_now    = found || lms_balanced;
  assign gain_scanned = step == GAIN && lms_finished && gain == 3'd7;

  assign in_window     = found_now && (nearest ? distance : best_distance) <= 13'(H0_WINDOW);
  assign usable_enough = found_now && (more_usable ? usable : best_usable) >= 14'(USABLE_MIN);
  assign kept_gain     = in_window || !usable_enough ? (nearest ? gain : best_gain) :
                         (more_usable ? gain : usable_gain);
  assign gain_failed   = !in_window && !usable_enough;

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
        step_done   = gain_scanned;
        step_failed = gain_failed;
        timeout     = 20'(GAIN_TIMEOUT_UI);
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
        next_error = timed_out ? 4'd8 + step : !step_failed ? 4'd0 :
                     step == OFFSET && offset_flat ? NOT_IDLE : step;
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
      best_usable   <= '0;
      usable_gain   <= '0;
      found         <= 1'b0;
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
        if (more_usable) begin
          best_usable <= usable;
          usable_gain <= gain;
        end
        found <= found_now;
        if (gain != 3'd7) begin
          gain          <= gain + 3'd1;
          gain_advanced <= 1'b1;
        end else
          gain <= kept_gain;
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
