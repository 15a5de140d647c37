#pragma once

#include <array>
#include <cstdint>
#include <string>
#include <vector>

struct NamedValues;

constexpr double millivolt = 1e-3;
constexpr double picosecond = 1e-12;
constexpr double dfe_step = 50 * millivolt;
constexpr int dfe_code_limit = 3;

// single-UI pulse response, zero before its first and after its last sample
struct Pulse {
    std::vector<double> time;
    std::vector<double> value;

    double at(double t) const;
};

Pulse read_pulse(const std::string& path);

struct Peak {
    double time;
    double value;
};

Peak pulse_peak(const Pulse& pulse);

int gain_code_nearest(const std::vector<Pulse>& pulses, double target);

// CTLE output at one gain code against the superposed linear pulses, y = y_lin - k y_lin^3, fitted
// up to |y_lin| = y_max by a full-swing run. The model stops rather than extrapolate past
// compression_reach times that level.
struct Compression {
    double k = 0;
    double y_max = 0;

    double output(double linear) const;
    double slope(double linear) const;
};

constexpr double compression_reach = 1.1;

// no compression up to 1 V, for links written in code
constexpr Compression linear_ctle{0, 1.0};

// k_g{g}_per_v2 and y_max_g{g}_v of every gain code
std::vector<Compression> read_compression(const std::string& path, int codes);

struct ClockTiming {
    double tx_start;
    double clock_start;
    double clock_delay;
    double ui;
};

using Thresholds = std::array<double, 7>;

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

// offset is the selected comparator's residual offset and common-mode threshold error, model_y the
// model's level for the bit and model_slope its slope against the sampling instant
struct BitRecord {
    long index;
    uint8_t sent;
    uint8_t decided;
    double y;
    double threshold;
    double offset;
    double margin;
    double model_y;
    double sample_time;
    double model_slope = 0;
    double residual = 0;
    int comparator = 0;
    double model_margin = 0;
};

// Sampling phase of the bench clocks that puts a comparator clock edge at tau after the start of
// a bit, in [0, ui). Clocks step by one UI because the four 2 GHz phases interleave at 8 GBd.
double phase_of_tau(double tau, const ClockTiming& timing);
double tau_of_phase(double phase, double target_tau, const ClockTiming& timing);
double whole_picosecond_phase(double phase, double ui);

// slice (0..3) whose comparators sample bit n, from the clock timing of the bench
int slice_of_bit(long n, const ClockTiming& timing, double phase, double tau);

// c_j = p(tau + j ui) for every j where the pulse is defined
struct Cursors {
    int first;
    std::vector<double> value;

    double at(int j) const;
};

Cursors cursors_of(const Pulse& pulse, double tau, double ui);

int dfe_code(double volts);

// y(n) = sum over k of a(k) c_(n-k), a(k) = 0 outside the symbols sent
double received_level(const Cursors& cursors, const std::vector<int>& symbols, long n);

Thresholds ladder_thresholds(const std::array<double, 7>& taps);
uint8_t thermometer(double y, const Thresholds& thresholds);

// comparator that the unrolled DFE selects from the two previous decisions
int selected_comparator(int sum_code, int diff_code, uint8_t previous, uint8_t before_previous);

double bit_margin(uint8_t bit, double y, double threshold);

// distance of y from the trip point threshold + offset, positive on the side of the bit
double offset_margin(uint8_t bit, double y, double threshold, double offset);

struct Worst {
    double value;
    long index;
};

Worst least_of(const std::vector<double>& values, const std::vector<long>& indices);

// value of the largest magnitude, with its sign
Worst largest_magnitude(const std::vector<double>& values, const std::vector<long>& indices);

struct Alignment {
    long latency;
    long errors;
};

// latency L with decided[n + L] compared to sent[n] for n in [first, first + count)
Alignment align_latency(const std::vector<uint8_t>& sent, const std::vector<uint8_t>& decided,
                        long first, long count);
