#pragma once

#include "link.hpp"
#include "logic_driver.hpp"
#include "text_input.hpp"

#include <array>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

constexpr int gain_codes = 8;
constexpr double target_main_cursor = 130 * millivolt;

struct LinkSettings {
    ClockTiming timing;
    std::array<double, 7> taps;
    double vdd;
    double termination;
    long warmup_bits;
    long counted_bits;
    unsigned seed;
};

LinkSettings read_link_settings(const NamedValues& chars);

struct BitRecord {
    long index;
    uint8_t sent;
    uint8_t decided;
    double y;
    double threshold;
    double margin;
    double sample_time;
};

struct ModelOptions {
    std::optional<double> phase;
    std::optional<std::array<int, 2>> dfe_codes;
};

struct ModelResult {
    int gain_code;
    double phase;
    double tau;
    std::array<double, 5> cursors;
    int dfe_sum;
    int dfe_diff;
    bool dfe_forced;
    long bit_errors;
    long bits_compared;
    Worst margin;
    long latency;
    CheckerCounts checker;
    std::vector<BitRecord> bits;
};

ModelResult run_model(const std::string& folder, const ModelOptions& options);
void report_model(const ModelResult& result, std::ostream& out);
void write_model_files(const std::string& folder, const ModelResult& result);

struct LaneResult {
    long bit_errors;
    long bits_compared;
    Worst margin;
    double model_margin_error_pct;
    double energy_per_bit;
    double supply_ripple;
    double pad_mean;
    double capture_window;
    double hold_window;
    CheckerCounts checker;
    long latency;
    double span_begin;
    double span_end;
    std::vector<BitRecord> bits;
};

// supplies, references, bias and the signal power in the termination, from lane.dat columns
std::vector<double> receiver_power(const Table& table, double termination);
double energy_per_bit(const Table& table, double termination, double begin, double end, long bits);

LaneResult run_lane(const std::string& folder);
void report_lane(const LaneResult& result, std::ostream& out);
void write_lane_bits(const std::string& folder, const LaneResult& result);

void print_figure(std::ostream& out, const std::string& name, double value, int decimals);
