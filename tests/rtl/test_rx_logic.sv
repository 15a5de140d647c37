`timescale 1ps / 1ps

module test_rx_logic;

  localparam int HALF_PERIOD   = 250;
  localparam int CLK_2G_PERIOD = 2 * HALF_PERIOD;
  localparam int UI            = CLK_2G_PERIOD / 4;
  localparam int MAX_SYMBOLS   = 65536;
  localparam int MAX_WORDS     = MAX_SYMBOLS / 32;
  localparam int SETTLE_WORDS  = 8;
  localparam int WINDOW_WORDS  = 30;

  // capture edge to the word clock edge that shows the bit in data
  localparam int LATENCY_FIRST_UI = 84;
  localparam int LATENCY_LAST_UI  = 54;

  localparam logic [5:0] DFE_SUM     = 6'h01;
  localparam logic [5:0] DFE_DIFF    = 6'h02;
  localparam logic [5:0] CTLE_GAIN   = 6'h03;
  localparam logic [5:0] DET_CODE    = 6'h04;
  localparam logic [5:0] CHK_CTRL    = 6'h05;
  localparam logic [5:0] CHK_BITS_LO = 6'h08;
  localparam logic [5:0] CHK_ERRS_LO = 6'h0A;
  localparam logic [5:0] STATUS      = 6'h0C;

  logic         clk_2g = 1'b0;
  logic         rst_n = 1'b1;
  logic [6:0]   therm0 = '0, therm1 = '0, therm2 = '0, therm3 = '0;
  logic         det_out = 1'b0;
  logic [173:0] trim_code;
  logic [2:0]   ctle_gain;
  logic         cal_en;
  logic [5:0]   det_code;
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

  // transmitter and channel
  int         main_mv = 130;
  int         h1_mv = 70;
  int         h2_mv = 20;
  int         flip_at = -1;
  int         slice_delay = 300;
  logic [6:0] lfsr = 7'h7F;
  int         level_1 = -1;
  int         level_2 = -1;
  int         sent_count = 0;
  bit         sent [MAX_SYMBOLS];
  logic [6:0] sent_code [MAX_SYMBOLS];
  longint     capture_time [MAX_SYMBOLS];

  function automatic logic [6:0] thermometer(input int y_mv);
    logic [6:0] code;
    for (int k = 0; k < 7; k++)
      code[k] = y_mv > (k - 3) * 50;
    return code;
  endfunction

  function automatic logic [6:0] next_symbol(input longint captured);
    logic bit_value;
    int   level;
    logic [6:0] code;
    bit_value = lfsr[5] ^ lfsr[6];
    lfsr = {lfsr[5:0], bit_value};
    if (sent_count == flip_at)
      bit_value = ~bit_value;
    level = bit_value ? 1 : -1;
    code = thermometer(main_mv * level + h1_mv * level_1 + h2_mv * level_2);
    level_2 = level_1;
    level_1 = level;
    sent[sent_count] = bit_value;
    sent_code[sent_count] = code;
    capture_time[sent_count] = captured;
    sent_count++;
    return code;
  endfunction

  // symbols of each clk_2g cycle, cycle m starting at the rising edge at m * 500 + 250 ps
  logic [6:0] cycle_code [MAX_SYMBOLS / 4][4];

  function automatic int cycle_now();
    return int'(($time - HALF_PERIOD) / CLK_2G_PERIOD);
  endfunction

  always @(posedge clk_2g)
    for (int k = 0; k < 4; k++)
      cycle_code[cycle_now()][k] = next_symbol($time + CLK_2G_PERIOD + (k < 2 ? 0 : HALF_PERIOD));

  // Slice k settles slice_delay + k * 125 ps after the rising edge that starts its cycle and
  // holds for one clk_2g period. With a delay of 300 ps slices 2 and 3 change after the next
  // rising edge, and with 100 ps slices 0 and 1 change before the next falling edge, so each
  // delay catches a capture on the wrong edge. Every wait stays shorter than one period,
  // because Verilator reads the value of a longer delayed assignment too late.
  task automatic drive_slice(input int k, output logic [6:0] therm);
    int delay, cycle;
    delay = slice_delay + k * UI;
    cycle = cycle_now() - delay / CLK_2G_PERIOD;
    #(delay % CLK_2G_PERIOD);
    therm = cycle < 0 ? '0 : cycle_code[cycle][k];
  endtask

  always @(posedge clk_2g) drive_slice(0, therm0);
  always @(posedge clk_2g) drive_slice(1, therm1);
  always @(posedge clk_2g) drive_slice(2, therm2);
  always @(posedge clk_2g) drive_slice(3, therm3);

  // decision log, read half a word after data changes
  int     received_count = 0;
  bit     received [MAX_SYMBOLS];
  int     word_count = 0;
  longint word_time [MAX_WORDS];
  longint last_word_edge = 0;

  always @(posedge clk_word)
    last_word_edge = $time;

  always @(negedge clk_word)
    if (data_valid && received_count + 32 <= MAX_SYMBOLS) begin
      word_time[word_count] = last_word_edge;
      word_count++;
      for (int i = 0; i < 32; i++)
        received[received_count + i] = data[i];
      received_count += 32;
    end

  // unknown outputs from the start of reset on
  bit reset_seen = 1'b0;
  int unknown_events = 0;
  int unknown_checks = 0;

  always @(negedge rst_n)
    reset_seen = 1'b1;

  // one $isunknown a signal, because Icarus misreports it on a wide concatenation late in a run
  always @(clk_2g)
    if (reset_seen) begin
      unknown_checks++;
      if ($isunknown(trim_code) || $isunknown(ctle_gain) || $isunknown(cal_en) ||
          $isunknown(det_code) || $isunknown(data) || $isunknown(data_valid) ||
          $isunknown(clk_word) || $isunknown(reg_rdata) || $isunknown(trained) ||
          $isunknown(error))
        unknown_events++;
    end

  // word clock period, duty and edge
  longint word_rise = -1;
  int     word_periods = 0;
  int     word_clock_faults = 0;

  always @(posedge clk_word) begin
    if ($time % CLK_2G_PERIOD != HALF_PERIOD)
      word_clock_faults++;
    if (word_rise >= 0) begin
      if ($time - word_rise != 8 * CLK_2G_PERIOD)
        word_clock_faults++;
      word_periods++;
    end
    word_rise = $time;
  end

  always @(negedge clk_word)
    if (rst_n && $time - word_rise != 4 * CLK_2G_PERIOD)
      word_clock_faults++;

  // words counted by the checker, as seen by the bench
  int checked_words = 0;

  always @(posedge clk_word)
    if (mode == 2'd1 && data_valid)
      checked_words++;

  int passed = 0;
  int failed = 0;

  task automatic report(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else    failed++;
    $display("%s %-15s %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  task automatic write_register(input logic [5:0] address, input logic [15:0] value);
    @(negedge clk_word);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge clk_word);
    reg_we = 1'b0;
    reg_addr = '0;
  endtask

  task automatic read_register(input logic [5:0] address, output logic [15:0] value);
    reg_addr = address;
    #1 value = reg_rdata;
    reg_addr = '0;
  endtask

  task automatic read_counter(input logic [5:0] low, output logic [31:0] value);
    logic [15:0] low_half, high_half;
    read_register(low, low_half);
    read_register(low + 6'd1, high_half);
    value = {high_half, low_half};
  endtask

  task automatic wait_words(input int count);
    repeat (count) @(negedge clk_word);
  endtask

  // received bits against the sent bits
  function automatic int sent_mismatches(input int shift, input int window_start,
                                         input int window_end);
    int count = 0;
    for (int r = window_start; r < window_end; r++)
      if (r + shift < 0 || r + shift >= sent_count || received[r] != sent[r + shift])
        count++;
    return count;
  endfunction

  // received bits against a reference DFE fed with the received decisions
  function automatic int reference_mismatches(input int shift, input int window_start,
                                              input int window_end, input int tap_sum,
                                              input int tap_diff);
    int count = 0;
    int level, index;
    for (int r = window_start; r < window_end; r++) begin
      case ({received[r - 1], received[r - 2]})
        2'b11:   level = tap_sum;
        2'b10:   level = tap_diff;
        2'b01:   level = -tap_diff;
        default: level = -tap_sum;
      endcase
      index = 3 + level < 0 ? 0 : 3 + level > 6 ? 6 : 3 + level;
      if (r < 2 || r + shift >= sent_count || received[r] != sent_code[r + shift][index])
        count++;
    end
    return count;
  endfunction

  int offset = -1;

  task automatic set_taps(input int tap_sum, input int tap_diff);
    write_register(DFE_SUM, 16'(tap_sum & 7));
    write_register(DFE_DIFF, 16'(tap_diff & 7));
  endtask

  // run one tap setting, return errors against the sent bits and against the reference DFE
  task automatic run_taps(input int tap_sum, input int tap_diff, output int wrong,
                          output int off_reference);
    int window_start;
    set_taps(tap_sum, tap_diff);
    wait_words(SETTLE_WORDS);
    window_start = received_count;
    wait_words(WINDOW_WORDS);
    if (offset < 0) begin
      wrong = -1;
      off_reference = -1;
    end else begin
      wrong = sent_mismatches(offset, window_start, received_count);
      off_reference = reference_mismatches(offset, window_start, received_count, tap_sum,
                                           tap_diff);
    end
  endtask

  initial begin
    logic [15:0] value;
    logic [31:0] bits_counted, errors_counted;
    int window_start, window_end, second_start, matching, expected_bits;
    int wrong, off_reference, reference_total, settings;
    int wrong_swapped, wrong_zero, wrong_heavy, wrong_edge_diff, wrong_edge_sum;
    longint latency_first, latency_last, first_bit, last_bit;
    bit ok;

    if ($test$plusargs("dump")) begin
      $dumpfile("build/rtl_test/test_rx_logic.vcd");
      $dumpvars(0, test_rx_logic);
    end

    // asynchronous reset needs a falling edge, because clk_word stops while it is held
    #100 rst_n = 1'b0;
    #1030 rst_n = 1'b1;

    // registers
    ok = ctle_gain == 3'd0 && det_code == 6'd0 && data_valid == 1'b0;
    write_register(CTLE_GAIN, 16'h0005);
    write_register(DET_CODE, 16'h002B);
    write_register(DFE_SUM, 16'h0006);
    write_register(DFE_DIFF, 16'h0001);
    ok &= ctle_gain == 3'd5 && det_code == 6'h2B;
    read_register(CTLE_GAIN, value); ok &= value == 16'h0005;
    read_register(DET_CODE, value);  ok &= value == 16'h002B;
    read_register(DFE_SUM, value);   ok &= value == 16'h0006;
    read_register(DFE_DIFF, value);  ok &= value == 16'h0001;
    read_register(STATUS, value);    ok &= value == 16'h0000;
    read_register(6'h3F, value);     ok &= value == 16'h0000;
    ok &= trim_code == '0 && cal_en == 1'b0 && trained == 1'b0 && error == 4'd0;
    report("registers", ok, $sformatf("ctle_gain %0d det_code 0x%0h", ctle_gain, det_code));

    // programmed taps on the 130/70/20 mV channel, one flipped bit fixes the alignment
    set_taps(2, 1);
    wait_words(SETTLE_WORDS);
    window_start = received_count;
    flip_at = sent_count + 400;
    wait_words(120);
    window_end = received_count;
    matching = 0;
    for (int s = 0; s < 1000; s++)
      if (sent_mismatches(s, window_start, window_end) == 0) begin
        matching++;
        offset = s;
      end
    ok = matching == 1 && window_end - window_start > 3000;
    latency_first = -1;
    latency_last = -1;
    if (ok) begin
      for (int w = window_start / 32; w < window_end / 32; w++) begin
        first_bit = word_time[w] - capture_time[32 * w + offset];
        last_bit  = word_time[w] - capture_time[32 * w + 31 + offset];
        if (latency_first < 0) begin
          latency_first = first_bit;
          latency_last = last_bit;
        end else if (first_bit != latency_first || last_bit != latency_last)
          ok = 1'b0;
      end
      ok &= latency_first == LATENCY_FIRST_UI * UI;
      ok &= latency_last == LATENCY_LAST_UI * UI;
    end

    slice_delay = 100;
    wait_words(SETTLE_WORDS);
    second_start = received_count;
    wait_words(WINDOW_WORDS);
    wrong = offset < 0 ? -1 : sent_mismatches(offset, second_start, received_count);
    ok &= wrong == 0;
    report("dfe_programmed", ok,
           $sformatf("%0d bits, offsets matching %0d, latency data[0] %0.1f cycles (%0d UI), data[31] %0.1f cycles (%0d UI), errors at 100 ps slice delay %0d",
                     window_end - window_start, matching, real'(latency_first) / CLK_2G_PERIOD,
                     latency_first / UI, real'(latency_last) / CLK_2G_PERIOD, latency_last / UI,
                     wrong));

    // Each threshold of taps 0/3 and 3/-1 sits at an edge of its open range on this
    // channel, so any swap of the four selections makes errors.
    reference_total = 0;
    settings = 0;
    run_taps(0, 3, wrong_edge_diff, off_reference);   reference_total += off_reference; settings++;
    run_taps(3, -1, wrong_edge_sum, off_reference);   reference_total += off_reference; settings++;
    run_taps(-2, -1, wrong_swapped, off_reference);   reference_total += off_reference; settings++;
    run_taps(-4, -4, wrong, off_reference);           reference_total += off_reference; settings++;
    run_taps(3, 3, wrong, off_reference);             reference_total += off_reference; settings++;
    run_taps(-4, 3, wrong, off_reference);            reference_total += off_reference; settings++;
    h1_mv = 110;
    h2_mv = 40;
    run_taps(0, 0, wrong_zero, off_reference);        reference_total += off_reference; settings++;
    run_taps(3, 1, wrong_heavy, off_reference);       reference_total += off_reference; settings++;
    h1_mv = 10;
    h2_mv = 0;
    run_taps(-4, -4, wrong, off_reference);           reference_total += off_reference; settings++;
    run_taps(3, -4, wrong, off_reference);            reference_total += off_reference; settings++;
    report("dfe_reference", offset >= 0 && reference_total == 0,
           $sformatf("%0d tap settings, %0d bits off the reference DFE", settings,
                     reference_total));
    report("dfe_selection", wrong_edge_diff == 0 && wrong_edge_sum == 0 && wrong_swapped > 0 &&
           wrong_zero > 0 && wrong_heavy == 0,
           $sformatf("errors: taps 0/3 %0d, 3/-1 %0d, -2/-1 %0d; on 130/110/40 taps 0/0 %0d, 3/1 %0d",
                     wrong_edge_diff, wrong_edge_sum, wrong_swapped, wrong_zero, wrong_heavy));

    // checker on clean data, then with one flipped bit
    h1_mv = 70;
    h2_mv = 20;
    set_taps(2, 1);
    wait_words(SETTLE_WORDS);
    write_register(CHK_CTRL, 16'h0001);
    wait_words(2);
    checked_words = 0;
    mode = 2'd1;
    wait_words(40);
    mode = 2'd0;
    expected_bits = 32 * checked_words;
    wait_words(4);
    read_counter(CHK_BITS_LO, bits_counted);
    read_counter(CHK_ERRS_LO, errors_counted);
    report("checker_clean", checked_words == 40 && bits_counted == expected_bits &&
           errors_counted == 0,
           $sformatf("bits %0d (expected %0d), errors %0d", bits_counted, expected_bits,
                     errors_counted));

    write_register(CHK_CTRL, 16'h0001);
    wait_words(2);
    read_counter(CHK_BITS_LO, bits_counted);
    read_counter(CHK_ERRS_LO, errors_counted);
    ok = bits_counted == 0 && errors_counted == 0;
    checked_words = 0;
    mode = 2'd1;
    flip_at = sent_count + 300;
    wait_words(40);
    mode = 2'd0;
    expected_bits = 32 * checked_words;
    wait_words(4);
    read_counter(CHK_BITS_LO, bits_counted);
    read_counter(CHK_ERRS_LO, errors_counted);
    ok &= bits_counted == expected_bits && errors_counted == 3;
    report("checker_flip", ok,
           $sformatf("bits %0d (expected %0d), errors %0d (expected 3 for one flipped bit)",
                     bits_counted, expected_bits, errors_counted));

    // whole-run monitors
    report("word_clock", word_periods > 100 && word_clock_faults == 0,
           $sformatf("%0d periods of 8 clk_2g cycles, %0d faults", word_periods,
                     word_clock_faults));
    report("no_unknowns", unknown_checks > 1000 && unknown_events == 0,
           $sformatf("%0d samples of every output, %0d unknown", unknown_checks,
                     unknown_events));

    $display("rtl: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "rtl test failed");
    $finish;
  end

endmodule
