module rx_registers (
  input  logic              clk_word,
  input  logic              rst_n,
  input  logic [5:0]        reg_addr,
  // verilator lint_off UNUSEDSIGNAL
  // no register of this cut is wider than six bits
  input  logic [15:0]       reg_wdata,
  // verilator lint_on UNUSEDSIGNAL
  input  logic              reg_we,
  output logic [15:0]       reg_rdata,
  input  logic [31:0]       bit_count,
  input  logic [31:0]       error_count,
  input  logic              trained,
  input  logic [3:0]        error,
  output logic signed [2:0] tap_sum,
  output logic signed [2:0] tap_diff,
  output logic [2:0]        ctle_gain,
  output logic [5:0]        det_code,
  output logic              check_clear
);

  localparam logic [5:0] DFE_SUM     = 6'h01;
  localparam logic [5:0] DFE_DIFF    = 6'h02;
  localparam logic [5:0] CTLE_GAIN   = 6'h03;
  localparam logic [5:0] DET_CODE    = 6'h04;
  localparam logic [5:0] CHK_CTRL    = 6'h05;
  localparam logic [5:0] CHK_BITS_LO = 6'h08;
  localparam logic [5:0] CHK_BITS_HI = 6'h09;
  localparam logic [5:0] CHK_ERRS_LO = 6'h0A;
  localparam logic [5:0] CHK_ERRS_HI = 6'h0B;
  localparam logic [5:0] STATUS      = 6'h0C;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      tap_sum     <= '0;
      tap_diff    <= '0;
      ctle_gain   <= '0;
      det_code    <= '0;
      check_clear <= 1'b0;
    end else begin
      check_clear <= reg_we && reg_addr == CHK_CTRL && reg_wdata[0];
      if (reg_we)
        case (reg_addr)
          DFE_SUM:   tap_sum   <= reg_wdata[2:0];
          DFE_DIFF:  tap_diff  <= reg_wdata[2:0];
          CTLE_GAIN: ctle_gain <= reg_wdata[2:0];
          DET_CODE:  det_code  <= reg_wdata[5:0];
          default:   ;
        endcase
    end

  logic [15:0] bits_low, bits_high, errors_low, errors_high;

  assign {bits_high, bits_low}     = bit_count;
  assign {errors_high, errors_low} = error_count;

  always_comb
    case (reg_addr)
      DFE_SUM:     reg_rdata = {13'd0, tap_sum};
      DFE_DIFF:    reg_rdata = {13'd0, tap_diff};
      CTLE_GAIN:   reg_rdata = {13'd0, ctle_gain};
      DET_CODE:    reg_rdata = {10'd0, det_code};
      CHK_CTRL:    reg_rdata = {15'd0, check_clear};
      CHK_BITS_LO: reg_rdata = bits_low;
      CHK_BITS_HI: reg_rdata = bits_high;
      CHK_ERRS_LO: reg_rdata = errors_low;
      CHK_ERRS_HI: reg_rdata = errors_high;
      STATUS:      reg_rdata = {11'd0, trained, error};
      default:     reg_rdata = '0;
    endcase

endmodule
