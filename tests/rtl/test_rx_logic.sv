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

  // the channel drives the slices until the training run hands them to the front-end model
  bit channel_on = 1'b1;

  always @(posedge clk_2g)
    if (channel_on)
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

  always @(posedge clk_2g) if (channel_on) drive_slice(0, therm0);
  always @(posedge clk_2g) if (channel_on) drive_slice(1, therm1);
  always @(posedge clk_2g) if (channel_on) drive_slice(2, therm2);
  always @(posedge clk_2g) if (channel_on) drive_slice(3, therm3);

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
          $isunknown(error) || $isunknown(cal_input) || $isunknown(ctle_offset) ||
          $isunknown(fast_charge) || $isunknown(idle_request))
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

  // unit benches on their own clock
  logic unit_clk = 1'b0;
  logic unit_rst_n = 1'b1;

  task automatic tick();
    #5 unit_clk = 1'b1;
    #5 unit_clk = 1'b0;
  endtask

  task automatic unit_reset();
    unit_rst_n = 1'b0;
    #1 unit_rst_n = 1'b1;
  endtask

  function automatic int signed_code(input logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  // comparator noise, fixed seed
  int noise_seed = 17;

  function automatic real noise(input real sigma);
    return sigma * real'($dist_normal(noise_seed, 0, 1000)) / 1000.0;
  endfunction

  // one comparator SAR against a comparator whose trip needs `trip` trim steps of 2 mV
  logic       sar_start = 1'b0, sar_count = 1'b0, sar_decide = 1'b0;
  logic [6:0] sar_ones = '0;
  logic [5:0] sar_code;
  logic       sar_done, sar_fail;

  rx_sar #(.SAMPLES(64)) unit_sar (
    .clk_word(unit_clk), .rst_n(unit_rst_n), .start(sar_start), .count(sar_count),
    .decide(sar_decide), .ones(sar_ones), .code(sar_code), .done(sar_done), .fail(sar_fail)
  );

  task automatic run_sar(input real trip, output int code, output bit done, output bit fail,
                         output int words);
    sar_start = 1'b1;
    tick();
    sar_start = 1'b0;
    words = 0;
    while (!sar_done && words < 100) begin
      sar_count = words % 10 >= 2;
      sar_decide = words % 10 == 9;
      sar_ones = '0;
      for (int j = 0; j < 8; j++)
        sar_ones += 7'((trip - signed_code(sar_code)) * 2.0 + noise(0.2) > 0.0);
      tick();
      words++;
    end
    sar_count = 1'b0;
    sar_decide = 1'b0;
    code = signed_code(sar_code);
    done = sar_done;
    fail = sar_fail;
  endtask

  task automatic check_sar();
    real trips [8];
    int  codes [8];
    bit  fails [8];
    int  code, words, wrong;
    bit  done, fail;
    string detail;
    trips = '{13.4, -7.6, 0.5, -0.5, 30.8, 31.2, -30.8, -31.2};
    codes = '{14, -7, 1, 0, 31, 31, -30, -31};
    fails = '{0, 0, 0, 0, 0, 1, 0, 1};
    unit_reset();
    wrong = 0;
    detail = "";
    for (int i = 0; i < 8; i++) begin
      run_sar(trips[i], code, done, fail, words);
      if (!done || code != codes[i] || fail != fails[i] || words != 70)
        wrong++;
      detail = {detail, $sformatf(" %0.1f->%0d%s", trips[i], code, fail ? " fail" : "")};
    end
    report("sar", wrong == 0, $sformatf("%0d of 8 wrong, trip steps -> code:%s", wrong, detail));
  endtask

  // detector sweep against a half supply in mV, taps 270 mV + 2 mV a code
  logic        detector_start = 1'b0, detector_scan = 1'b0;
  logic [7:0]  detector_bits;
  logic [5:0]  detector_code;
  logic [15:0] detector_baseline, detector_sweeps;
  logic        detector_done, detector_in_range;
  logic signed [15:0] detector_droop;
  real         half_supply_mv = 350.0;

  assign detector_bits = {8{half_supply_mv - (270.0 + 2.0 * detector_code) > 0.8}};

  rx_detector unit_detector (
    .clk_word(unit_clk), .rst_n(unit_rst_n), .detections(detector_bits),
    .baseline_start(detector_start), .scan_enable(detector_scan), .det_code(detector_code),
    .baseline(detector_baseline), .baseline_done(detector_done),
    .baseline_in_range(detector_in_range), .droop(detector_droop), .sweeps(detector_sweeps)
  );

  task automatic run_baseline(input real half_mv, output int baseline, output bit in_range,
                              output int code);
    int words;
    half_supply_mv = half_mv;
    detector_start = 1'b1;
    tick();
    detector_start = 1'b0;
    words = 0;
    while (!detector_done && words < 3000) begin
      tick();
      words++;
    end
    tick();
    baseline = detector_done ? -1 : int'(detector_baseline);
    in_range = detector_in_range;
    code = detector_code;
  endtask

  task automatic check_detector();
    real halves [6];
    int  baselines [6];
    bit  in_ranges [6];
    int  baseline, code, wrong;
    bit  in_range;
    string detail;
    halves = '{310.0, 284.5, 286.5, 382.5, 384.5, 350.5};
    baselines = '{1280, 448, 512, 3584, 3648, 2560};
    in_ranges = '{1, 0, 1, 1, 0, 1};
    unit_reset();
    wrong = 0;
    detail = "";
    for (int i = 0; i < 6; i++) begin
      run_baseline(halves[i], baseline, in_range, code);
      if (baseline != baselines[i] || in_range != in_ranges[i] || code != baselines[i] / 64)
        wrong++;
      detail = {detail, $sformatf(" %0.1f->%0d%s", halves[i], baseline, in_range ? "" : " out")};
    end
    report("baseline", wrong == 0,
           $sformatf("%0d of 6 wrong, half supply mV -> 1/64 code:%s", wrong, detail));
  endtask

  task automatic check_noise_scan();
    int droops [3], sweeps [3];
    int restarted;
    unit_reset();
    half_supply_mv = 350.5;
    detector_start = 1'b1;
    tick();
    detector_start = 1'b0;
    repeat (2200) tick();

    // 6 mV lower half supply is 12 mV of droop, 3 codes at 2 mV quantisation
    half_supply_mv = 344.5;
    detector_scan = 1'b1;
    for (int i = 0; i < 3; i++) begin
      while (int'(detector_sweeps) == i) tick();
      droops[i] = detector_droop;
      sweeps[i] = detector_sweeps;
      half_supply_mv = i == 0 ? 352.5 : 350.5;
    end
    detector_scan = 1'b0;
    tick();
    tick();
    detector_scan = 1'b1;
    tick();
    tick();
    restarted = detector_sweeps;
    detector_scan = 1'b0;
    tick();
    report("noise_scan", droops[0] == 48 && droops[1] == -16 && droops[2] == 0 &&
           sweeps[0] == 1 && sweeps[1] == 2 && sweeps[2] == 3 && restarted == 0 &&
           detector_code == 6'd40,
           $sformatf("droop %0d, %0d, %0d (expected 48, -16, 0 in 0.25 mV), sweeps %0d %0d %0d, after re-entry %0d",
                     droops[0], droops[1], droops[2], sweeps[0], sweeps[1], sweeps[2],
                     restarted));
  endtask

  // sequencer against answering blocks, one tick a word
  logic               seq_comparators_done = 1'b0, seq_comparators_fail = 1'b0;
  logic               seq_offset_done = 1'b0, seq_offset_fail = 1'b0;
  logic               seq_baseline_done = 1'b0, seq_baseline_in_range = 1'b0;
  logic               seq_lms_finished = 1'b0, seq_lms_balanced = 1'b0, seq_offset_flat = 1'b0;
  logic signed [11:0] seq_h0 = '0, seq_h1 = '0, seq_h2 = '0;
  logic [3:0]         seq_step, seq_error;
  logic               seq_comparators_active, seq_offset_active, seq_trim_start, seq_trim_count;
  logic               seq_trim_decide, seq_baseline_start, seq_lms_start, seq_lms_final;
  logic [2:0]         seq_gain;
  logic               seq_fast_charge, seq_idle_request, seq_cal_en, seq_cal_input, seq_trained;

  rx_sequencer unit_sequencer (
    .clk_word(unit_clk), .rst_n(unit_rst_n), .comparators_done(seq_comparators_done),
    .comparators_fail(seq_comparators_fail), .offset_done(seq_offset_done),
    .offset_fail(seq_offset_fail), .offset_flat(seq_offset_flat),
    .baseline_done(seq_baseline_done), .baseline_in_range(seq_baseline_in_range),
    .lms_finished(seq_lms_finished), .lms_balanced(seq_lms_balanced), .h0(seq_h0), .h1(seq_h1),
    .h2(seq_h2),
    .step(seq_step), .comparators_active(seq_comparators_active),
    .offset_active(seq_offset_active), .trim_start(seq_trim_start),
    .trim_count(seq_trim_count), .trim_decide(seq_trim_decide),
    .baseline_start(seq_baseline_start), .lms_start(seq_lms_start),
    .lms_final(seq_lms_final), .gain(seq_gain), .fast_charge(seq_fast_charge),
    .idle_request(seq_idle_request), .cal_en(seq_cal_en), .cal_input(seq_cal_input),
    .trained(seq_trained), .error(seq_error)
  );

  // Each block answers a fixed number of words after its step starts. A negative count never
  // answers. h0 of each gain code is given in 0.25 mV, with h1 and h2 the same at every code.
  // The lms never finishes at the stalled code, and every run is balanced unless told.
  int h0_by_gain [8];
  int step_words [9];
  int stalled_gain = -1;
  bit runs_balanced = 1'b1;
  bit offset_flat = 1'b0;

  task automatic set_h0(input int h0_0, input int h0_1, input int h0_2, input int h0_3,
                        input int h0_4, input int h0_5, input int h0_6, input int h0_7);
    h0_by_gain = '{h0_0, h0_1, h0_2, h0_3, h0_4, h0_5, h0_6, h0_7};
    seq_h1 = '0;
    seq_h2 = '0;
    stalled_gain = -1;
    runs_balanced = 1'b1;
  endtask

  task automatic run_sequencer(input int trim_words, input bit trim_fail, input bit baseline_ok,
                               input int stop_step, output int switch_faults,
                               output int final_gain);
    int words, lms_words;
    bit lms_running;
    unit_reset();
    seq_comparators_fail = trim_fail;
    seq_offset_fail = offset_flat;
    seq_offset_flat = offset_flat;
    seq_baseline_in_range = baseline_ok;
    for (int i = 0; i < 9; i++)
      step_words[i] = 0;
    switch_faults = 0;
    words = 0;
    lms_running = 1'b0;
    lms_words = 0;
    while (int'(seq_step) < stop_step && words < 40000) begin
      if (seq_fast_charge != (seq_step == 4'd1) || seq_idle_request != (seq_step <= 4'd4) ||
          seq_cal_en != (seq_step == 4'd3) || seq_cal_input != (seq_step == 4'd3) ||
          seq_trained)
        switch_faults++;
      step_words[seq_step]++;
      seq_comparators_done = seq_step == 4'd3 && trim_words >= 0 &&
                             step_words[3] > trim_words;
      seq_offset_done = seq_step == 4'd4 && step_words[4] > 70;
      seq_baseline_done = seq_step == 4'd5 && step_words[5] == 2176;
      seq_lms_finished = 1'b0;
      if (seq_lms_start) begin
        lms_running = 1'b1;
        lms_words = 0;
      end else if (lms_running) begin
        lms_words++;
        if (lms_words == (seq_lms_final ? rx_training_pkg::ADAPT_WORDS :
                                          rx_training_pkg::GAIN_WORDS) &&
            (seq_lms_final || int'(seq_gain) != stalled_gain)) begin
          lms_running = 1'b0;
          seq_lms_finished = 1'b1;
          seq_lms_balanced = runs_balanced;
          seq_h0 = 12'(h0_by_gain[seq_gain]);
        end
      end
      tick();
      words++;
    end
    seq_comparators_done = 1'b0;
    seq_offset_done = 1'b0;
    seq_baseline_done = 1'b0;
    seq_lms_finished = 1'b0;
    offset_flat = 1'b0;
    final_gain = seq_gain;
  endtask

  task automatic check_sequencer();
    int faults, gain, case_faults;
    int trim_timeout_ui, gain_timeout_ui, gain_words;
    string detail;

    trim_timeout_ui = ((rx_training_pkg::TRIM_TIMEOUT_UI + 31) / 32 + 1) * 32;
    gain_timeout_ui = ((rx_training_pkg::GAIN_TIMEOUT_UI + 31) / 32 + 1) * 32;
    gain_words      = rx_training_pkg::GAIN_TIMEOUT_UI / 32 - 8;

    // every step ends well, code 3 is nearest 130 mV
    set_h0(400, 440, 480, 515, 560, 600, 640, 680);
    run_sequencer(70, 1'b0, 1'b1, 8, faults, gain);
    report("sequence", seq_trained && seq_error == 4'd0 && faults == 0 && gain == 3 &&
           step_words[1] * 32 == rx_training_pkg::SETTLE_UI &&
           step_words[2] * 32 == rx_training_pkg::IDLE_UI,
           $sformatf("trained %0d error %0d gain %0d, words a step %0d %0d %0d %0d %0d %0d %0d, switch faults %0d",
                     seq_trained, seq_error, gain, step_words[1], step_words[2], step_words[3],
                     step_words[4], step_words[5], step_words[6], step_words[7], faults));

    // code 4 nearer above, code 0 nearest, a tie of codes 2 to 4 goes to 4
    case_faults = 0;
    set_h0(400, 440, 480, 500, 525, 600, 640, 680);
    run_sequencer(70, 1'b0, 1'b1, 7, faults, gain);
    if (gain != 4 || seq_error != 4'd0) case_faults++;
    detail = $sformatf("nearer above: gain %0d", gain);
    set_h0(530, 560, 600, 640, 680, 720, 760, 800);
    run_sequencer(70, 1'b0, 1'b1, 7, faults, gain);
    if (gain != 0 || seq_error != 4'd0) case_faults++;
    detail = {detail, $sformatf(", code 0 nearest: gain %0d", gain)};
    set_h0(400, 440, 500, 500, 500, 600, 640, 680);
    run_sequencer(70, 1'b0, 1'b1, 7, faults, gain);
    if (gain != 4 || seq_error != 4'd0) case_faults++;
    detail = {detail, $sformatf(", tie: gain %0d", gain)};
    report("gain_choice", case_faults == 0, detail);

    // failures and time-outs, the first error stays
    case_faults = 0;
    set_h0(400, 440, 480, 515, 560, 600, 640, 680);
    run_sequencer(70, 1'b1, 1'b0, 6, faults, gain);
    if (seq_error != 4'd3 || seq_trained || seq_step != 4'd6) case_faults++;
    detail = $sformatf("trim fail then baseline fail: error %0d", seq_error);
    run_sequencer(70, 1'b0, 1'b0, 6, faults, gain);
    if (seq_error != 4'd5 || seq_trained) case_faults++;
    detail = {detail, $sformatf(", baseline fail: error %0d", seq_error)};
    run_sequencer(-1, 1'b0, 1'b1, 4, faults, gain);
    if (seq_error != 4'd11 || seq_trained ||
        step_words[3] * 32 != trim_timeout_ui)
      case_faults++;
    detail = {detail, $sformatf(", trim never done: error %0d after %0d UI", seq_error,
                                step_words[3] * 32)};
    offset_flat = 1'b1;
    run_sequencer(70, 1'b0, 1'b1, 5, faults, gain);
    if (seq_error != 4'd2 || seq_trained) case_faults++;
    detail = {detail, $sformatf(", CTLE offset flat: error %0d", seq_error)};
    set_h0(0, 10, 20, 30, 40, 50, 60, 240);
    run_sequencer(70, 1'b0, 1'b1, 7, faults, gain);
    if (seq_error != 4'd6 || seq_trained || step_words[6] >= gain_words)
      case_faults++;
    detail = {detail, $sformatf(", no code usable: error %0d after %0d UI", seq_error,
                                step_words[6] * 32)};
    set_h0(520, 520, 520, 520, 520, 520, 520, 520);
    runs_balanced = 1'b0;
    run_sequencer(70, 1'b0, 1'b1, 7, faults, gain);
    if (seq_error != 4'd6 || seq_trained) case_faults++;
    detail = {detail, $sformatf(", decisions of one sign: error %0d", seq_error)};
    set_h0(400, 440, 480, 515, 560, 600, 640, 680);
    stalled_gain = 5;
    run_sequencer(70, 1'b0, 1'b1, 7, faults, gain);
    if (seq_error != 4'd14 || seq_trained || step_words[6] * 32 != gain_timeout_ui)
      case_faults++;
    detail = {detail, $sformatf(", lms stalled: error %0d after %0d UI", seq_error,
                                step_words[6] * 32)};
    report("errors", case_faults == 0 && rx_training_pkg::TIMEOUT_SUM_UI < 2 ** 20,
           $sformatf("%s, time-outs sum to %0d UI", detail, rx_training_pkg::TIMEOUT_SUM_UI));

    // Outside the window the code with the most data level past the rounding is kept if it
    // reaches 62 mV. At code 7, h0 of 75 mV keeps 65 mV past h1 = h2 = 30 mV and only 51 mV
    // past h1 = 60, h2 = 14 mV, where h1 + h2 rounds from 74 to 50 mV.
    case_faults = 0;
    set_h0(0, 10, 20, 30, 40, 50, 60, 300);
    seq_h1 = 12'sd120;
    seq_h2 = 12'sd120;
    run_sequencer(70, 1'b0, 1'b1, 7, faults, gain);
    if (gain != 7 || seq_error != 4'd0) case_faults++;
    detail = $sformatf("h1 = h2 = 30 mV: gain %0d error %0d", gain, seq_error);
    set_h0(0, 10, 20, 30, 40, 50, 60, 300);
    seq_h1 = 12'sd240;
    seq_h2 = 12'sd56;
    run_sequencer(70, 1'b0, 1'b1, 7, faults, gain);
    if (seq_error != 4'd6) case_faults++;
    detail = {detail, $sformatf(", h1 60 h2 14 mV: error %0d", seq_error)};
    set_h0(200, 230, 300, 396, 390, 380, 260, 200);
    run_sequencer(70, 1'b0, 1'b1, 7, faults, gain);
    if (gain != 3 || seq_error != 4'd0) case_faults++;
    detail = {detail, $sformatf(", best of a falling trace: gain %0d", gain)};
    report("gain_usable", case_faults == 0, detail);
  endtask

  // front-end model for the training run: 2 mV trim steps, CTLE offset 7.3 mV with a 1.5 mV
  // DAC, data level 100 mV + 10 mV a gain code, h1 60 mV, h2 20 mV, half supply 350.5 mV
  real        trip_steps [29];
  real        model_h1_mv = 60.0;
  real        model_h2_mv = 20.0;
  real        model_half_mv = 350.5;
  logic [6:0] model_lfsr = 7'h7F;
  int         model_level_1 = -1;
  int         model_level_2 = -1;

  function automatic int expected_trim(input int c);
    return int'($ceil(trip_steps[c]));
  endfunction

  initial
    for (int c = 0; c < 29; c++)
      if (c % 7 == 3)
        trip_steps[c] = 2.0 * (c - 14) - 0.1;
      else
        trip_steps[c] = 2.0 * (c - 14) + (c % 2 == 1 ? 0.3 : -0.4);

  function automatic bit model_comparator(input int c, input real input_mv,
                                          input real threshold_mv);
    real offset_mv;
    offset_mv = -2.0 * trip_steps[c] + 2.0 * signed_code(trim_code[6 * c +: 6]);
    return input_mv - threshold_mv > offset_mv + noise(0.2);
  endfunction

  function automatic logic [6:0] model_slice(input int s);
    logic       bit_value;
    int         level;
    real        pad_mv, ctle_mv;
    logic [6:0] code;
    bit_value = model_lfsr[5] ^ model_lfsr[6];
    model_lfsr = {model_lfsr[5:0], bit_value};
    level = bit_value ? 1 : -1;
    pad_mv = idle_request ? 0.0 : (100.0 + 10.0 * ctle_gain) * level + model_h1_mv * model_level_1 +
             model_h2_mv * model_level_2 + noise(10.0);
    model_level_2 = model_level_1;
    model_level_1 = level;
    ctle_mv = cal_input ? 0.0 : pad_mv + 7.3 - 1.5 * signed_code(ctle_offset);
    for (int k = 0; k < 7; k++)
      code[k] = model_comparator(7 * s + k, ctle_mv, cal_en ? 0.0 : (k - 3) * 50.0);
    return code;
  endfunction

  // slices 2 and 3 change after the falling edge, so that one capture cycle holds all four
  always @(posedge clk_2g)
    if (!channel_on) begin
      logic [6:0] code [4];
      logic       detector;
      for (int s = 0; s < 4; s++)
        code[s] = model_slice(s);
      detector = cal_en ? model_comparator(28, 0.0, 0.0) :
                          model_comparator(28, model_half_mv, 270.0 + 2.0 * det_code);
      #10;
      therm0 = code[0];
      therm1 = code[1];
      det_out = detector;
      #290;
      therm2 = code[2];
      therm3 = code[3];
    end

  task automatic check_training();
    logic [15:0] value, baseline_read;
    int words, trim_wrong, h0_mv, h1_mv, h2_mv;
    bit ok;

    channel_on = 1'b0;
    mode = 2'd0;
    #100 rst_n = 1'b0;
    #1030 rst_n = 1'b1;
    word_rise = -1;
    words = 0;
    while (dut.step != 4'd8 && words < 40000) begin
      wait_words(1);
      words++;
    end

    trim_wrong = 0;
    for (int c = 0; c < 29; c++) begin
      read_register(6'h20 + 6'(c), value);
      if (signed_code(value[5:0]) != expected_trim(c) || value[5:0] != trim_code[6 * c +: 6])
        trim_wrong++;
    end
    report("trained_trim", trim_wrong == 0 && trim_code[6 * 28 +: 6] == 6'o34 &&
           trim_code[0 +: 6] == 6'o74,
           $sformatf("%0d of 29 comparators off the code above their trip, TRIM_0 %0d TRIM_28 %0d",
                     trim_wrong, signed_code(trim_code[0 +: 6]),
                     signed_code(trim_code[6 * 28 +: 6])));

    read_register(6'h06, value);
    report("trained_ctle", value == 16'h0005 && ctle_offset == 6'd5,
           $sformatf("CTLE_OFFSET %0d (expected 5, trip at 4.73 codes)",
                     signed_code(value[5:0])));

    // The baseline holds 40 whole codes and about 6.7 % of the samples at code 40, where the
    // detector's 0.8 mV residual offset leaves 0.3 mV against 0.2 mV of noise.
    ok = 1'b1;
    read_register(6'h0C, value);   ok &= value == 16'h0810;
    read_register(6'h07, value);   ok &= value >= 16'd2562 && value <= 16'd2567;
    baseline_read = value;
    read_register(DET_CODE, value); ok &= value == 16'd40 && det_code == 6'd40;
    read_register(CTLE_GAIN, value); ok &= value == 16'd3 && ctle_gain == 3'd3;
    read_register(6'h0D, value);   h0_mv = $signed(value) / 4;
    read_register(6'h0E, value);   h1_mv = $signed(value) / 4;
    read_register(6'h0F, value);   h2_mv = $signed(value) / 4;
    ok &= h0_mv >= 120 && h0_mv <= 140 && h1_mv >= 50 && h1_mv <= 70 && h2_mv >= 10 &&
          h2_mv <= 30;
    read_register(DFE_SUM, value); ok &= value == 16'd2;
    read_register(DFE_DIFF, value); ok &= value == 16'd1;
    ok &= trained && error == 4'd0 && !cal_en && !cal_input && !fast_charge && !idle_request;
    report("training", ok,
           $sformatf("%0d words (%0d UI), error %0d, gain %0d, h0 %0d h1 %0d h2 %0d mV, taps %0d/%0d, baseline code %0d, DET_BASELINE %0d",
                     words, words * 32, error, ctle_gain, h0_mv, h1_mv, h2_mv, dut.tap_sum,
                     dut.tap_diff, det_code, baseline_read));
  endtask

  // modes after training keep every code and restart only their own counters
  task automatic check_modes();
    logic [173:0] trims;
    logic [5:0]   offset_code;
    logic [2:0]   gain;
    logic [15:0]  value, droop_read, sweeps_read;
    logic [31:0]  bits_counted, errors_counted;
    int sum, difference;
    bit ok;

    trims = trim_code;
    offset_code = ctle_offset;
    gain = ctle_gain;
    sum = dut.tap_sum;
    difference = dut.tap_diff;

    mode = 2'd1;
    wait_words(200);
    read_counter(CHK_BITS_LO, bits_counted);
    read_counter(CHK_ERRS_LO, errors_counted);
    ok = bits_counted > 32 * 190 && bits_counted <= 32 * 200 && errors_counted == 0;
    mode = 2'd2;
    wait_words(10);
    read_register(6'h11, sweeps_read);
    ok &= sweeps_read == 16'd0 && det_code == 6'd0;
    model_half_mv = 344.5;
    while (int'(dut.sweeps) < 2) wait_words(1);
    read_register(6'h10, droop_read);
    read_register(6'h11, sweeps_read);
    ok &= droop_read == 16'd48 && sweeps_read == 16'd2;
    model_half_mv = 350.5;
    mode = 2'd1;
    wait_words(20);
    read_counter(CHK_BITS_LO, bits_counted);
    ok &= bits_counted <= 32 * 20;
    mode = 2'd0;
    wait_words(4);
    ok &= det_code == 6'd40 && trim_code == trims && ctle_offset == offset_code &&
          ctle_gain == gain && dut.tap_sum == sum && dut.tap_diff == difference && trained;
    report("modes", ok,
           $sformatf("checker %0d bits %0d errors, droop %0d, sweeps %0d, codes kept %0d",
                     bits_counted, errors_counted, $signed(droop_read), sweeps_read,
                     trim_code == trims && ctle_offset == offset_code && ctle_gain == gain));

    // register writes override the trained values
    write_register(CTLE_GAIN, 16'h0006);
    write_register(DFE_SUM, 16'h0007);
    read_register(DFE_SUM, value);
    ok = ctle_gain == 3'd6 && dut.tap_sum == -3'sd1 && value == 16'h0007 &&
         dut.tap_diff == difference;
    read_register(6'h3D, value);
    ok &= value == 16'h0000;
    report("overrides", ok, $sformatf("ctle_gain %0d, tap_sum %0d", ctle_gain, dut.tap_sum));
  endtask

  // both trims through rx_trim, every comparator with its own trip, the word built bit by bit
  logic [223:0] trim_word = '0;
  logic [7:0]   trim_detections = '0;
  logic         trim_comparators = 1'b0, trim_offset = 1'b0;
  logic         trim_start = 1'b0, trim_count = 1'b0, trim_decide = 1'b0;
  logic [173:0] unit_trim_code;
  logic [5:0]   unit_ctle_offset;
  logic         unit_comparators_done, unit_comparators_fail, unit_offset_done, unit_offset_fail;

  rx_trim unit_trim (
    .clk_word(unit_clk), .rst_n(unit_rst_n), .word(trim_word), .detections(trim_detections),
    .comparators_active(trim_comparators), .offset_active(trim_offset), .start(trim_start),
    .count(trim_count), .decide(trim_decide), .trim_code(unit_trim_code),
    .ctle_offset(unit_ctle_offset), .comparators_done(unit_comparators_done),
    .comparators_fail(unit_comparators_fail), .offset_done(unit_offset_done),
    .offset_fail(unit_offset_fail)
  );

  // residual offset of comparator c after trim, 2 mV a step
  function automatic real residual_mv(input int c);
    return -2.0 * trip_steps[c] + 2.0 * signed_code(unit_trim_code[6 * c +: 6]);
  endfunction

  task automatic run_trim(input bit offset_step, output int words);
    trim_comparators = !offset_step;
    trim_offset = offset_step;
    trim_start = 1'b1;
    tick();
    trim_start = 1'b0;
    words = 0;
    while (!(offset_step ? unit_offset_done : unit_comparators_done) && words < 100) begin
      trim_count = words % 10 >= 2;
      trim_decide = words % 10 == 9;
      for (int i = 0; i < 32; i++)
        for (int k = 0; k < 7; k++)
          if (offset_step)
            trim_word[7 * i + k] = k == 3 &&
                                   7.3 - 1.5 * signed_code(unit_ctle_offset) >
                                   residual_mv(7 * (i % 4) + 3) + noise(0.2);
          else
            trim_word[7 * i + k] = -residual_mv(7 * (i % 4) + k) > noise(0.2);
      for (int j = 0; j < 8; j++)
        trim_detections[j] = !offset_step && -residual_mv(28) > noise(0.2);
      tick();
      words++;
    end
    trim_count = 1'b0;
    trim_decide = 1'b0;
    trim_comparators = 1'b0;
    trim_offset = 1'b0;
  endtask

  task automatic check_trim();
    int words, offset_words, wrong;
    unit_reset();
    run_trim(1'b0, words);
    wrong = 0;
    for (int c = 0; c < 29; c++)
      if (signed_code(unit_trim_code[6 * c +: 6]) != expected_trim(c))
        wrong++;
    report("trim", wrong == 0 && !unit_comparators_fail && words == 70,
           $sformatf("%0d of 29 comparators off the code above their trip after %0d words, TRIM_0 %0d TRIM_28 %0d",
                     wrong, words, signed_code(unit_trim_code[0 +: 6]),
                     signed_code(unit_trim_code[6 * 28 +: 6])));

    // the k = 3 comparators keep 0.2 mV, so the CTLE trip lies at 4.73 codes
    run_trim(1'b1, offset_words);
    report("ctle_trim", unit_ctle_offset == 6'd5 && !unit_offset_fail && offset_words == 70,
           $sformatf("CTLE offset code %0d after %0d words (expected 5)",
                     signed_code(unit_ctle_offset), offset_words));
  endtask

  // steepness check of the CTLE offset step through rx_dither, c0 given as found
  logic [223:0] steep_word = '0;
  logic         steep_offset = 1'b0, steep_start = 1'b0, steep_count = 1'b0;
  logic         steep_decide = 1'b0;
  logic [5:0]   steep_c0 = '0;
  logic [5:0]   steep_code, steep_span;
  logic         steep_done, steep_fail, steep_flat, steep_up;
  logic signed [6:0] steep_measured;

  rx_dither unit_dither (
    .clk_word(unit_clk), .rst_n(unit_rst_n), .word(steep_word), .offset_active(steep_offset),
    .start(steep_start), .count(steep_count), .decide(steep_decide), .offset_code(steep_c0),
    .offset_done(1'b1), .offset_fail(1'b0), .dithering(1'b0), .dither(6'd0),
    .ctle_offset(steep_code), .step_done(steep_done), .step_fail(steep_fail),
    .step_flat(steep_flat), .span_measured(steep_measured), .span(steep_span),
    .dither_up(steep_up)
  );

  // Ones of the k = 3 comparators over the 256 counted samples at each code, none at any other
  // code. The first slot must hold c0 - 2 and the second c0 + 2, clamped to 31.
  task automatic run_steep(input int c0, input int ones_low, input int ones_high,
                           output bit passed, output bit flat, output int code_low,
                           output int code_high);
    int ones;
    unit_reset();
    steep_c0 = 6'({c0 < 0, 5'(c0 < 0 ? -c0 : c0)});
    steep_offset = 1'b1;
    steep_start = 1'b1;
    tick();
    steep_start = 1'b0;
    code_low = 99;
    code_high = 99;
    for (int w = 0; w < 20; w++) begin
      steep_count = w % 10 >= 2;
      steep_decide = w % 10 == 9;
      #1;
      if (w == 5) code_low = signed_code(steep_code);
      if (w == 15) code_high = signed_code(steep_code);
      ones = signed_code(steep_code) == c0 - 2 ? ones_low :
             signed_code(steep_code) == (c0 + 2 > 31 ? 31 : c0 + 2) ? ones_high : 0;
      ones = ones / 8 + ((w % 10) - 2 < ones % 8 ? 1 : 0);
      steep_word = '0;
      for (int i = 0; i < 32; i++)
        steep_word[7 * i + 3] = i < ones;
      tick();
    end
    steep_count = 1'b0;
    steep_decide = 1'b0;
    passed = !steep_done && !steep_flat;
    flat = steep_done && steep_fail && steep_flat;
    steep_offset = 1'b0;
  endtask

  task automatic check_steepness();
    bit passed, flat;
    int low, high, faults;
    string detail;
    faults = 0;
    run_steep(3, 180, 77, passed, flat, low, high);
    if (!passed || low != 1 || high != 5) faults++;
    detail = $sformatf("c0 3, 180 to 77 ones: %s at codes %0d and %0d", passed ? "passes" : "fails",
                       low, high);
    run_steep(3, 180, 78, passed, flat, low, high);
    if (!flat) faults++;
    detail = {detail, $sformatf(", 180 to 78: %s", flat ? "flat" : "passes")};
    run_steep(3, 77, 180, passed, flat, low, high);
    if (!flat) faults++;
    detail = {detail, $sformatf(", 77 to 180: %s", flat ? "flat" : "passes")};
    run_steep(-3, 200, 20, passed, flat, low, high);
    if (!passed || low != -5 || high != -1) faults++;
    detail = {detail, $sformatf(", c0 -3: codes %0d and %0d", low, high)};
    run_steep(30, 200, 20, passed, flat, low, high);
    if (!passed || low != 28 || high != 31) faults++;
    detail = {detail, $sformatf(", c0 30: codes %0d and %0d", low, high)};
    report("steepness", faults == 0, detail);
  endtask

  // every register address against distinct inputs
  logic [5:0]  map_address = '0;
  logic [15:0] map_data;
  logic [173:0] map_trims;
  logic signed [2:0] map_sum, map_diff;
  logic [2:0]  map_gain;
  logic        map_clear;

  initial
    for (int c = 0; c < 29; c++)
      map_trims[6 * c +: 6] = 6'(c + 3);

  rx_registers unit_registers (
    .clk_word(unit_clk), .rst_n(unit_rst_n), .reg_addr(map_address), .reg_wdata(16'd0),
    .reg_we(1'b0), .reg_rdata(map_data), .bit_count(32'h1234_5678),
    .error_count(32'h9ABC_DEF0), .step(4'd7), .trained(1'b1), .error(4'd9),
    .trained_sum(3'sd3), .trained_diff(-3'sd2), .trained_gain(3'd5), .det_code(6'd41),
    .ctle_offset(6'o45), .det_baseline(16'd2600), .h0(16'sd520), .h1(-16'sd60),
    .h2(16'sd7), .droop(-16'sd16), .sweeps(16'd300), .dither_span(-16'sd5), .trim_code(map_trims),
    .tap_sum(map_sum), .tap_diff(map_diff), .ctle_gain(map_gain), .check_clear(map_clear)
  );

  function automatic logic [15:0] map_expected(input int address);
    case (address)
      'h01: return 16'h0003;
      'h02: return 16'h0006;
      'h03: return 16'h0005;
      'h04: return 16'd41;
      'h06: return 16'o45;
      'h07: return 16'd2600;
      'h08: return 16'h5678;
      'h09: return 16'h1234;
      'h0A: return 16'hDEF0;
      'h0B: return 16'h9ABC;
      'h0C: return 16'h0719;
      'h0D: return 16'd520;
      'h0E: return 16'hFFC4;
      'h0F: return 16'd7;
      'h10: return 16'hFFF0;
      'h11: return 16'd300;
      'h12: return 16'hFFFB;
      default: return address >= 'h20 && address <= 'h3C ? 16'(address - 'h20 + 3) : 16'h0000;
    endcase
  endfunction

  task automatic check_register_map();
    int wrong;
    string detail;
    unit_reset();
    wrong = 0;
    detail = "";
    for (int address = 0; address < 64; address++) begin
      map_address = 6'(address);
      #1;
      if (map_data !== map_expected(address)) begin
        wrong++;
        detail = {detail, $sformatf(" 0x%02h=%04h", address, map_data)};
      end
    end
    report("register_map", wrong == 0, $sformatf("%0d of 64 addresses wrong%s", wrong, detail));
  endtask

  // mode changes on the untrained lane: codes stay, the checker counts nothing, no scan starts
  task automatic check_mode_changes();
    logic [173:0] trims;
    logic [5:0]   offset_code, detector_code_before;
    logic [15:0]  sweeps_read;
    logic [31:0]  bits_first, bits_again;
    bit ok;
    set_taps(2, -1);
    write_register(CTLE_GAIN, 16'h0004);
    trims = trim_code;
    offset_code = ctle_offset;
    detector_code_before = det_code;
    mode = 2'd1;
    wait_words(12);
    read_counter(CHK_BITS_LO, bits_first);
    mode = 2'd2;
    wait_words(6);
    read_register(6'h11, sweeps_read);
    ok = sweeps_read == 16'd0 && det_code == detector_code_before;
    mode = 2'd1;
    wait_words(3);
    read_counter(CHK_BITS_LO, bits_again);
    mode = 2'd0;
    wait_words(2);
    ok &= bits_first == 0 && bits_again == 0 && trim_code == trims &&
          ctle_offset == offset_code && ctle_gain == 3'd4 && dut.tap_sum == 3'sd2 &&
          dut.tap_diff == -3'sd1;
    report("mode_changes", ok,
           $sformatf("checker bits %0d then %0d untrained, sweeps %0d untrained, gain %0d taps %0d/%0d",
                     bits_first, bits_again, sweeps_read, ctle_gain, dut.tap_sum, dut.tap_diff));
  endtask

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

  task automatic release_reset(input int delay, output int to_word, output int to_valid);
    @(posedge clk_2g);
    rst_n = 1'b0;
    repeat (4) @(posedge clk_2g);
    #(delay) rst_n = 1'b1;
    word_rise = -1;
    to_word = 0;
    to_valid = 0;
    while (!data_valid && to_valid < 100) begin
      @(posedge clk_2g);
      #1 to_valid++;
      if (clk_word && to_word == 0)
        to_word = to_valid;
    end
  endtask

  // a write of 5 to CTLE_GAIN held over the given clk_word edge after a release
  task automatic write_after_release(input int edge_number, output logic [2:0] gain);
    @(posedge clk_2g);
    rst_n = 1'b0;
    repeat (4) @(posedge clk_2g);
    #1 rst_n = 1'b1;
    word_rise = -1;
    repeat (edge_number - 1) @(posedge clk_word);
    @(negedge clk_word);
    reg_addr = CTLE_GAIN;
    reg_wdata = 16'h0005;
    reg_we = 1'b1;
    @(negedge clk_word);
    reg_we = 1'b0;
    reg_addr = '0;
    gain = ctle_gain;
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
    logic [31:0] bits_counted, errors_counted, bits_first, bits_again;
    int window_start, window_end, second_start, matching, expected_bits;
    int to_word [3], to_valid [3];
    logic [2:0] gain_second, gain_third;
    int wrong, off_reference, reference_total, settings;
    int wrong_swapped, wrong_zero, wrong_heavy, wrong_edge_diff, wrong_edge_sum;
    longint latency_first, latency_last, first_bit, last_bit;
    bit ok;

    if ($test$plusargs("dump")) begin
      $dumpfile("build/rtl_test/test_rx_logic.vcd");
      $dumpvars(0, test_rx_logic);
    end

    // Asynchronous reset needs a falling edge, because clk_word stops while it is held. The
    // clk_word domain leaves reset on the second clk_word edge after release.
    #100 rst_n = 1'b0;
    #1030 rst_n = 1'b1;
    wait_words(3);

    // registers
    ok = ctle_gain == 3'd0 && det_code == 6'd0 && data_valid == 1'b0;
    write_register(CTLE_GAIN, 16'h0005);
    write_register(DFE_SUM, 16'h0006);
    write_register(DFE_DIFF, 16'h0001);
    ok &= ctle_gain == 3'd5;
    read_register(CTLE_GAIN, value); ok &= value == 16'h0005;
    read_register(DET_CODE, value);  ok &= value == {10'd0, det_code};
    read_register(DFE_SUM, value);   ok &= value == 16'h0006;
    read_register(DFE_DIFF, value);  ok &= value == 16'h0001;
    read_register(STATUS, value);    ok &= value == 16'h0100;
    read_register(6'h3F, value);     ok &= value == 16'h0000;
    ok &= trim_code == '0 && cal_en == 1'b0 && cal_input == 1'b0 && trained == 1'b0 &&
          error == 4'd0 && fast_charge && idle_request && ctle_offset == '0;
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

    check_mode_changes();

    // The checker counts from the eighth word after trained rises, and trained is forced here
    // because this lane is not trained.
    h1_mv = 70;
    h2_mv = 20;
    set_taps(2, 1);
    mode = 2'd1;
    wait_words(SETTLE_WORDS);
    force dut.trained = 1'b1;
    wait_words(7);
    read_counter(CHK_BITS_LO, bits_counted);
    ok = bits_counted == 0;
    wait_words(13);
    read_counter(CHK_BITS_LO, bits_first);
    read_counter(CHK_ERRS_LO, errors_counted);
    ok &= bits_first == 32 * 13 && errors_counted == 0;
    mode = 2'd0;
    wait_words(4);
    mode = 2'd1;
    wait_words(3);
    read_counter(CHK_BITS_LO, bits_again);
    mode = 2'd0;
    ok &= bits_again == 32 * 3;
    report("checker_trained", ok,
           $sformatf("%0d bits 7 words after trained rose, %0d bits %0d errors 13 words later, %0d bits 3 words after re-entry",
                     bits_counted, bits_first, errors_counted, bits_again));

    // checker on clean data, then with one flipped bit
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
    release dut.trained;

    channel_on = 1'b0;
    check_sar();
    check_trim();
    check_steepness();
    check_detector();
    check_noise_scan();
    check_sequencer();
    check_register_map();

    // the whole training against the front-end model takes about four minutes
    if ($test$plusargs("training")) begin
      check_training();
      check_modes();
    end

    // Reset released just after a rising edge of clk_2g, at a falling edge and just before a
    // rising edge. Each synchroniser holds its domain for two edges, so clk_word first rises on
    // the sixth rising edge of clk_2g and data_valid on the 46th.
    ok = 1'b1;
    for (int i = 0; i < 3; i++) begin
      release_reset(i == 0 ? 1 : i == 1 ? HALF_PERIOD : CLK_2G_PERIOD - 1, to_word[i],
                    to_valid[i]);
      ok &= to_word[i] == 6 && to_valid[i] == 46;
    end
    write_after_release(2, gain_second);
    write_after_release(3, gain_third);
    report("reset_write", gain_second == 3'd0 && gain_third == 3'd5,
           $sformatf("CTLE_GAIN written over clk_word edge 2 after release reads %0d, over edge 3 %0d",
                     gain_second, gain_third));
    report("reset_release", ok,
           $sformatf("rising edges of clk_2g to clk_word %0d %0d %0d, to data_valid %0d %0d %0d",
                     to_word[0], to_word[1], to_word[2], to_valid[0], to_valid[1], to_valid[2]));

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
