#pragma once

#include "link.hpp"

#include <array>
#include <string>
#include <vector>

constexpr int slice_comparators = 28;

// supply, CTLE output common mode and CTLE gain against the time of a supply block run
struct SupplyTable {
    std::string source;
    std::vector<double> time;
    std::vector<double> avdd;
    std::vector<double> common_mode;
    std::vector<double> gain;
};

SupplyTable read_supply(const std::string& path);

struct RippleSettings {
    double period;
    double fold_start;
    double fold_end;
    double t3;
    double clock_delay_slope;
};

RippleSettings read_ripple_settings(const std::string& path);

// what the supply does to one decision at one instant
struct RippleState {
    double avdd_shift = 0;
    double cm_difference = 0;
    double gain_ratio = 1;
    double delay_shift = 0;
};

// The bench supply's ripple, either as run (at) or folded onto one period and averaged over the
// periods of the fold window (folded). Shifts from the fold means are multiplied by scale, so a
// scaled run stands for a chosen peak-to-peak ripple. The CTLE's own common-mode difference from
// t3 (its mean over the fold) is kept whatever the scale.
class SupplyRipple {
public:
    SupplyRipple() = default;
    SupplyRipple(SupplyTable table, const RippleSettings& settings, double scale);

    RippleState at(double t) const;
    RippleState folded(double t) const;
    double period() const { return settings.period; }
    double peak_to_peak() const { return scale * raw_peak_to_peak; }
    bool active() const { return !table.time.empty(); }

private:
    RippleState state(double avdd, double common_mode, double gain) const;
    double fold_mean(const std::vector<double>& value) const;
    double folded_value(const std::vector<double>& value, double t) const;

    SupplyTable table;
    RippleSettings settings{};
    double scale = 1;
    int periods = 0;
    double mean_avdd = 0;
    double mean_common_mode = 0;
    double mean_gain = 1;
    double raw_peak_to_peak = 0;
};

// ripple as the bench runs it, and scaled to the stretch row's 60 mVpp
struct RippleModel {
    RippleSettings settings;
    SupplyRipple bench;
    SupplyRipple scaled;
};

constexpr double stretch_ripple = 60 * millivolt;

RippleModel read_ripple_model(const std::string& folder);

// mission trips of each slice comparator with the signal common mode moved by -reach, -step, 0,
// +step and +reach against the taps
struct ComparatorCommonMode {
    std::array<double, slice_comparators> step;
    std::array<double, slice_comparators> reach;
    std::array<double, slice_comparators> minus_reach;
    std::array<double, slice_comparators> minus;
    std::array<double, slice_comparators> zero;
    std::array<double, slice_comparators> plus;
    std::array<double, slice_comparators> plus_reach;

    // Trip shift at a common-mode difference, piecewise linear through the five trips. Beyond
    // +-reach it throws InputError rather than extrapolate.
    double error(int c, double cm_difference) const;
};

ComparatorCommonMode read_comparator_common_mode(const std::string& path);

struct NoiseFigures {
    double comparator;
    double ctle;
    double noise;
    double window;
    double jitter_source;
    double jitter_buffer;
    double jitter;
    std::string method;
    double hand;
    double hand_factor;
    double gain;
    double latch_capacitance;
    double latch;
    double reference;
};

NoiseFigures read_noise(const std::string& path);

// log10 of the Gaussian tail Q(x), finite far past where erfc underflows
double log10_gaussian_tail(double x);

// log10 of the mean of 10^v over values
double log10_mean_of_powers(const std::vector<double>& values);
