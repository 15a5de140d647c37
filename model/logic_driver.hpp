#pragma once

#include <array>
#include <cstdint>
#include <memory>
#include <vector>

namespace registers {
constexpr unsigned dfe_sum = 0x01;
constexpr unsigned dfe_diff = 0x02;
constexpr unsigned ctle_gain = 0x03;
constexpr unsigned checker_bits_low = 0x08;
constexpr unsigned checker_bits_high = 0x09;
constexpr unsigned checker_errors_low = 0x0A;
constexpr unsigned checker_errors_high = 0x0B;
constexpr unsigned check_control = 0x05;
constexpr unsigned check_untrained = 0x2;
constexpr unsigned ctle_offset = 0x06;
constexpr unsigned det_baseline = 0x07;
constexpr unsigned status = 0x0C;
constexpr unsigned h0 = 0x0D;
constexpr unsigned h1 = 0x0E;
constexpr unsigned h2 = 0x0F;
constexpr unsigned droop = 0x10;
constexpr unsigned sweeps = 0x11;
constexpr unsigned dither_span = 0x12;
constexpr unsigned trim_first = 0x20;
}

namespace modes {
constexpr unsigned mission = 0;
constexpr unsigned prbs_check = 1;
constexpr unsigned noise_scan = 2;
}

namespace steps {
constexpr int settle = 1;
constexpr int idle_wait = 2;
constexpr int comparator_trim = 3;
constexpr int ctle_trim = 4;
constexpr int detector_baseline = 5;
constexpr int gain = 6;
constexpr int adaptation = 7;
constexpr int done = 8;
}

// raised in the CTLE offset step when the line was not idle during calibration
namespace errors {
constexpr int line_not_idle = 2;
}

// codes and switches that the logic drives into the front end, trims as signed values
struct LogicOutputs {
    std::array<int, 29> trim;
    int gain_code;
    bool cal_en;
    bool cal_input;
    int det_code;
    int ctle_offset;
    bool fast_charge;
    bool idle_request;
    bool trained;
    int error;
};

struct CheckerCounts {
    unsigned long bits;
    unsigned long errors;
};

// Verilated rx_logic driven through its own ports
class LogicDriver {
public:
    LogicDriver();
    ~LogicDriver();
    LogicDriver(const LogicDriver&) = delete;
    LogicDriver& operator=(const LogicDriver&) = delete;

    void reset();
    void set_mode(unsigned mode);
    void program(int sum_code, int diff_code, int gain_code);

    // runs the clock on its own, so only for a logic that sees no stream yet
    void write_register(unsigned address, unsigned value);

    // a write held over the next rising edge of clk_word, for a caller that runs the clock
    void begin_write(unsigned address, unsigned value);
    void end_write();
    long word_rises() const { return rises; }

    // combinational read, with the address put back afterwards
    unsigned read_register(unsigned address);

    LogicOutputs outputs() const;
    void set_reset(bool asserted);

    // words and checker counts are kept only while recording
    void start_recording();
    void stop_recording() { recording = false; }

    // checker counts over the whole words that lie within decided bits [first, last]
    CheckerCounts checker_counts_within(long first, long last) const;

    void set_therm(int slice, uint8_t code);
    void set_det_out(bool level);
    void set_clock(bool level);
    bool clock() const { return clock_level; }

    // one 500 ps cycle: slices 0 and 1 before the rising edge, 2 and 3 before the falling edge
    // det_out is taken with slice 0
    void cycle(const std::array<uint8_t, 4>& codes, bool det_out = false);

    std::vector<uint8_t> decided_bits() const;

private:
    void run_to_word_rise();
    CheckerCounts read_checker();

    struct Ports;
    std::unique_ptr<Ports> ports;
    bool clock_level = false;
    bool recording = true;
    long rises = 0;
    long released_at = 0;
    std::vector<uint32_t> words;
    std::vector<CheckerCounts> counts_after_word;
};
