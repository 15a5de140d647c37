#pragma once

#include "link.hpp"

#include <array>
#include <map>
#include <optional>
#include <string>
#include <vector>

constexpr int slice_count = 4;
constexpr int levels_per_slice = 7;
constexpr int comparator_count = 29;
constexpr int detector_comparator = 28;
constexpr int trim_limit = 31;
constexpr int trim_bits = 5;

// a comparator's calibration shift over the reference comparator's mission shift; comparator 0's
// at -16 reaches 2.03 at ss with its real clock neighbours
constexpr double trim_scale_low = 0.5;
constexpr double trim_scale_high = 2.5;

// differential inputs at which each comparator turns from 0 to 1, trim code 0. In calibration the
// signal gates take the comparator's own taps, so cal is the trip on those inputs.
struct ComparatorTrips {
    std::array<double, comparator_count> mission;
    std::array<double, comparator_count> cal;

    // trim shift of this comparator over that of the comparator whose steps were measured
    std::array<double, comparator_count> scale_plus = unity();
    std::array<double, comparator_count> scale_minus = unity();

    static std::array<double, comparator_count> unity()
    {
        std::array<double, comparator_count> ones;
        ones.fill(1.0);
        return ones;
    }
};

ComparatorTrips read_comparators(const std::string& path);

// Trip shift against code 0 as the sum of one weight per set magnitude bit, with separate weights
// for each sign because the DAC steers into a different integrating node for each.
struct TrimSteps {
    std::array<double, trim_bits> positive;
    std::array<double, trim_bits> negative;
    double measured_plus_31;
    double measured_minus_31;

    double shift(int code) const;
};

TrimSteps read_trim_steps(const std::string& path);

// sign-magnitude {sign, magnitude[4:0]} to -31..31 and back
int signed_of_sign_magnitude(unsigned code);
unsigned sign_magnitude_of(int value);

struct CtleModel {
    std::array<double, 8> offset;
    double shorted_offset;
    std::map<int, double> dac;

    // outp - outn at the gain code with the inputs at the common mode, moved by the DAC step
    double output_offset(int gain_code, int offset_code) const;
};

// ctle.txt and ctle_dac.txt, the table optional for the trim, which holds the DAC code at 0
CtleModel read_ctle(const std::string& folder, bool need_dac);

struct DetectorModel {
    double divider_ratio;
    double tap0;
    double tap_step;

    double tap(int code) const { return tap0 + code * tap_step; }
};

DetectorModel read_detector(const std::string& path);

// every block of the lane as the model sees it
struct Blocks {
    Thresholds ladder;
    ComparatorTrips trips;
    TrimSteps steps;
    CtleModel ctle;
    std::optional<DetectorModel> detector;
    std::vector<Cursors> cursors;
    std::vector<Compression> compression;
    double vdd;
    double short_leak = 0;
    double slice_noise = 0;
    double detector_noise = 0;

    // trip point of comparator c at a trim code, in mission or in calibration
    double trip(int c, int trim, bool cal) const { return (cal ? trips.cal[c] : trips.mission[c]) + trim_shift(c, trim); }

    double trim_shift(int c, int trim) const
    {
        return (trim >= 0 ? trips.scale_plus[c] : trips.scale_minus[c]) * steps.shift(trim);
    }

    // the comparator's own tap difference, on its signal gates in calibration
    double cal_input(int c) const { return c == detector_comparator ? 0.0 : ladder[c % levels_per_slice]; }

    // trip(code) less the nominal ladder threshold of a slice comparator
    double residual_offset(int c, int trim) const { return trip(c, trim, false) - ladder[c % levels_per_slice]; }
};
