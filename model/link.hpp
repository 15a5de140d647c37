#pragma once

#include <array>
#include <cstdint>
#include <string>
#include <vector>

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

struct ClockTiming {
    double tx_start;
    double clock_start;
    double clock_delay;
    double ui;
};

// Sampling phase of the bench clocks that puts a comparator clock edge at tau after the start of
// a bit, in [0, ui). Clocks step by one UI because the four 2 GHz phases interleave at 8 GBd.
double phase_of_tau(double tau, const ClockTiming& timing);
double tau_of_phase(double phase, double target_tau, const ClockTiming& timing);
double whole_picosecond_phase(double phase, double ui);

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

using Thresholds = std::array<double, 7>;

Thresholds ladder_thresholds(const std::array<double, 7>& taps);
uint8_t thermometer(double y, const Thresholds& thresholds);

// comparator that the unrolled DFE selects from the two previous decisions
int selected_comparator(int sum_code, int diff_code, uint8_t previous, uint8_t before_previous);

double bit_margin(uint8_t bit, double y, double threshold);

struct Worst {
    double value;
    long index;
};

Worst least_of(const std::vector<double>& values, const std::vector<long>& indices);

struct Alignment {
    long latency;
    long errors;
};

// latency L with decided[n + L] compared to sent[n] for n in [first, first + count)
Alignment align_latency(const std::vector<uint8_t>& sent, const std::vector<uint8_t>& decided,
                        long first, long count);
