package rx_training_pkg;

  localparam int WORD_UI = 32;

  // The oldest symbol of a word reaches the clk_word edge that counts it 52 UI after its
  // capture (13 clk_2g cycles through rx_capture and rx_deserialiser), and the comparator
  // latches up to one cycle earlier. Whole words are discarded after every code change,
  // which leaves at least 8 UI for the trim DAC or selector to settle.
  localparam int LATENCY_UI    = 56;
  localparam int DISCARD_WORDS = LATENCY_UI / WORD_UI + 1;

  // the DFE decisions of a word reach the adaptation two words after the word itself
  localparam int LMS_DISCARD = DISCARD_WORDS + 2;

  // comparator and ctle offset trim
  localparam int DECISIONS      = 7;
  localparam int TRIM_SAMPLES   = 64;
  localparam int OFFSET_SAMPLES = 256;
  localparam int DECISION_WORDS = 8;
  localparam int SLOT_WORDS     = DISCARD_WORDS + DECISION_WORDS;

  // detector, 256 samples a code
  localparam int DETECTOR_CODES = 64;
  localparam int CODE_WORDS     = 32;
  localparam int SWEEP_WORDS    = DETECTOR_CODES * (DISCARD_WORDS + CODE_WORDS);

  // The CTLE offset step fails unless the pooled fraction of ones falls by 40 points (103 of 256
  // samples) from c0 - 2 to c0 + 2. With 2.8 mV of noise and DAC steps of 1.8 mV at the least
  // (tt, 3.0 mV and about 1.5 mV at ss) an idle line moves it by 63 points or more, and data at
  // 130 mV by a few.
  localparam int STEEP_CODES = 2;
  localparam int STEEP_ONES  = 103;

  // CTLE offset dither, one value held for DITHER_WORDS words, of which the first LMS_DISCARD
  // are not used. A span below SPAN_MIN codes means a DAC step far coarser than designed.
  localparam int DITHER_WORDS = 16;
  localparam int SPAN_MIN     = 8;

  // Sign-sign lms takes one symbol a word, since each update must close within one clk_word
  // cycle. Each run starts from the estimates that the run before it left, and coarse steps of
  // 1 mV close the change from one gain code to the next. Fine steps of 0.25 mV follow, and the
  // estimates are averaged over a window of whole dither holds.
  localparam int GAIN_WORDS   = 1280;
  localparam int GAIN_COARSE  = 256;
  localparam int GAIN_WINDOW  = 1024;
  localparam int ADAPT_WORDS  = 10240;
  localparam int ADAPT_COARSE = 2048;
  localparam int ADAPT_WINDOW = 8192;

  // step lengths
  localparam int SETTLE_UI   = 131072;
  localparam int IDLE_UI     = 4096;
  localparam int TRIM_UI     = DECISIONS * SLOT_WORDS * WORD_UI;
  localparam int OFFSET_UI   = (2 * DECISIONS + 2) * SLOT_WORDS * WORD_UI;
  localparam int BASELINE_UI = SWEEP_WORDS * WORD_UI;
  localparam int GAIN_UI     = 8 * GAIN_WORDS * WORD_UI;
  localparam int ADAPT_UI    = ADAPT_WORDS * WORD_UI;

  // The margin covers the handshake words between steps, at most four a step.
  localparam int MARGIN_UI = 1024;

  localparam int SETTLE_TIMEOUT_UI   = SETTLE_UI + LATENCY_UI + MARGIN_UI;
  localparam int IDLE_TIMEOUT_UI     = IDLE_UI + LATENCY_UI + MARGIN_UI;
  localparam int TRIM_TIMEOUT_UI     = TRIM_UI + LATENCY_UI + MARGIN_UI;
  localparam int OFFSET_TIMEOUT_UI   = OFFSET_UI + LATENCY_UI + MARGIN_UI;
  localparam int BASELINE_TIMEOUT_UI = BASELINE_UI + LATENCY_UI + MARGIN_UI;
  localparam int GAIN_TIMEOUT_UI     = GAIN_UI + LATENCY_UI + MARGIN_UI;
  localparam int ADAPT_TIMEOUT_UI    = ADAPT_UI + LATENCY_UI + MARGIN_UI;

  localparam int TIMEOUT_SUM_UI = SETTLE_TIMEOUT_UI + IDLE_TIMEOUT_UI + TRIM_TIMEOUT_UI +
                                  OFFSET_TIMEOUT_UI + BASELINE_TIMEOUT_UI + GAIN_TIMEOUT_UI +
                                  ADAPT_TIMEOUT_UI;

  // Estimates are in 0.25 mV, and flash levels lie 50 mV apart. The gain step keeps a code whose
  // data level lies within 30 mV of 130 mV, or else one that leaves 62 mV past the rounding of
  // the DFE thresholds, the specification's 50 mV of margin plus 12 mV of trimmed offset. The
  // dither moves the output by 0 to 50 mV one way, so a symbol is used only while its expected
  // level, moved by half the dither, lies within 175 mV. The outer codes then act as 50 mV cells
  // for every dither value.
  localparam int H0_TARGET     = 520;
  localparam int H0_WINDOW     = 120;
  localparam int USABLE_MIN    = 248;
  localparam int OUTER_LEVEL   = 700;
  localparam int DITHER_CENTRE = 100;

  // The checker waits this many words after trained rises, because words decided under the
  // last dither values are still in the pipeline.
  localparam int CHECK_WAIT = 8;

  // h1 + h2 or h1 - h2 rounded to the 50 mV grid, at most three steps either way
  function automatic logic signed [2:0] grid_step(input logic signed [12:0] value);
    logic [12:0] magnitude;
    logic [1:0]  steps;
    magnitude = value < 0 ? 13'(-value) : 13'(value);
    steps = magnitude >= 13'd500 ? 2'd3 : magnitude >= 13'd300 ? 2'd2 :
            magnitude >= 13'd100 ? 2'd1 : 2'd0;
    return value < 0 ? -3'(steps) : 3'(steps);
  endfunction

  function automatic logic [12:0] rounding_loss(input logic signed [12:0] value);
    logic [12:0] magnitude, level;
    magnitude = value < 0 ? 13'(-value) : 13'(value);
    level     = 13'd200 * 13'(grid_step(13'(magnitude)));
    return magnitude >= level ? magnitude - level : level - magnitude;
  endfunction

  // trim and offset codes are sign-magnitude, {sign, magnitude[4:0]}
  function automatic logic [5:0] sign_magnitude(input logic signed [6:0] value);
    logic [4:0] magnitude;
    magnitude = value < 0 ? 5'(-value) : 5'(value);
    return {value < 0, magnitude};
  endfunction

endpackage
