#pragma once

#include "blocks.hpp"
#include "coverage.hpp"
#include "link.hpp"
#include "link_bench.hpp"
#include "logic_driver.hpp"
#include "text_input.hpp"

#include <array>
#include <functional>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

constexpr int gain_codes = 8;
constexpr double target_main_cursor = 130 * millivolt;

// the margin past 2^20 UI shows a hang as such
constexpr long training_limit_ui = (1L << 20) + (1L << 16);

struct BlockNeeds {
    bool pulses;
    bool detector;
    bool dac;
};

// block models of a bench folder, without the pulses and phase that the caller reads
Blocks read_blocks(const std::string& folder, const LinkSettings& settings, const BlockNeeds& needs);

struct ModelOptions {
    std::optional<double> phase;
};

struct BathtubPoint {
    double shift;
    double log10_error_rate;
    double margin;
    double m_over_sigma;
};

// the 4 064 pairs of PRBS7 pattern and ripple phase, and what they set
struct CoverageResult {
    int ripple_ui;
    double ripple_bench;
    double ripple_stretch;
    std::vector<Combination> combinations;
    Combination least;
    Combination least_quiet;
    SeedChoice seed;
    Combination stretch_least;
    NoiseFigures noise;
    std::vector<BudgetTerm> budget;
    double budget_total;
    double m_over_sigma;
    double log10_ber_ripple60;
    std::vector<BathtubPoint> bathtub;
};

struct ModelResult {
    double phase;
    double tau;
    TrimSteps steps;
    TrainingRun training;
    TrainedCodes codes;
    std::array<double, 5> cursors;
    std::array<double, comparator_count> residual;
    CoverageResult coverage;
    bool checked;
    std::string check_failure;
    CheckRun check;
};

// bathtub of the error-rate estimate, sampling instant moved by up to this either way
constexpr double bathtub_reach = 60 * picosecond;
constexpr double bathtub_step = 2 * picosecond;

ModelResult run_model(const std::string& folder, const ModelOptions& options);
void report_model(const ModelResult& result, std::ostream& out);
void report_coverage(const CoverageResult& coverage, std::ostream& out);
// "below 1e-12 at m/sigma = N" past the target, the rate itself short of it
std::string rate_statement(double m_over_sigma, double log10_rate);
void write_model_files(const std::string& folder, const ModelResult& result);

struct TrimResult {
    TrimSteps steps;
    TrainingRun training;
    std::array<int, comparator_count> trim;
    std::array<double, comparator_count> residual;
};

TrimResult run_trim(const std::string& folder);
void report_trim(const TrimResult& result, std::ostream& out);
void write_trim_codes(const std::string& folder, const TrimResult& result);

// codes.txt as the model writes it and the lane reads it
struct LaneCodes {
    std::array<int, comparator_count> trim;
    int ctle_offset;
    int gain_code;
    int dfe_sum;
    int dfe_diff;
    int det_code;
};

LaneCodes read_lane_codes(const std::string& path);

struct LaneResult {
    long bit_errors;
    long bits_compared;
    Worst margin;
    double model_margin;
    double model_margin_error_pct;
    double y_error_rms;
    double y_error_worst;
    long y_error_worst_bit;
    double pulse_error_rms;
    double pulse_error_worst;
    long outer_bits;
    double outer_error_rms;
    double outer_error_worst;
    long outer_error_worst_bit;
    double energy_per_bit;
    double supply_ripple;
    double pad_mean;
    double capture_window;
    double hold_window;
    CheckerCounts checker;
    std::vector<long> latency;
    std::vector<BitRecord> bits;
};

// supplies, references, bias and the signal power in the termination, from lane.dat columns
std::vector<double> receiver_power(const Table& table, double termination);
double energy_per_bit(const Table& table, double termination, double begin, double end, long bits);

// rms and worst (largest magnitude, signed) of transistor y less model y over the bits
struct YError {
    double rms;
    double worst;
    long worst_index;
};

YError y_error(const std::vector<BitRecord>& bits);
YError y_error(const std::vector<double>& y, const std::vector<double>& model_y, const std::vector<long>& indices);

// the folder that holds codes.txt and the block files for the lane in folder
std::string shared_folder(const std::string& folder);

LaneResult run_lane(const std::string& folder);
void report_lane(const LaneResult& result, std::ostream& out);
void write_lane_bits(const std::string& folder, const LaneResult& result);

struct LogicCase {
    std::string name;
    bool passed;
    std::string detail;
};

// With withhold false every done is given, and the case must then miss.
using StepTimeOuts = std::function<long(int step)>;
LogicCase step_time_outs(const StepTimeOuts& expected, bool withhold = true);

std::vector<LogicCase> run_logic_bench(const std::string& folder, std::ostream& log);
void report_logic(const std::vector<LogicCase>& cases, std::ostream& out);

// static droops read through the noise scan, in this order so that a stale reading is far off
constexpr int detector_droops_mv[] = {0, 30, 60, 10, 40, 20, 50};

struct DroopReading {
    double injected;
    double read;
};

struct DetectorResult {
    TrainingRun training;
    int trim;
    double baseline;
    std::vector<DroopReading> readings;
};

DetectorResult run_detector(const std::string& folder);
void report_detector(const DetectorResult& result, std::ostream& out);

void print_figure(std::ostream& out, const std::string& name, double value, int decimals);
