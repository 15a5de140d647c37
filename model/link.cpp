#include "link.hpp"
#include "measure.hpp"
#include "text_input.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

double Pulse::at(double t) const
{
    if (t < time.front() || t > time.back())
        return 0;
    return Waveform{time, value}.at(t);
}

Pulse read_pulse(const std::string& path)
{
    Table table = read_table_without_header(path, {"time_s", "vdiff_v"});
    if (table.rows() < 2)
        throw InputError(path + " needs at least two rows");
    require_increasing(table.columns[0], path);
    return Pulse{table.columns[0], table.columns[1]};
}

Peak pulse_peak(const Pulse& pulse)
{
    auto highest = std::max_element(pulse.value.begin(), pulse.value.end());
    auto i = static_cast<std::size_t>(highest - pulse.value.begin());
    return Peak{pulse.time[i], pulse.value[i]};
}

int gain_code_nearest(const std::vector<Pulse>& pulses, double target)
{
    int best = -1;
    double best_distance = std::numeric_limits<double>::infinity();
    for (std::size_t code = 0; code < pulses.size(); ++code) {
        double distance = std::fabs(pulse_peak(pulses[code]).value - target);
        if (distance < best_distance) {
            best = static_cast<int>(code);
            best_distance = distance;
        }
    }
    if (best < 0)
        throw InputError("no pulse responses to choose a gain code from");
    return best;
}

static void require_reach(const Compression& compression, double linear)
{
    if (!(std::fabs(linear) <= compression_reach * compression.y_max))
        throw InputError("a linear CTLE level of " + std::to_string(linear / millivolt) +
                         " mV lies outside the compression's fitted reach of " +
                         std::to_string(compression_reach * compression.y_max / millivolt) + " mV");
}

double Compression::output(double linear) const
{
    require_reach(*this, linear);
    return linear - k * linear * linear * linear;
}

double Compression::slope(double linear) const
{
    require_reach(*this, linear);
    return 1 - 3 * k * linear * linear;
}

std::vector<Compression> read_compression(const std::string& path, int codes)
{
    NamedValues named = read_named_values(path);
    std::vector<Compression> compression;
    for (int g = 0; g < codes; ++g) {
        std::string code = std::to_string(g);
        Compression fitted{named.get("k_g" + code + "_per_v2"), named.get("y_max_g" + code + "_v")};
        if (!(fitted.y_max > 0))
            throw InputError(path + ": y_max_g" + code + "_v must be positive");
        // past the turning point of the cubic the output would fall as the input rises
        if (fitted.k > 0 && 3 * fitted.k * std::pow(compression_reach * fitted.y_max, 2) >= 1)
            throw InputError(path + ": gain code " + code + " compresses so hard that the output turns back "
                             "inside its reach");
        compression.push_back(fitted);
    }
    return compression;
}

static double wrap(double x, double period)
{
    double wrapped = x - period * std::floor(x / period);
    return wrapped >= period ? 0.0 : wrapped;
}

double phase_of_tau(double tau, const ClockTiming& timing)
{
    return wrap(timing.tx_start + tau - timing.clock_start - timing.clock_delay, timing.ui);
}

double tau_of_phase(double phase, double target_tau, const ClockTiming& timing)
{
    double base = phase + timing.clock_start + timing.clock_delay - timing.tx_start;
    return base + timing.ui * std::round((target_tau - base) / timing.ui);
}

double whole_picosecond_phase(double phase, double ui)
{
    return wrap(std::round(phase / picosecond) * picosecond, ui);
}

int slice_of_bit(long n, const ClockTiming& timing, double phase, double tau)
{
    double t = timing.tx_start + n * timing.ui + tau;
    long m = std::lround((t - timing.clock_start - timing.clock_delay - phase) / timing.ui);
    return static_cast<int>(((m % 4) + 4) % 4);
}

double Cursors::at(int j) const
{
    if (j < first || j >= first + static_cast<int>(value.size()))
        return 0;
    return value[static_cast<std::size_t>(j - first)];
}

