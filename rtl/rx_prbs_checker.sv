module rx_prbs_checker (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [31:0] data,
  input  logic        data_valid,
  input  logic        enable,
  input  logic        clear,
  input  logic        restart,
  output logic [31:0] bit_count,
  output logic [31:0] error_count
);

  // last seven bits of the previous word, bit 6 latest
  logic [6:0] previous;
  logic       primed;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      previous <= '0;
      primed   <= 1'b0;
    end else if (data_valid) begin
      previous <= data[31:25];
      primed   <= 1'b1;
    end

  // b(n) against b(n-6) xor b(n-7) from the received bits
  logic [38:0] stream;
  logic [31:0] mismatch;
  logic [5:0]  mismatches;

  assign stream = {data, previous};

  always_comb begin
    mismatches = '0;
    for (int i = 0; i < 32; i++) begin
      mismatch[i] = stream[i + 7] ^ stream[i + 1] ^ stream[i];
      mismatches  = mismatches + 6'(mismatch[i]);
    end
  end

  // saturating counters
  logic        counting;
  logic [32:0] bit_sum;
  logic [32:0] error_sum;

  assign counting  = enable && data_valid && primed;
  assign bit_sum   = {1'b0, bit_count} + 33'd32;
  assign error_sum = {1'b0, error_count} + 33'(mismatches);

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      bit_count   <= '0;
      error_count <= '0;
    end else if (clear) begin
      bit_count   <= '0;
      error_count <= '0;
    end else if (restart) begin
      bit_count   <= counting ? 32'd32 : '0;
      error_count <= counting ? 32'(mismatches) : '0;
    end else if (counting) begin
      bit_count   <= bit_sum[32]   ? '1 : bit_sum[31:0];
      error_count <= error_sum[32] ? '1 : error_sum[31:0];
    end

endmodule
