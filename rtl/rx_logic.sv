module rx_logic
  import rx_training_pkg::*;
(
  input  logic         clk_2g,
  input  logic         rst_n,
  input  logic [6:0]   therm0,
  input  logic [6:0]   therm1,
  input  logic [6:0]   therm2,
  input  logic [6:0]   therm3,
  input  logic         det_out,
  output logic [173:0] trim_code,
  output logic [2:0]   ctle_gain,
  output logic         cal_en,
  output logic         cal_input,
  output logic [5:0]   det_code,
  output logic [5:0]   ctle_offset,
  output logic         fast_charge,
  output logic         idle_request,
  output logic [31:0]  data,
  output logic         data_valid,
  output logic         clk_word,
  input  logic [5:0]   reg_addr,
  input  logic [15:0]  reg_wdata,
  input  logic         reg_we,
  output logic [15:0]  reg_rdata,
  input  logic [1:0]   mode,
  output logic         trained,
  output logic [3:0]   error
);

  localparam logic [1:0] PRBS_CHECK = 2'd1;
  localparam logic [1:0] NOISE_SCAN = 2'd2;

  // reset asserted at once and released two edges later in each clock domain
  logic reset_2g_n, reset_word_n;

  rx_reset_sync reset_2g (.clk(clk_2g), .rst_n, .rst_sync_n(reset_2g_n));
  rx_reset_sync reset_word (.clk(clk_word), .rst_n, .rst_sync_n(reset_word_n));

  logic [27:0]       symbols;
  logic              detection;
  logic [223:0]      word;
  logic [7:0]        detections;
  logic signed [2:0] tap_sum;
  logic signed [2:0] tap_diff;

  rx_capture capture (
    .clk_2g, .rst_n(reset_2g_n), .therm0, .therm1, .therm2, .therm3, .det_out, .symbols, .detection
  );

  rx_deserialiser deserialiser (
    .clk_2g, .rst_n(reset_2g_n), .symbols, .detection, .word, .detections, .clk_word
  );

  rx_dfe dfe (
    .clk_word, .rst_n(reset_word_n), .word, .tap_sum, .tap_diff, .decisions(data)
  );

  // data holds decisions from real symbols from the fourth word clock on
  logic [1:0] fill;

  always_ff @(posedge clk_word or negedge reset_word_n)
    if (!reset_word_n) begin
      fill       <= '0;
      data_valid <= 1'b0;
    end else begin
      if (fill != 2'd3)
        fill <= fill + 2'd1;
      data_valid <= fill == 2'd3;
    end

  // training
  logic [3:0]         step;
  logic               comparators_active, offset_active;
  logic               trim_start, trim_count, trim_decide;
  logic               comparators_done, comparators_fail, offset_done, offset_fail;
  logic               baseline_start, baseline_done, baseline_in_range;
  logic               lms_start, lms_final, lms_finished, lms_balanced;
  logic signed [11:0] h0, h1, h2;
  logic signed [2:0]  trained_sum, trained_diff;
  logic [2:0]         trained_gain;
  logic [5:0]         offset_code, span, dither;
  logic signed [6:0]  span_measured;
  logic               offset_step_done, offset_step_fail, offset_flat, dither_up, dithering;

  rx_sequencer sequencer (
    .clk_word, .rst_n(reset_word_n), .comparators_done, .comparators_fail,
    .offset_done(offset_step_done), .offset_fail(offset_step_fail), .offset_flat,
    .baseline_done, .baseline_in_range, .lms_finished, .lms_balanced, .h0, .h1, .h2, .step,
    .comparators_active, .offset_active, .trim_start, .trim_count, .trim_decide,
    .baseline_start, .lms_start, .lms_final, .gain(trained_gain), .fast_charge, .idle_request,
    .cal_en, .cal_input, .trained, .error
  );

  rx_trim trim (
    .clk_word, .rst_n(reset_word_n), .word, .detections, .comparators_active, .offset_active,
    .start(trim_start), .count(trim_count), .decide(trim_decide), .trim_code,
    .ctle_offset(offset_code), .comparators_done, .comparators_fail, .offset_done, .offset_fail
  );

  rx_dither dither_control (
    .clk_word, .rst_n(reset_word_n), .word, .offset_active, .start(trim_start),
    .count(trim_count), .decide(trim_decide), .offset_code, .offset_done, .offset_fail,
    .dithering, .dither, .ctle_offset, .step_done(offset_step_done),
    .step_fail(offset_step_fail), .step_flat(offset_flat), .span_measured, .span, .dither_up
  );

  rx_lms lms (
    .clk_word, .rst_n(reset_word_n), .start(lms_start), .final_run(lms_final), .word, .data,
    .data_valid, .span, .dither_up, .dither, .dithering, .h0, .h1, .h2, .tap_sum(trained_sum),
    .tap_diff(trained_diff), .finished(lms_finished), .balanced(lms_balanced)
  );

  // a mode restarts its own counters when it is entered
  logic       scan_enable;
  logic [1:0] mode_before;
  logic       check_clear, check_untrained;
  logic       check_restart;

  always_ff @(posedge clk_word or negedge reset_word_n)
    if (!reset_word_n) mode_before <= '0;
    else               mode_before <= mode;

  // The checker counts only once trained and starts again when it may begin, unless the host
  // has asked it to count on a lane whose codes it wrote.
  logic [3:0] trained_words;
  logic       check_ready, check_began;

  always_ff @(posedge clk_word or negedge reset_word_n)
    if (!reset_word_n)
      trained_words <= '0;
    else if (!trained)
      trained_words <= '0;
    else if (!check_ready)
      trained_words <= trained_words + 4'd1;

  assign check_ready   = int'(trained_words) == CHECK_WAIT;
  assign check_began   = trained && int'(trained_words) == CHECK_WAIT - 1;
  assign check_restart = (mode == PRBS_CHECK && mode_before != PRBS_CHECK) || check_began;
  assign scan_enable   = mode == NOISE_SCAN && trained;

  logic [15:0]        det_baseline;
  logic signed [15:0] droop;
  logic [15:0]        sweeps;

  rx_detector detector (
    .clk_word, .rst_n(reset_word_n), .detections, .baseline_start, .scan_enable, .det_code,
    .baseline(det_baseline), .baseline_done, .baseline_in_range, .droop, .sweeps
  );

  logic [31:0] bit_count;
  logic [31:0] error_count;

  rx_prbs_checker prbs_checker (
    .clk_word, .rst_n(reset_word_n), .data, .data_valid,
    .enable(mode == PRBS_CHECK && (check_ready || check_began || check_untrained)),
    .clear(check_clear),
    .restart(check_restart),
    .bit_count, .error_count
  );

  rx_registers registers (
    .clk_word, .rst_n(reset_word_n), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .bit_count, .error_count, .step, .trained, .error, .trained_sum, .trained_diff,
    .trained_gain, .det_code, .ctle_offset, .det_baseline, .h0(16'(h0)), .h1(16'(h1)),
    .h2(16'(h2)), .droop, .sweeps, .dither_span(16'(span_measured)), .trim_code, .tap_sum,
    .tap_diff, .ctle_gain, .check_clear, .check_untrained
  );

endmodule