Cursors cursors_of(const Pulse& pulse, double tau, double ui)
{
    int first = static_cast<int>(std::ceil((pulse.time.front() - tau) / ui));
    int last = static_cast<int>(std::floor((pulse.time.back() - tau) / ui));
    Cursors cursors{first, {}};
    for (int j = first; j <= last; ++j)
        cursors.value.push_back(pulse.at(tau + j * ui));
    return cursors;
}

int dfe_code(double volts)
{
    long code = std::lround(volts / dfe_step);
    return static_cast<int>(std::clamp(code, static_cast<long>(-dfe_code_limit),
                                       static_cast<long>(dfe_code_limit)));
}

double received_level(const Cursors& cursors, const std::vector<int>& symbols, long n)
{
    double y = 0;
    for (std::size_t i = 0; i < cursors.value.size(); ++i) {
        long k = n - (cursors.first + static_cast<long>(i));
        if (k >= 0 && k < static_cast<long>(symbols.size()))
            y += symbols[static_cast<std::size_t>(k)] * cursors.value[i];
    }
    return y;
}

Thresholds ladder_thresholds(const std::array<double, 7>& taps)
{
    Thresholds thresholds{};
    for (int k = 0; k < 7; ++k)
        thresholds[k] = taps[k] - taps[6 - k];
    return thresholds;
}

uint8_t thermometer(double y, const Thresholds& thresholds)
{
    uint8_t code = 0;
    for (int k = 0; k < 7; ++k)
        if (y > thresholds[k])
            code |= static_cast<uint8_t>(1u << k);
    return code;
}

int selected_comparator(int sum_code, int diff_code, uint8_t previous, uint8_t before_previous)
{
    int threshold_code;
    if (previous && before_previous)
        threshold_code = sum_code;
    else if (!previous && !before_previous)
        threshold_code = -sum_code;
    else if (previous)
        threshold_code = diff_code;
    else
        threshold_code = -diff_code;
    return std::clamp(3 + threshold_code, 0, 6);
}

double bit_margin(uint8_t bit, double y, double threshold)
{
    return (bit ? 1.0 : -1.0) * (y - threshold);
}

double offset_margin(uint8_t bit, double y, double threshold, double offset)
{
    return bit_margin(bit, y - offset, threshold);
}

Worst least_of(const std::vector<double>& values, const std::vector<long>& indices)
{
    if (values.empty() || values.size() != indices.size())
        throw InputError("no margins to pick the least from");
    std::size_t least = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (values[i] < values[least])
            least = i;
    return Worst{values[least], indices[least]};
}

Worst largest_magnitude(const std::vector<double>& values, const std::vector<long>& indices)
{
    if (values.empty() || values.size() != indices.size())
        throw InputError("no values to pick the largest from");
    std::size_t largest = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (std::fabs(values[i]) > std::fabs(values[largest]))
            largest = i;
    return Worst{values[largest], indices[largest]};
}

Alignment align_latency(const std::vector<uint8_t>& sent, const std::vector<uint8_t>& decided,
                        long first, long count)
{
    if (first < 2 || count <= 0 || first + count > static_cast<long>(sent.size()))
        throw InputError("counted bits lie outside the bits sent");

    // the two bits ahead of the window are needed for the DFE selection
    long lowest = 2 - first;
    long highest = static_cast<long>(decided.size()) - (first + count);
    if (highest < lowest)
        throw InputError("too few decided bits (" + std::to_string(decided.size()) +
                         ") to align to the counted bits");

    // ties go to the least latency, the true one while the warm-up is shorter than a PRBS7 period
    Alignment best{0, count + 1};
    for (long latency = lowest; latency <= highest; ++latency) {
        long errors = 0;
        for (long n = first; n < first + count && errors < best.errors; ++n)
            errors += decided[static_cast<std::size_t>(n + latency)] != sent[static_cast<std::size_t>(n)];
        if (errors < best.errors)
            best = Alignment{latency, errors};
    }

    if (best.errors * 4 > count)
        throw InputError("alignment failed: the best latency " + std::to_string(best.latency) +
                         " still leaves " + std::to_string(best.errors) + " of " +
                         std::to_string(count) + " bits wrong");
    return best;
}
