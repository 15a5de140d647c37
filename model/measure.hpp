#pragma once

#include <cstddef>
#include <vector>

// piecewise-linear waveform over strictly increasing time
struct Waveform {
    const std::vector<double>& time;
    const std::vector<double>& value;

    double at(double t) const;
    std::size_t segment(double t) const;
};

struct Crossing {
    double time;
    bool rising;
};

// Crossings of threshold, each counted once the signal has also passed threshold +- hysteresis,
// so ringing near the threshold gives no extra edges. The time is that of the last threshold
// crossing before the band was left.
std::vector<Crossing> threshold_crossings(const Waveform& wave, double threshold, double hysteresis);

std::vector<double> rising_times(const std::vector<Crossing>& crossings);

double peak_to_peak(const Waveform& wave, double begin, double end);
double integral(const Waveform& wave, double begin, double end);
double time_weighted_mean(const Waveform& wave, double begin, double end);

// index of the time in sorted that lies nearest to target
std::size_t nearest_index(const std::vector<double>& sorted, double target);
