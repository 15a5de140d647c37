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
}

namespace modes {
constexpr unsigned prbs_check = 1;
}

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

    void write_register(unsigned address, unsigned value);

    // checker counts over the whole words that lie within decided bits [first, last]
    CheckerCounts checker_counts_within(long first, long last) const;

    void set_therm(int slice, uint8_t code);
    void set_clock(bool level);
    bool clock() const { return clock_level; }

    // one 500 ps cycle: slices 0 and 1 before the rising edge, 2 and 3 before the falling edge
    void cycle(const std::array<uint8_t, 4>& codes);

    std::vector<uint8_t> decided_bits() const;

private:
    void run_to_word_rise();
    CheckerCounts read_checker();

    struct Ports;
    std::unique_ptr<Ports> ports;
    bool clock_level = false;
    long rises = 0;
    std::vector<uint32_t> words;
    std::vector<CheckerCounts> counts_after_word;
};
