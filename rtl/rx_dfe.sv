module rx_dfe (
  input  logic               clk_word,
  input  logic               rst_n,
  input  logic [223:0]       word,
  input  logic signed [2:0]  tap_sum,
  input  logic signed [2:0]  tap_diff,
  output logic [31:0]        decisions
);

  function automatic logic [2:0] threshold_index(input logic signed [3:0] level);
    logic signed [4:0] index;
    index = 5'sd3 + 5'(level);
    if (index < 0)
      return 3'd0;
    else if (index > 5'sd6)
      return 3'd6;
    else
      return index[2:0];
  endfunction

  // comparator index for each pair of previous decisions (a, b)
  logic [2:0] index_pp, index_pm, index_mp, index_mm;

  assign index_pp = threshold_index( 4'(tap_sum));
  assign index_pm = threshold_index( 4'(tap_diff));
  assign index_mp = threshold_index(-4'(tap_diff));
  assign index_mm = threshold_index(-4'(tap_sum));

  // candidate decisions, bit 4*i + {a, b} for symbol i
  logic [127:0] candidates;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n)
      candidates <= '0;
    else
      for (int i = 0; i < 32; i++) begin
        candidates[4*i + 3] <= word[7*i + int'(index_pp)];
        candidates[4*i + 2] <= word[7*i + int'(index_pm)];
        candidates[4*i + 1] <= word[7*i + int'(index_mp)];
        candidates[4*i]     <= word[7*i + int'(index_mm)];
      end

  // unrolled loop, seeded by the last two decisions of the previous word
  logic [1:0]  seed;
  logic [31:0] next_decisions;

  assign seed = decisions[31:30];

  always_comb begin
    logic a, b;
    {a, b} = seed;
    for (int i = 0; i < 32; i++) begin
      next_decisions[i] = candidates[4*i + int'({a, b})];
      b = a;
      a = next_decisions[i];
    end
  end

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) decisions <= '0;
    else        decisions <= next_decisions;

endmodule
