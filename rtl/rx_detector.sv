module rx_detector
  import rx_training_pkg::*;
(
  input  logic               clk_word,
  input  logic               rst_n,
  input  logic [7:0]         detections,
  input  logic               baseline_start,
  input  logic               scan_enable,
  output logic [5:0]         det_code,
  output logic [15:0]        baseline,
  output logic               baseline_done,
  output logic               baseline_in_range,
  output logic signed [15:0] droop,
  output logic [15:0]        sweeps
);

  localparam int SUM_WIDTH = $clog2(DETECTOR_CODES * CODE_WORDS * 8 + 1);
  localparam int LOWEST    = 8 * CODE_WORDS * 8;
  localparam int HIGHEST   = 56 * CODE_WORDS * 8;

  logic [3:0] above;

  always_comb begin
    above = '0;
    for (int j = 0; j < 8; j++)
      above = above + 4'(detections[j]);
  end

  // sweep of all codes, the first words after each code change discarded
  logic                 sweeping;
  logic                 scanning;
  logic                 scan_before;
  logic [5:0]           code;
  logic [5:0]           slot;
  logic [SUM_WIDTH-1:0] sum;
  logic [SUM_WIDTH-1:0] next_sum;
  logic [SUM_WIDTH-1:0] baseline_sum;
  logic [5:0]           parked_code;
  logic                 sweep_end;

  assign next_sum  = int'(slot) >= DISCARD_WORDS ? sum + SUM_WIDTH'(above) : sum;
  assign sweep_end = sweeping && code == 6'd63 && int'(slot) == DISCARD_WORDS + CODE_WORDS - 1;

  // droop referred to the supply in 0.25 mV, one 2 mV tap of the half supply being 256 samples
  logic signed [SUM_WIDTH+1:0] difference;

  assign difference = (SUM_WIDTH + 2)'(baseline_sum) - (SUM_WIDTH + 2)'(next_sum) + 'sd8;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      sweeping          <= 1'b0;
      scanning          <= 1'b0;
      scan_before       <= 1'b0;
      code              <= '0;
      slot              <= '0;
      sum               <= '0;
      baseline_sum      <= '0;
      parked_code       <= '0;
      baseline_done     <= 1'b0;
      baseline_in_range <= 1'b0;
      droop             <= '0;
      sweeps            <= '0;
    end else begin
      scan_before   <= scan_enable;
      baseline_done <= 1'b0;
      if (baseline_start || (scan_enable && !scan_before)) begin
        sweeping <= 1'b1;
        scanning <= !baseline_start;
        code     <= '0;
        slot     <= '0;
        sum      <= '0;
        if (!baseline_start) begin
          droop  <= '0;
          sweeps <= '0;
        end
      end else if (scanning && !scan_enable) begin
        sweeping <= 1'b0;
        scanning <= 1'b0;
      end else if (sweeping) begin
        if (int'(slot) == DISCARD_WORDS + CODE_WORDS - 1) begin
          slot <= '0;
          code <= code + 6'd1;
        end else
          slot <= slot + 6'd1;
        sum <= sweep_end ? '0 : next_sum;
        if (sweep_end) begin
          if (scanning) begin
            droop  <= 16'(difference >>> 4);
            sweeps <= sweeps + 16'd1;
          end else begin
            sweeping          <= 1'b0;
            baseline_sum      <= next_sum;
            parked_code       <= next_sum >= SUM_WIDTH'(63 * 256 - 128) ? 6'd63 :
                                 6'((next_sum + SUM_WIDTH'(128)) >> 8);
            baseline_done     <= 1'b1;
            baseline_in_range <= int'(next_sum) >= LOWEST && int'(next_sum) <= HIGHEST;
          end
        end
      end
    end

  assign det_code = sweeping ? code : parked_code;
  assign baseline = 16'((baseline_sum + SUM_WIDTH'(2)) >> 2);

endmodule
