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
  input  logic [5:0]         span,
  input  logic               dither_up,
  output logic [5:0]         dither,
  output logic               dithering,
  output logic signed [11:0] h0,
  output logic signed [11:0] h1,
  output logic signed [11:0] h2,
  output logic signed [2:0]  tap_sum,
  output logic signed [2:0]  tap_diff,
  output logic               finished,
  output logic               balanced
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

  // Error sign of the flash level less the dither, j / span of a 50 mV cell, against the
  // expected level. Both sides are scaled by the span to avoid a divider. The residual output
  // offset is adapted with the taps, because a level used on one polarity only takes it up.
  logic signed [11:0] offset;
  logic signed [14:0] level, expected, centred;
  logic signed [20:0] scaled, moved, difference;
  logic               skip, raise, lower;

  assign level      = 15'sd200 * 15'(ones) - 15'sd700;
  assign expected   = 15'(offset) + (d0 ? 15'(h0) : -15'(h0)) + (d1 ? 15'(h1) : -15'(h1)) +
                      (d2 ? 15'(h2) : -15'(h2));
  assign centred    = expected + (dither_up ? 15'(DITHER_CENTRE) : -15'(DITHER_CENTRE));
  assign skip       = centred > 15'(OUTER_LEVEL) || centred < -15'(OUTER_LEVEL);
  assign scaled     = $signed({15'd0, span}) * 21'(level - expected);
  assign moved      = 21'sd200 * $signed({15'd0, dither});
  assign difference = dither_up ? scaled - moved : scaled + moved;
  assign raise      = difference > 0;
  assign lower      = difference < 0;

  // update slots, coarse steps first, then fine steps averaged over the last window
  logic               running;
  logic [14:0]        slot;
  logic [14:0]        last_slot, coarse_end, window_start, hold;
  logic               updating, coarse, averaging, advancing;
  logic signed [25:0] sum0, sum1, sum2;

  assign last_slot    = final_run ? 15'(ADAPT_WORDS - 1) : 15'(GAIN_WORDS - 1);
  assign coarse_end   = final_run ? 15'(ADAPT_COARSE) : 15'(GAIN_COARSE);
  assign window_start = last_slot + 15'd1 - (final_run ? 15'(ADAPT_WINDOW) : 15'(GAIN_WINDOW));
  assign hold         = slot % 15'(DITHER_WORDS);
  assign updating     = running && data_valid && int'(hold) >= LMS_DISCARD && !skip &&
                        (raise || lower);
  assign coarse       = slot < coarse_end;
  assign averaging    = running && slot >= window_start;
  assign advancing    = running && int'(hold) == DITHER_WORDS - 1 && slot != last_slot;
  assign dithering    = running;

  // Dither order is the low bits of a turn counter reversed, which spreads any run of holds
  // across the cell. A value at or above the span is passed over, and the one after it never
  // is, because its top bit is clear.
  logic [2:0] span_bits;
  logic [5:0] turn, next_turn;

  function automatic logic [5:0] reversed(input logic [5:0] value, input logic [2:0] bits);
    logic [5:0] flipped;
    for (int b = 0; b < 6; b++)
      flipped[b] = value[5 - b];
    return flipped >> (3'd6 - bits);
  endfunction

  assign span_bits = span > 6'd32 ? 3'd6 : span > 6'd16 ? 3'd5 : span > 6'd8 ? 3'd4 :
                     span > 6'd4 ? 3'd3 : span > 6'd2 ? 3'd2 : span > 6'd1 ? 3'd1 : 3'd0;
  assign next_turn = reversed(turn + 6'd1, span_bits) < span ? turn + 6'd1 : turn + 6'd2;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      turn   <= '0;
      dither <= '0;
    end else if (start) begin
      turn   <= '0;
      dither <= '0;
    end else if (advancing) begin
      turn   <= next_turn;
      dither <= reversed(next_turn, span_bits);
    end

  // An idle line gives decisions of one sign, which moves h0 and the offset together to any value,
  // so a run counts only when each sign makes up a quarter of the updates in its last window.
  logic [13:0] updates, positive;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      updates  <= '0;
      positive <= '0;
      balanced <= 1'b0;
    end else if (start) begin
      updates  <= '0;
      positive <= '0;
      balanced <= 1'b0;
    end else if (running) begin
      if (slot == last_slot)
        balanced <= updates != '0 && 16'(positive) * 16'd4 >= 16'(updates) &&
                    16'(updates - positive) * 16'd4 >= 16'(updates);
      else if (averaging && updating) begin
        updates  <= updates + 14'd1;
        positive <= positive + 14'(d0);
      end
    end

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

  function automatic logic signed [11:0] mean(input logic signed [25:0] total,
                                              input logic long_window);
    if (long_window)
      return 12'((total + 26'(ADAPT_WINDOW / 2)) >>> $clog2(ADAPT_WINDOW));
    else
      return 12'((total + 26'(GAIN_WINDOW / 2)) >>> $clog2(GAIN_WINDOW));
  endfunction

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      running  <= 1'b0;
      slot     <= '0;
      h0       <= 12'(H0_TARGET);
      h1       <= '0;
      h2       <= '0;
      offset   <= '0;
      sum0     <= '0;
      sum1     <= '0;
      sum2     <= '0;
      finished <= 1'b0;
    end else begin
      finished <= 1'b0;
      if (start) begin
        running <= 1'b1;
        slot    <= '0;
        sum0    <= '0;
        sum1    <= '0;
        sum2    <= '0;
      end else if (running) begin
        slot <= slot + 15'd1;
        if (averaging) begin
          sum0 <= sum0 + 26'(h0);
          sum1 <= sum1 + 26'(h1);
          sum2 <= sum2 + 26'(h2);
        end
        if (slot == last_slot) begin
          running  <= 1'b0;
          finished <= 1'b1;
          h0       <= mean(sum0 + 26'(h0), final_run);
          h1       <= mean(sum1 + 26'(h1), final_run);
          h2       <= mean(sum2 + 26'(h2), final_run);
        end else if (updating) begin
          h0 <= stepped(h0, raise == d0, coarse);
          h1 <= stepped(h1, raise == d1, coarse);
          h2 <= stepped(h2, raise == d2, coarse);
          offset <= stepped(offset, raise, coarse);
        end
      end
    end

  // thresholds follow the estimates, h1 + h2 and h1 - h2 each rounded to the 50 mV grid
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      tap_sum  <= '0;
      tap_diff <= '0;
    end else begin
      tap_sum  <= grid_step(13'(h1) + 13'(h2));
      tap_diff <= grid_step(13'(h1) - 13'(h2));
    end

endmodule
