module rx_lms
  import rx_training_pkg::*;
(
  input  logic               clk_word,
  input  logic               rst_n,
  input  logic               start,
  input  logic               final_run,
  input  logic [223:0]       word,
  input  logic [31:0]        data,
  input  logic               data_valid,
  output logic signed [11:0] h0,
  output logic signed [11:0] h1,
  output logic signed [11:0] h2,
  output logic signed [2:0]  tap_sum,
  output logic signed [2:0]  tap_diff,
  output logic               finished
);

  // One symbol a word is used, rotating through all 32 positions. Its flash code is taken
  // with the word and meets its decisions two words later, when data holds them.
  logic [4:0] position, position_taken, position_used;
  logic [6:0] code_taken, code_used;
  logic [1:0] earlier;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      position       <= '0;
      position_taken <= '0;
      position_used  <= '0;
      code_taken     <= '0;
      code_used      <= '0;
      earlier        <= '0;
    end else begin
      position       <= position + 5'd1;
      position_taken <= position;
      code_taken     <= word[7 * position +: 7];
      position_used  <= position_taken;
      code_used      <= code_taken;
      earlier        <= data[31:30];
    end

  logic [33:0] history;
  logic        d0, d1, d2;
  logic [2:0]  ones;

  assign history = {data, earlier};
  assign d0      = history[6'(position_used) + 6'd2];
  assign d1      = history[6'(position_used) + 6'd1];
  assign d2      = history[6'(position_used)];

  always_comb begin
    ones = '0;
    for (int k = 0; k < 7; k++)
      ones = ones + 3'(code_used[k]);
  end

  // error sign of the flash level against the expected level
  logic signed [13:0] level, expected;
  logic               skip, raise, lower;

  assign level    = 14'sd200 * 14'(ones) - 14'sd700;
  assign expected = (d0 ? 14'(h0) : -14'(h0)) + (d1 ? 14'(h1) : -14'(h1)) +
                    (d2 ? 14'(h2) : -14'(h2));
  assign skip     = (ones == 3'd7 && expected > 14'(OUTER_LEVEL)) ||
                    (ones == 3'd0 && expected < -14'(OUTER_LEVEL));
  assign raise    = level > expected;
  assign lower    = level < expected;

  // update slots, coarse steps first, then fine steps averaged over the last window
  logic               running;
  logic [14:0]        slot;
  logic [14:0]        last_slot, coarse_end, window_start;
  logic               updating, coarse, averaging;
  logic signed [23:0] sum0, sum1, sum2;

  assign last_slot    = final_run ? 15'(LMS_DISCARD + ADAPT_UPDATES - 1) :
                                    15'(LMS_DISCARD + GAIN_UPDATES - 1);
  assign coarse_end   = final_run ? 15'(LMS_DISCARD + ADAPT_COARSE) :
                                    15'(LMS_DISCARD + GAIN_COARSE);
  assign window_start = last_slot + 15'd1 - (final_run ? 15'(ADAPT_WINDOW) : 15'(GAIN_WINDOW));
  assign updating     = running && data_valid && int'(slot) >= LMS_DISCARD && !skip &&
                        (raise || lower);
  assign coarse       = slot < coarse_end;
  assign averaging    = running && slot >= window_start;

  function automatic logic signed [11:0] stepped(input logic signed [11:0] value,
                                                 input logic up, input logic coarse_step);
    logic signed [12:0] next;
    if (coarse_step)
      next = 13'(value) + (up ? 13'sd4 : -13'sd4);
    else
      next = 13'(value) + (up ? 13'sd1 : -13'sd1);
    if (next > 13'sd2047)
      return 12'sd2047;
    else if (next < -13'sd2047)
      return -12'sd2047;
    else
      return 12'(next);
  endfunction

  function automatic logic signed [11:0] mean(input logic signed [23:0] total,
                                              input logic long_window);
    if (long_window)
      return 12'((total + 24'(ADAPT_WINDOW / 2)) >>> $clog2(ADAPT_WINDOW));
    else
      return 12'((total + 24'(GAIN_WINDOW / 2)) >>> $clog2(GAIN_WINDOW));
  endfunction

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      running  <= 1'b0;
      slot     <= '0;
      h0       <= '0;
      h1       <= '0;
      h2       <= '0;
      sum0     <= '0;
      sum1     <= '0;
      sum2     <= '0;
      finished <= 1'b0;
    end else begin
      finished <= 1'b0;
      if (start) begin
        running <= 1'b1;
        slot    <= '0;
        h0      <= 12'(H0_TARGET);
        h1      <= '0;
        h2      <= '0;
        sum0    <= '0;
        sum1    <= '0;
        sum2    <= '0;
      end else if (running) begin
        slot <= slot + 15'd1;
        if (averaging) begin
          sum0 <= sum0 + 24'(h0);
          sum1 <= sum1 + 24'(h1);
          sum2 <= sum2 + 24'(h2);
        end
        if (slot == last_slot) begin
          running  <= 1'b0;
          finished <= 1'b1;
          h0       <= mean(sum0 + 24'(h0), final_run);
          h1       <= mean(sum1 + 24'(h1), final_run);
          h2       <= mean(sum2 + 24'(h2), final_run);
        end else if (updating) begin
          h0 <= stepped(h0, raise == d0, coarse);
          h1 <= stepped(h1, raise == d1, coarse);
          h2 <= stepped(h2, raise == d2, coarse);
        end
      end
    end

  // thresholds follow the estimates, h1 + h2 and h1 - h2 each rounded to the 50 mV grid
  function automatic logic signed [2:0] grid_step(input logic signed [12:0] value);
    logic [12:0] magnitude;
    logic [1:0]  steps;
    magnitude = value < 0 ? 13'(-value) : 13'(value);
    steps = magnitude >= 13'd500 ? 2'd3 : magnitude >= 13'd300 ? 2'd2 :
            magnitude >= 13'd100 ? 2'd1 : 2'd0;
    return value < 0 ? -3'(steps) : 3'(steps);
  endfunction

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      tap_sum  <= '0;
      tap_diff <= '0;
    end else begin
      tap_sum  <= grid_step(13'(h1) + 13'(h2));
      tap_diff <= grid_step(13'(h1) - 13'(h2));
    end

endmodule
