module rx_trim
  import rx_training_pkg::*;
(
  input  logic         clk_word,
  input  logic         rst_n,
  input  logic [223:0] word,
  input  logic [7:0]   detections,
  input  logic         comparators_active,
  input  logic         offset_active,
  input  logic         start,
  input  logic         count,
  input  logic         decide,
  output logic [173:0] trim_code,
  output logic [5:0]   ctle_offset,
  output logic         comparators_done,
  output logic         comparators_fail,
  output logic         offset_done,
  output logic         offset_fail
);

  // comparator c = 7s + k sees eight cycles of slice s a word
  logic [28:0][7:0] samples;
  logic [28:0][3:0] ones;
  logic [28:0]      done;
  logic [28:0]      fail;

  for (genvar c = 0; c < 28; c++) begin : cycle
    for (genvar j = 0; j < 8; j++) begin : sample
      assign samples[c][j] = word[7 * (4 * j + c / 7) + c % 7];
    end
  end

  assign samples[28] = detections;

  for (genvar c = 0; c < 29; c++) begin : tally
    assign ones[c] = 4'(samples[c][0]) + 4'(samples[c][1]) + 4'(samples[c][2]) +
                     4'(samples[c][3]) + 4'(samples[c][4]) + 4'(samples[c][5]) +
                     4'(samples[c][6]) + 4'(samples[c][7]);
  end

  for (genvar c = 0; c < 29; c++) begin : comparator
    rx_sar #(.SAMPLES(TRIM_SAMPLES)) sar (
      .clk_word, .rst_n,
      .start(comparators_active && start),
      .count(comparators_active && count),
      .decide(comparators_active && decide),
      .ones(7'(ones[c])),
      .code(trim_code[6 * c +: 6]),
      .done(done[c]),
      .fail(fail[c])
    );
  end

  assign comparators_done = &done;
  assign comparators_fail = |fail;

  // four zero-threshold comparators pooled, 32 samples a word
  logic [5:0] pooled;

  always_comb begin
    logic [5:0] total;
    total = '0;
    for (int i = 0; i < 32; i++)
      total = total + 6'(word[7 * i + 3]);
    pooled = total;
  end

  rx_sar #(.SAMPLES(OFFSET_SAMPLES)) offset_sar (
    .clk_word, .rst_n,
    .start(offset_active && start),
    .count(offset_active && count),
    .decide(offset_active && decide),
    .ones(9'(pooled)),
    .code(ctle_offset),
    .done(offset_done),
    .fail(offset_fail)
  );

endmodule
