module rx_logic (
  input  logic         clk_2g,
  input  logic         rst_n,
  input  logic [6:0]   therm0,
  input  logic [6:0]   therm1,
  input  logic [6:0]   therm2,
  input  logic [6:0]   therm3,
  // verilator lint_off UNUSEDSIGNAL
  // the detector is read by the noise scan, which this cut does not contain
  input  logic         det_out,
  // verilator lint_on UNUSEDSIGNAL
  output logic [173:0] trim_code,
  output logic [2:0]   ctle_gain,
  output logic         cal_en,
  output logic [5:0]   det_code,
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

  logic [27:0]       symbols;
  logic [223:0]      word;
  logic signed [2:0] tap_sum;
  logic signed [2:0] tap_diff;
  logic              check_clear;
  logic [31:0]       bit_count;
  logic [31:0]       error_count;

  // sequencer, trim and adaptation outputs held off
  assign trim_code = '0;
  assign cal_en    = 1'b0;
  assign trained   = 1'b0;
  assign error     = '0;

  rx_capture capture (
    .clk_2g, .rst_n, .therm0, .therm1, .therm2, .therm3, .symbols
  );

  rx_deserialiser deserialiser (
    .clk_2g, .rst_n, .symbols, .word, .clk_word
  );

  rx_dfe dfe (
    .clk_word, .rst_n, .word, .tap_sum, .tap_diff, .decisions(data)
  );

  // data holds decisions from real symbols from the fourth word clock on
  logic [1:0] fill;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      fill       <= '0;
      data_valid <= 1'b0;
    end else begin
      if (fill != 2'd3)
        fill <= fill + 2'd1;
      data_valid <= fill == 2'd3;
    end

  rx_prbs_checker prbs_checker (
    .clk_word, .rst_n, .data, .data_valid,
    .enable(mode == PRBS_CHECK), .clear(check_clear),
    .bit_count, .error_count
  );

  rx_registers registers (
    .clk_word, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .bit_count, .error_count, .trained, .error,
    .tap_sum, .tap_diff, .ctle_gain, .det_code, .check_clear
  );

endmodule
