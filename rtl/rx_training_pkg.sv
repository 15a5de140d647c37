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

  // Sign-sign lms takes one symbol a word, since each update must close within one clk_word
  // cycle. Coarse steps of 1 mV reach any data level or h1 from the 130 mV start within 256
  // updates. Fine steps of 0.25 mV then dither by a step or two about the resting point, and
  // the window mean holds that well inside the 25 mV rounding cell of the thresholds.
  localparam int GAIN_UPDATES  = 512;
  localparam int GAIN_COARSE   = 256;
  localparam int GAIN_WINDOW   = 128;
  localparam int ADAPT_UPDATES = 16384;
  localparam int ADAPT_COARSE  = 4096;
  localparam int ADAPT_WINDOW  = 4096;

  // step lengths
  localparam int SETTLE_UI   = 131072;
  localparam int IDLE_UI     = 4096;
  localparam int TRIM_UI     = DECISIONS * SLOT_WORDS * WORD_UI;
  localparam int OFFSET_UI   = DECISIONS * SLOT_WORDS * WORD_UI;
  localparam int BASELINE_UI = SWEEP_WORDS * WORD_UI;
  localparam int GAIN_UI     = 8 * (LMS_DISCARD + GAIN_UPDATES) * WORD_UI;
  localparam int ADAPT_UI    = (LMS_DISCARD + ADAPT_UPDATES) * WORD_UI;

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

  // estimates in 0.25 mV, flash levels 50 mV apart
  // the gain step fails unless some code's data level lies within 30 mV of 130 mV
  localparam int H0_TARGET   = 520;
  localparam int H0_WINDOW   = 120;
  localparam int OUTER_LEVEL = 600;

endpackage
