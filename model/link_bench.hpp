#pragma once

#include "blocks.hpp"
#include "logic_driver.hpp"
#include "ripple.hpp"

#include <deque>
#include <random>
#include <set>
#include <vector>

enum class TransmitterRule { obeys_idle, always_idle, ignores_idle };

struct GainTrial {
    int gain_code;
    double h0;
};

struct TrainingRun {
    long ui;
    bool trained;
    int error;
    int last_step;
    std::vector<GainTrial> gain_trace;
};

// codes of a trained logic, read through its register port
struct TrainedCodes {
    std::array<int, comparator_count> trim;
    int ctle_offset;
    int dither_span;
    int gain_code;
    int dfe_sum;
    int dfe_diff;
    double det_baseline;
    double h0;
    double h1;
    double h2;
};

struct CheckRun {
    long bit_errors;
    long bits_compared;
    Worst margin;
    long latency;
    CheckerCounts checker;
    std::vector<BitRecord> bits;
};

// signed 16-bit register value in 0.25 mV units
double quarter_millivolts(unsigned value);

// supply ripple on the decisions of a PRBS check, each symbol at the deck time of its stream bit
struct RippleDrive {
    const SupplyRipple* supply = nullptr;
    const ComparatorCommonMode* common_mode = nullptr;
    Cursors slopes;
};

// The Verilated logic closed around the block models, one clk_2g cycle (four symbols) a step.
// Codes that the logic drives after a cycle set the decisions of the next one.
class LinkBench {
public:
    LinkBench(const Blocks& blocks, unsigned prbs_seed, unsigned noise_seed = 1);

    Blocks blocks;
    TransmitterRule rule = TransmitterRule::obeys_idle;
    double droop = 0;
    std::set<long> inverted_symbols;
    RippleDrive ripple;

    LogicDriver& logic() { return driver; }
    void reset_logic();
    void step();
    long ui() const { return 4 * (cycles - reset_cycle); }
    long next_symbol() const { return static_cast<long>(sent.size()); }

    // symbols sent ahead of the transmitter's rule from the next one not yet sent
    void queue(const std::vector<int>& symbols);
    void run_until_sent();

    // stops when trained, on an error, after stop_step has ended, or at the UI limit
    TrainingRun train(long limit_ui, int stop_step = 0);

    void write_register(unsigned address, unsigned value);
    TrainedCodes read_codes();

    // the lane's bits after an idle line, with the logic as it stands, in PRBS check mode, each bit
    // to the slice that samples it at this phase and tau
    CheckRun prbs_check(const LinkSettings& settings, double phase, double tau);

    const std::vector<double>& levels() const { return level_of_symbol; }

private:
    int transmit(bool idle_request);
    void send_through(long index, bool idle_request);
    double level(long n, const LogicOutputs& codes);
    double noise(double sigma);
    RippleState ripple_state(long n) const;
    double slope_level(long n) const;

    LogicDriver driver;
    std::vector<int8_t> sent;
    std::vector<double> level_of_symbol;
    double linear_level = 0;
    std::deque<int> queued;
    unsigned prbs_state;
    std::mt19937_64 random;
    std::normal_distribution<double> normal{0.0, 1.0};
    long cycles = 0;
    long reset_cycle = 0;
    bool ripple_on = false;
    long ripple_origin = 0;
    double ripple_first_sample = 0;
    double ripple_ui = 0;
};
