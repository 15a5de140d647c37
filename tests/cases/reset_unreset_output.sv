module rx_logic (
  input  logic         clk_2g,
  input  logic         rst_n,
  input  logic [6:0]   therm0,
  input  logic [6:0]   therm1,
  input  logic [6:0]   therm2,
  input  logic [6:0]   therm3,
  input  logic         det_out,
  output logic [173:0] trim_code,
  output logic [2:0]   ctle_gain,
  output logic         cal_en,
  output logic         cal_input,
  output logic [5:0]   det_code,
  output logic [5:0]   ctle_offset,
  output logic         fast_charge,
  output logic         idle_request,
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

  // every output reset except trained, which has no reset
  always_ff @(posedge clk_2g or negedge rst_n)
    if (!rst_n) begin
      trim_code    <= '0;
      ctle_gain    <= '0;
      cal_en       <= 1'b0;
      cal_input    <= 1'b0;
      det_code     <= '0;
      ctle_offset  <= '0;
      fast_charge  <= 1'b1;
      idle_request <= 1'b1;
      data         <= '0;
      data_valid   <= 1'b0;
      clk_word     <= 1'b0;
      error        <= '0;
    end else begin
      clk_word <= ~clk_word;
      data     <= {data[30:0], ^{therm0, therm1, therm2, therm3, det_out}};
    end

  // clk_word stops in reset, so trained stays unknown
  always_ff @(posedge clk_word)
    trained <= error == 4'd0 && data_valid;

  assign reg_rdata = reg_we ? reg_wdata : {10'd0, reg_addr} ^ {14'd0, mode};

endmodule
