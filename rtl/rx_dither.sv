module rx_dither
  import rx_training_pkg::*;
(
  input  logic               clk_word,
  input  logic               rst_n,
  input  logic [223:0]       word,
  input  logic               offset_active,
  input  logic               start,
  input  logic               count,
  input  logic               decide,
  input  logic [5:0]         offset_code,
  input  logic               offset_done,
  input  logic               offset_fail,
  input  logic               dithering,
  input  logic [5:0]         dither,
  output logic [5:0]         ctle_offset,
  output logic               step_done,
  output logic               step_fail,
  output logic               step_flat,
  output logic signed [6:0]  span_measured,
  output logic [5:0]         span,
  output logic               dither_up
);

  function automatic logic signed [6:0] signed_code(input logic [5:0] code);
    return code[5] ? -7'(code[4:0]) : 7'(code[4:0]);
  endfunction

  // The span is measured on the side of c0 with more DAC codes left. A negative code raises
  // the output, so for c0 >= 0 the output is raised onto the +50 mV comparators (k = 4).
  logic signed [6:0] centre;
  logic [5:0]        pooled;

  assign centre    = signed_code(offset_code);
  assign dither_up = centre >= 0;

  always_comb begin
    logic [5:0] total;
    total = '0;
    for (int i = 0; i < 32; i++)
      total = total + 6'(dither_up ? word[7 * i + 4] : word[7 * i + 2]);
    pooled = total;
  end

  // steepness check at c0 - 2 and then c0 + 2 on the pooled k = 3 comparators, after c0 is found
  logic              steep_active, steep_done, steep_high, steep_pass;
  logic [8:0]        steep_ones, steep_total, ones_low;
  logic [5:0]        k3_pooled;
  logic signed [6:0] steep_code;

  always_comb begin
    logic [5:0] total;
    total = '0;
    for (int i = 0; i < 32; i++)
      total = total + 6'(word[7 * i + 3]);
    k3_pooled = total;
  end

  assign steep_active = offset_active && offset_done && !offset_fail && !steep_done;
  assign steep_code   = steep_high ? centre + 7'(STEEP_CODES) : centre - 7'(STEEP_CODES);
  assign steep_total  = steep_ones + (count ? 9'(k3_pooled) : '0);

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      steep_done <= 1'b0;
      steep_high <= 1'b0;
      steep_pass <= 1'b0;
      steep_ones <= '0;
      ones_low   <= '0;
    end else if (offset_active && start) begin
      steep_done <= 1'b0;
      steep_high <= 1'b0;
      steep_pass <= 1'b0;
      steep_ones <= '0;
      ones_low   <= '0;
    end else if (steep_active) begin
      if (decide) begin
        steep_ones <= '0;
        steep_high <= 1'b1;
        if (!steep_high)
          ones_low <= steep_total;
        else begin
          steep_done <= 1'b1;
          steep_pass <= int'(ones_low) - int'(steep_total) >= STEEP_ONES;
        end
      end else if (count)
        steep_ones <= steep_total;
    end

  // span search, after the steepness check has passed
  logic              searching;
  logic [5:0]        span_code;
  logic              span_done, span_fail;
  logic signed [6:0] edge_code;
  logic              span_valid;

  assign searching = offset_active && offset_done && !offset_fail && steep_done && steep_pass;

  rx_sar #(.SAMPLES(OFFSET_SAMPLES)) span_sar (
    .clk_word, .rst_n,
    .start(offset_active && start),
    .count(searching && count),
    .decide(searching && decide),
    .ones(9'(pooled)),
    .code(span_code),
    .done(span_done),
    .fail(span_fail)
  );

  assign edge_code     = signed_code(span_code);
  assign span_measured = dither_up ? centre - edge_code : edge_code - centre;
  assign span_valid    = offset_done && !offset_fail && span_done && !span_fail &&
                         span_measured >= 7'(SPAN_MIN);
  assign span          = span_valid ? 6'(span_measured) : 6'd1;

  assign step_done = offset_done && (offset_fail || (steep_done && (!steep_pass || span_done)));
  assign step_fail = offset_fail || !steep_pass || !span_valid;
  assign step_flat = !offset_fail && !steep_pass;

  // Dither code j steps from c0 towards the span's edge, so every code used was reached by
  // the search. Without a valid span the lms holds j at 0.
  always_comb
    if (steep_active)
      ctle_offset = sign_magnitude(steep_code > 7'sd31 ? 7'sd31 : steep_code < -7'sd31 ? -7'sd31 :
                                   steep_code);
    else if (searching && !span_done)
      ctle_offset = span_code;
    else if (dithering)
      ctle_offset = sign_magnitude(dither_up ? centre - 7'(dither) : centre + 7'(dither));
    else
      ctle_offset = offset_code;

endmodule
