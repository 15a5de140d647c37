#include "measure.hpp"
#include "text_input.hpp"

#include <algorithm>
#include <cmath>
#include <string>

std::size_t Waveform::segment(double t) const
{
    if (time.size() < 2 || t < time.front() || t > time.back())
        throw InputError("time " + std::to_string(t) + " s lies outside the waveform");
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    std::size_t i = static_cast<std::size_t>(upper - time.begin());
    return i >= time.size() ? time.size() - 2 : i - 1;
}

double Waveform::at(double t) const
{
    std::size_t i = segment(t);
    double fraction = (t - time[i]) / (time[i + 1] - time[i]);
    return value[i] + fraction * (value[i + 1] - value[i]);
}

std::vector<Crossing> threshold_crossings(const Waveform& wave, double threshold, double hysteresis)
{
    enum class State { unknown, low, high } state = State::unknown;
    std::vector<Crossing> crossings;
    double last_crossing = 0;
    bool seen_crossing = false;

    for (std::size_t i = 0; i < wave.time.size(); ++i) {
        if (i > 0) {
            double previous = wave.value[i - 1], current = wave.value[i];
            bool crosses = (previous < threshold) != (current < threshold);
            if (crosses) {
                double fraction = (threshold - previous) / (current - previous);
                last_crossing = wave.time[i - 1] + fraction * (wave.time[i] - wave.time[i - 1]);
                seen_crossing = true;
            }
        }

        double v = wave.value[i];
        if (v >= threshold + hysteresis && state != State::high) {
            if (state == State::low && seen_crossing)
                crossings.push_back({last_crossing, true});
            state = State::high;
            seen_crossing = false;
        } else if (v <= threshold - hysteresis && state != State::low) {
            if (state == State::high && seen_crossing)
                crossings.push_back({last_crossing, false});
            state = State::low;
            seen_crossing = false;
        }
    }
    return crossings;
}

std::vector<double> rising_times(const std::vector<Crossing>& crossings)
{
    std::vector<double> times;
    for (const auto& crossing : crossings)
        if (crossing.rising)
            times.push_back(crossing.time);
    return times;
}

double peak_to_peak(const Waveform& wave, double begin, double end)
{
    double low = wave.at(begin), high = low;
    double last = wave.at(end);
    low = std::min(low, last);
    high = std::max(high, last);
    for (std::size_t i = 0; i < wave.time.size(); ++i)
        if (wave.time[i] > begin && wave.time[i] < end) {
            low = std::min(low, wave.value[i]);
            high = std::max(high, wave.value[i]);
        }
    return high - low;
}

double integral(const Waveform& wave, double begin, double end)
{
    if (!(end > begin))
        throw InputError("integration span is empty");
    double sum = 0;
    double previous_time = begin, previous_value = wave.at(begin);
    for (std::size_t i = 0; i < wave.time.size(); ++i)
        if (wave.time[i] > begin && wave.time[i] < end) {
            sum += 0.5 * (previous_value + wave.value[i]) * (wave.time[i] - previous_time);
            previous_time = wave.time[i];
            previous_value = wave.value[i];
        }
    sum += 0.5 * (previous_value + wave.at(end)) * (end - previous_time);
    return sum;
}

double time_weighted_mean(const Waveform& wave, double begin, double end)
{
    return integral(wave, begin, end) / (end - begin);
}

std::size_t nearest_index(const std::vector<double>& sorted, double target)
{
    if (sorted.empty())
        throw InputError("no times to search");
    auto upper = std::lower_bound(sorted.begin(), sorted.end(), target);
    if (upper == sorted.begin())
        return 0;
    if (upper == sorted.end())
        return sorted.size() - 1;
    std::size_t i = static_cast<std::size_t>(upper - sorted.begin());
    return (target - sorted[i - 1] <= sorted[i] - target) ? i - 1 : i;
}
