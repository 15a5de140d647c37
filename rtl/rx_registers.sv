module rx_registers (
  input  logic               clk_word,
  input  logic               rst_n,
  input  logic [5:0]         reg_addr,
  // verilator lint_off UNUSEDSIGNAL
  // no writable register is wider than three bits
  input  logic [15:0]        reg_wdata,
  // verilator lint_on UNUSEDSIGNAL
  input  logic               reg_we,
  output logic [15:0]        reg_rdata,
  input  logic [31:0]        bit_count,
  input  logic [31:0]        error_count,
  input  logic [3:0]         step,
  input  logic               trained,
  input  logic [3:0]         error,
  input  logic signed [2:0]  trained_sum,
  input  logic signed [2:0]  trained_diff,
  input  logic [2:0]         trained_gain,
  input  logic [5:0]         det_code,
  input  logic [5:0]         ctle_offset,
  input  logic [15:0]        det_baseline,
  input  logic signed [15:0] h0,
  input  logic signed [15:0] h1,
  input  logic signed [15:0] h2,
  input  logic signed [15:0] droop,
  input  logic [15:0]        sweeps,
  input  logic signed [15:0] dither_span,
  input  logic [173:0]       trim_code,
  output logic signed [2:0]  tap_sum,
  output logic signed [2:0]  tap_diff,
  output logic [2:0]         ctle_gain,
  output logic               check_clear,
  output logic               check_untrained
);

  localparam logic [5:0] DFE_SUM      = 6'h01;
  localparam logic [5:0] DFE_DIFF     = 6'h02;
  localparam logic [5:0] CTLE_GAIN    = 6'h03;
  localparam logic [5:0] DET_CODE     = 6'h04;
  localparam logic [5:0] CHK_CTRL     = 6'h05;
  localparam logic [5:0] CTLE_OFFSET  = 6'h06;
  localparam logic [5:0] DET_BASELINE = 6'h07;
  localparam logic [5:0] CHK_BITS_LO  = 6'h08;
  localparam logic [5:0] CHK_BITS_HI  = 6'h09;
  localparam logic [5:0] CHK_ERRS_LO  = 6'h0A;
  localparam logic [5:0] CHK_ERRS_HI  = 6'h0B;
  localparam logic [5:0] STATUS       = 6'h0C;
  localparam logic [5:0] H0           = 6'h0D;
  localparam logic [5:0] H1           = 6'h0E;
  localparam logic [5:0] H2           = 6'h0F;
  localparam logic [5:0] DROOP        = 6'h10;
  localparam logic [5:0] SWEEPS       = 6'h11;
  localparam logic [5:0] DITHER_SPAN  = 6'h12;
  localparam logic [5:0] TRIM_FIRST   = 6'h20;
  localparam logic [5:0] TRIM_LAST    = 6'h3C;

  // a write overrides the trained value until the next reset
  logic signed [2:0] written_sum, written_diff;
  logic [2:0]        written_gain;
  logic              sum_written, diff_written, gain_written;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      written_sum     <= '0;
      written_diff    <= '0;
      written_gain    <= '0;
      sum_written     <= 1'b0;
      diff_written    <= 1'b0;
      gain_written    <= 1'b0;
      check_clear     <= 1'b0;
      check_untrained <= 1'b0;
    end else begin
      check_clear <= reg_we && reg_addr == CHK_CTRL && reg_wdata[0];
      if (reg_we && reg_addr == CHK_CTRL && reg_wdata[1])
        check_untrained <= 1'b1;
      if (reg_we)
        case (reg_addr)
          DFE_SUM:   begin written_sum  <= reg_wdata[2:0]; sum_written  <= 1'b1; end
          DFE_DIFF:  begin written_diff <= reg_wdata[2:0]; diff_written <= 1'b1; end
          CTLE_GAIN: begin written_gain <= reg_wdata[2:0]; gain_written <= 1'b1; end
          default:   ;
        endcase
    end

  assign tap_sum   = sum_written  ? written_sum  : trained_sum;
  assign tap_diff  = diff_written ? written_diff : trained_diff;
  assign ctle_gain = gain_written ? written_gain : trained_gain;

  logic [15:0] bits_low, bits_high, errors_low, errors_high;

  assign {bits_high, bits_low}     = bit_count;
  assign {errors_high, errors_low} = error_count;

  logic [4:0] comparator;

  assign comparator = 5'(reg_addr - TRIM_FIRST);

  always_comb
    case (reg_addr)
      DFE_SUM:      reg_rdata = {13'd0, tap_sum};
      DFE_DIFF:     reg_rdata = {13'd0, tap_diff};
      CTLE_GAIN:    reg_rdata = {13'd0, ctle_gain};
      DET_CODE:     reg_rdata = {10'd0, det_code};
      CHK_CTRL:     reg_rdata = {14'd0, check_untrained, check_clear};
      CTLE_OFFSET:  reg_rdata = {10'd0, ctle_offset};
      DET_BASELINE: reg_rdata = det_baseline;
      CHK_BITS_LO:  reg_rdata = bits_low;
      CHK_BITS_HI:  reg_rdata = bits_high;
      CHK_ERRS_LO:  reg_rdata = errors_low;
      CHK_ERRS_HI:  reg_rdata = errors_high;
      STATUS:       reg_rdata = {4'd0, step, 3'd0, trained, error};
      H0:           reg_rdata = h0;
      H1:           reg_rdata = h1;
      H2:           reg_rdata = h2;
      DROOP:        reg_rdata = droop;
      SWEEPS:       reg_rdata = sweeps;
      DITHER_SPAN:  reg_rdata = dither_span;
      default:
        if (reg_addr >= TRIM_FIRST && reg_addr <= TRIM_LAST)
          reg_rdata = {10'd0, trim_code[6 * comparator +: 6]};
        else
          reg_rdata = '0;
    endcase

endmodule
