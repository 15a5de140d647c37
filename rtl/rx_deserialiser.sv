module rx_deserialiser (
  input  logic         clk_2g,
  input  logic         rst_n,
  input  logic [27:0]  symbols,
  output logic [223:0] word,
  output logic         clk_word
);

  logic [2:0]   count;
  logic [195:0] history;

  always_ff @(posedge clk_2g or negedge rst_n)
    if (!rst_n) count <= '0;
    else        count <= count + 3'd1;

  always_ff @(posedge clk_2g or negedge rst_n)
    if (!rst_n) history <= '0;
    else        history <= {symbols, history[195:28]};

  // word is loaded four clk_2g cycles away from the rising edge of clk_word, so the
  // clk_word registers that read it never see it change on their own edge
  always_ff @(posedge clk_2g or negedge rst_n)
    if (!rst_n)              word <= '0;
    else if (count == 3'd7)  word <= {symbols, history};

  assign clk_word = count[2];

endmodule
