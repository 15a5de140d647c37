module rx_capture (
  input  logic        clk_2g,
  input  logic        rst_n,
  input  logic [6:0]  therm0,
  input  logic [6:0]  therm1,
  input  logic [6:0]  therm2,
  input  logic [6:0]  therm3,
  input  logic        det_out,
  output logic [27:0] symbols,
  output logic        detection
);

  logic [13:0] early;
  logic [13:0] late;
  logic        detection_early;

  // slices 0 and 1, the detector with slice 0
  always_ff @(posedge clk_2g or negedge rst_n)
    if (!rst_n) begin
      early           <= '0;
      detection_early <= 1'b0;
    end else begin
      early           <= {therm1, therm0};
      detection_early <= det_out;
    end

  // slices 2 and 3 are valid around the falling edge, half a cycle after slices 0 and 1
  always_ff @(negedge clk_2g or negedge rst_n)
    if (!rst_n) late <= '0;
    else        late <= {therm3, therm2};

  // one cycle of four symbols, slice 0 earliest
  always_ff @(posedge clk_2g or negedge rst_n)
    if (!rst_n) begin
      symbols   <= '0;
      detection <= 1'b0;
    end else begin
      symbols   <= {late, early};
      detection <= detection_early;
    end

endmodule
