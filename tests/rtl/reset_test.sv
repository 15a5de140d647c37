`timescale 1ps / 1ps

module reset_test;

  localparam int HALF_PERIOD    = 250;
  localparam int RESET_CYCLES   = 64;
  localparam int RELEASE_CYCLES = 512;

  logic         clk_2g = 1'b0;
  logic         rst_n = 1'b1;
  logic [6:0]   therm0 = '0, therm1 = '0, therm2 = '0, therm3 = '0;
  logic         det_out = 1'b0;
  logic [173:0] trim_code;
  logic [2:0]   ctle_gain;
  logic         cal_en;
  logic         cal_input;
  logic [5:0]   det_code;
  logic [5:0]   ctle_offset;
  logic         fast_charge;
  logic         idle_request;
  logic [31:0]  data;
  logic         data_valid;
  logic         clk_word;
  logic [5:0]   reg_addr = '0;
  logic [15:0]  reg_wdata = '0;
  logic         reg_we = 1'b0;
  logic [15:0]  reg_rdata;
  logic [1:0]   mode = 2'd0;
  logic         trained;
  logic [3:0]   error;

  rx_logic dut (.*);

  always #HALF_PERIOD clk_2g = ~clk_2g;

  int unknown_outputs = 0;
  int outputs_checked = 0;

  // every bit on its own, so that a wide port with one unknown bit counts once
  task automatic check_bits(input string name, input logic [173:0] value, input int width);
    for (int i = 0; i < width; i++) begin
      outputs_checked++;
      if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
        unknown_outputs++;
        if (unknown_outputs <= 20)
          $display("unknown %s[%0d] = %b at %0t ps", name, i, value[i], $time);
      end
    end
  endtask

  task automatic check_ports();
    check_bits("trim_code", trim_code, 174);
    check_bits("ctle_gain", 174'(ctle_gain), 3);
    check_bits("cal_en", 174'(cal_en), 1);
    check_bits("cal_input", 174'(cal_input), 1);
    check_bits("det_code", 174'(det_code), 6);
    check_bits("ctle_offset", 174'(ctle_offset), 6);
    check_bits("fast_charge", 174'(fast_charge), 1);
    check_bits("idle_request", 174'(idle_request), 1);
    check_bits("data", 174'(data), 32);
    check_bits("data_valid", 174'(data_valid), 1);
    check_bits("clk_word", 174'(clk_word), 1);
    check_bits("trained", 174'(trained), 1);
    check_bits("error", 174'(error), 4);
  endtask

  initial begin
    #100 rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk_2g);
    #1;

    // held in reset, every register address
    check_ports();
    for (int address = 0; address < 64; address++) begin
      reg_addr = 6'(address);
      #1 check_bits($sformatf("reg_rdata@0x%02h", address), 174'(reg_rdata), 16);
    end

    // released, every output in the middle of each cycle, one register address a cycle
    rst_n = 1'b1;
    for (int cycle = 0; cycle < RELEASE_CYCLES; cycle++) begin
      reg_addr = 6'(cycle);
      @(negedge clk_2g);
      #1;
      check_ports();
      check_bits($sformatf("reg_rdata@0x%02h", reg_addr), 174'(reg_rdata), 16);
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("outputs_checked = %0d", outputs_checked);
    $finish;
  end

endmodule
