module rx_sar
  import rx_training_pkg::*;
#(
  parameter int SAMPLES = 64,
  parameter int WIDTH   = $clog2(SAMPLES + 1)
) (
  input  logic             clk_word,
  input  logic             rst_n,
  input  logic             start,
  input  logic             count,
  input  logic             decide,
  input  logic [WIDTH-1:0] ones,
  output logic [5:0]       code,
  output logic             done,
  output logic             fail
);

  // Decision d tests code below - 32 with bit 5 - d of below set. After six decisions below
  // counts the codes -31..31 below the trip, and the final code is the lowest code above it.
  function automatic logic signed [6:0] trial_code(input logic [5:0] below, input logic [2:0] decision);
    logic signed [7:0] value;
    logic [5:0]        tested;
    tested = below | (6'd32 >> decision);
    if (decision < 3'd6)
      value = 8'(tested) - 8'sd32;
    else
      value = 8'(below) - 8'sd31;
    if (value > 8'sd31)
      value = 8'sd31;
    return 7'(value);
  endfunction

  logic [5:0]       below;
  logic [2:0]       decision;
  logic [WIDTH-1:0] total;
  logic [WIDTH-1:0] sum;
  logic             above;
  logic signed [6:0] final_code;

  assign sum        = total + (count ? ones : '0);
  assign above      = int'(sum) > SAMPLES / 2;
  assign final_code = trial_code(below, 3'd6);

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      below     <= '0;
      decision <= '0;
      total    <= '0;
      code     <= '0;
      done     <= 1'b0;
      fail     <= 1'b0;
    end else if (start) begin
      below     <= '0;
      decision <= '0;
      total    <= '0;
      code     <= '0;
      done     <= 1'b0;
      fail     <= 1'b0;
    end else if (!done) begin
      if (decide) begin
        total <= '0;
        if (decision < 3'd6) begin
          below     <= above ? below | (6'd32 >> decision) : below;
          decision <= decision + 3'd1;
          code     <= sign_magnitude(trial_code(above ? below | (6'd32 >> decision) : below,
                                                decision + 3'd1));
        end else begin
          done <= 1'b1;
          fail <= (final_code == 7'sd31 && above) || (final_code == -7'sd31 && !above);
        end
      end else if (count)
        total <= sum;
    end

endmodule
