module rx_capture (
  input  logic        clk_2g,
  input  logic        rst_n,
  input  logic [6:0]  therm0,
  input  logic [6:0]  therm1,
  input  logic [6:0]  therm2,
  input  logic [6:0]  therm3,
  output logic [27:0] symbols
);

  logic [13:0] early;
  logic [13:0] late;

  // slices 0 and 1
  always_ff @(posedge clk_2g or negedge rst_n)
    if (!rst_n) early <= '0;
    else        early <= {therm1, therm0};

  // slices 2 and 3 are valid around the falling edge, half a cycle after slices 0 and 1
  always_ff @(negedge clk_2g or negedge rst_n)
    if (!rst_n) late <= '0;
    else        late <= {therm3, therm2};

  // one cycle of four symbols, slice 0 earliest
  always_ff @(posedge clk_2g or negedge rst_n)
    if (!rst_n) symbols <= '0;
    else        symbols <= {late, early};

endmodule
