module rx_deserialiser (
  input  logic         clk_2g,
  input  logic         rst_n,
  input  logic [27:0]  symbols,
  input  logic         detection,
  output logic [223:0] word,
  output logic [7:0]   detections,
  output logic         clk_word
);

  logic [2:0]   count;
  logic [195:0] history;
  logic [6:0]   detection_history;

  always_ff @(posedge clk_2g or negedge rst_n)
    if (!rst_n) count <= '0;
    else        count <= count + 3'd1;

  always_ff @(posedge clk_2g or negedge rst_n)
    if (!rst_n) begin
      history           <= '0;
      detection_history <= '0;
    end else begin
      history           <= {symbols, history[195:28]};
      detection_history <= {detection, detection_history[6:1]};
    end

  // word is loaded four clk_2g cycles away from the rising edge of clk_word, so the
  // clk_word registers that read it never see it change on their own edge
  always_ff @(posedge clk_2g or negedge rst_n)
    if (!rst_n) begin
      word       <= '0;
      detections <= '0;
    end else if (count == 3'd7) begin
      word       <= {symbols, history};
      detections <= {detection, detection_history};
    end

  assign clk_word = count[2];

endmodule
