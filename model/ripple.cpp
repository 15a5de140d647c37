#include "ripple.hpp"
#include "measure.hpp"
#include "text_input.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

SupplyTable read_supply(const std::string& path)
{
    Table table = read_table_without_header(path, {"time_s", "avdd_v", "ctle_cm_v", "ctle_gain"});
    if (table.rows() < 2)
        throw InputError(path + " needs at least two rows");
    require_increasing(table.columns[0], path);
    for (std::size_t row = 0; row < table.rows(); ++row) {
        std::string where = path + " row " + std::to_string(row + 1);
        if (!(table.columns[1][row] > 0) || !(table.columns[2][row] > 0) || !(table.columns[2][row] < table.columns[1][row]))
            throw InputError(where + ": need 0 < ctle_cm_v < avdd_v");
        if (!(table.columns[3][row] > 0))
            throw InputError(where + ": the CTLE gain must be positive");
    }
    return SupplyTable{path, table.columns[0], table.columns[1], table.columns[2], table.columns[3]};
}

RippleSettings read_ripple_settings(const std::string& path)
{
    NamedValues named = read_named_values(path);
    RippleSettings settings{named.get("period_s"), named.get("fold_start_s"), named.get("fold_end_s"),
                            named.get("t3_v"), named.get("clock_delay_slope_s_per_v")};
    if (!(settings.period > 0) || !(settings.fold_start >= 0) || !(settings.fold_end > settings.fold_start))
        throw InputError(path + ": need period_s > 0 and 0 <= fold_start_s < fold_end_s");
    double periods = (settings.fold_end - settings.fold_start) / settings.period;
    if (std::fabs(periods - std::round(periods)) > 1e-6 || std::round(periods) < 1)
        throw InputError(path + ": the fold window must hold a whole number of periods");
    double start_periods = settings.fold_start / settings.period;
    if (std::fabs(start_periods - std::round(start_periods)) > 1e-6)
        throw InputError(path + ": the fold window must start on a whole period");
    if (!(settings.t3 > 0))
        throw InputError(path + ": t3_v must be above zero");
    return settings;
}

SupplyRipple::SupplyRipple(SupplyTable supply, const RippleSettings& settings, double scale)
    : table(std::move(supply)), settings(settings), scale(scale)
{
    if (table.time.front() > settings.fold_start || table.time.back() < settings.fold_end)
        throw InputError(table.source + " does not cover the fold window");
    periods = static_cast<int>(std::lround((settings.fold_end - settings.fold_start) / settings.period));
    mean_avdd = fold_mean(table.avdd);
    mean_common_mode = fold_mean(table.common_mode);
    mean_gain = fold_mean(table.gain);
    Waveform avdd{table.time, table.avdd};
    raw_peak_to_peak = ::peak_to_peak(avdd, settings.fold_start, settings.fold_end);
}

double SupplyRipple::fold_mean(const std::vector<double>& value) const
{
    return time_weighted_mean(Waveform{table.time, value}, settings.fold_start, settings.fold_end);
}

double SupplyRipple::folded_value(const std::vector<double>& value, double t) const
{
    double phase = t - settings.period * std::floor(t / settings.period);
    Waveform wave{table.time, value};
    double sum = 0;
    for (int k = 0; k < periods; ++k)
        sum += wave.at(settings.fold_start + k * settings.period + phase);
    return sum / periods;
}

RippleState SupplyRipple::state(double avdd, double common_mode, double gain) const
{
    RippleState state;
    state.avdd_shift = scale * (avdd - mean_avdd);
    state.cm_difference = mean_common_mode - settings.t3 + scale * (common_mode - mean_common_mode);
    state.gain_ratio = 1 + scale * (gain / mean_gain - 1);
    state.delay_shift = settings.clock_delay_slope * state.avdd_shift;
    return state;
}

RippleState SupplyRipple::at(double t) const
{
    if (!active())
        return RippleState{};
    if (t < table.time.front() || t > table.time.back())
        return folded(t);
    return state(Waveform{table.time, table.avdd}.at(t), Waveform{table.time, table.common_mode}.at(t),
                 Waveform{table.time, table.gain}.at(t));
}

RippleState SupplyRipple::folded(double t) const
{
    if (!active())
        return RippleState{};
    return state(folded_value(table.avdd, t), folded_value(table.common_mode, t), folded_value(table.gain, t));
}

RippleModel read_ripple_model(const std::string& folder)
{
    RippleModel model{};
    model.settings = read_ripple_settings(folder + "/ripple.txt");
    model.bench = SupplyRipple(read_supply(folder + "/supply_bench.txt"), model.settings, 1.0);
    SupplyTable scaled = read_supply(folder + "/supply_scaled.txt");
    SupplyRipple unscaled(scaled, model.settings, 1.0);
    if (!(unscaled.peak_to_peak() > 1 * millivolt))
        throw InputError(folder + "/supply_scaled.txt: the supply barely moves over the fold window");
    model.scaled = SupplyRipple(scaled, model.settings, stretch_ripple / unscaled.peak_to_peak());
    return model;
}

double ComparatorCommonMode::error(int c, double cm_difference) const
{
    if (c < 0 || c >= slice_comparators)
        throw InputError("no common-mode trips for comparator " + std::to_string(c));
    if (!(std::fabs(cm_difference) <= reach[c]))
        throw InputError("a common-mode difference of " + std::to_string(cm_difference / millivolt) +
                         " mV at comparator " + std::to_string(c) + " lies outside the characterised +-" +
                         std::to_string(reach[c] / millivolt) + " mV");
    double x = std::fabs(cm_difference);
    double near = cm_difference >= 0 ? plus[c] : minus[c];
    double far = cm_difference >= 0 ? plus_reach[c] : minus_reach[c];
    if (x <= step[c])
        return x / step[c] * (near - zero[c]);
    return near - zero[c] + (x - step[c]) / (reach[c] - step[c]) * (far - near);
}

ComparatorCommonMode read_comparator_common_mode(const std::string& path)
{
    Table table = read_table_without_header(path, {"c", "cm_step_v", "cm_reach_v", "trip_minus_reach_v",
                                                   "trip_minus_step_v", "trip_zero_v", "trip_plus_step_v",
                                                   "trip_plus_reach_v"});
    if (table.rows() != slice_comparators)
        throw InputError(path + " has " + std::to_string(table.rows()) + " rows, expected " +
                         std::to_string(slice_comparators));
    ComparatorCommonMode trips{};
    std::array<bool, slice_comparators> seen{};
    for (std::size_t row = 0; row < table.rows(); ++row) {
        std::string where = path + " row " + std::to_string(row + 1);
        double number = table.columns[0][row];
        int c = static_cast<int>(number);
        if (number != std::floor(number) || c < 0 || c >= slice_comparators || seen[c])
            throw InputError(where + ": comparator " + std::to_string(number) + " is out of range or repeated");
        seen[c] = true;
        trips.step[c] = table.columns[1][row];
        trips.reach[c] = table.columns[2][row];
        trips.minus_reach[c] = table.columns[3][row];
        trips.minus[c] = table.columns[4][row];
        trips.zero[c] = table.columns[5][row];
        trips.plus[c] = table.columns[6][row];
        trips.plus_reach[c] = table.columns[7][row];
        if (!(trips.step[c] > 0) || !(trips.reach[c] > trips.step[c]))
            throw InputError(where + ": the common-mode step must be positive and the reach above it");
    }
    return trips;
}

NoiseFigures read_noise(const std::string& path)
{
    NamedValues named = read_named_values(path);
    NoiseFigures noise{named.get("comparator_noise_v"), named.get("ctle_noise_v"), named.get("noise_v"),
                       named.get("integration_time_s"), named.get("jitter_source_s"), named.get("jitter_buffer_s"),
                       named.get("jitter_s")};
    if (!(noise.comparator >= 0) || !(noise.ctle >= 0) || !(noise.noise > 0) || !(noise.window > 0) ||
        !(noise.jitter_source >= 0) || !(noise.jitter_buffer >= 0) || !(noise.jitter >= 0))
        throw InputError(path + ": noise and jitter must not be negative, and noise_v must be above zero");
    if (std::fabs(std::hypot(noise.comparator, noise.ctle) - noise.noise) > 1e-3 * noise.noise)
        throw InputError(path + ": noise_v is not the root sum of squares of the comparator and CTLE noise");
    if (std::fabs(std::hypot(noise.jitter_source, noise.jitter_buffer) - noise.jitter) > 1e-3 * noise.jitter + 1e-18)
        throw InputError(path + ": jitter_s is not the root sum of squares of its parts");

    // method and hand estimates
    if (!named.has("comparator_method") || named.values.at("comparator_method").empty())
        throw InputError(path + " lacks comparator_method");
    noise.method = named.values.at("comparator_method");
    noise.hand = named.get("comparator_hand_v");
    noise.hand_factor = named.get("hand_factor");
    noise.gain = named.get("integration_gain");
    noise.latch_capacitance = named.get("latch_capacitance_f");
    noise.latch = named.get("latch_noise_v");
    noise.reference = named.get("reference_noise_v");
    if (!(noise.hand > 0) || !(noise.hand_factor > 1) || !(noise.gain > 0) || !(noise.latch_capacitance > 0) ||
        !(noise.latch > 0) || !(noise.reference >= 0))
        throw InputError(path + ": the hand estimates, gain and latch capacitance must be above zero and "
                                "hand_factor above one");
    double ratio = noise.comparator / noise.hand;
    if (!(ratio <= noise.hand_factor && ratio >= 1 / noise.hand_factor))
        throw InputError(path + ": comparator_noise_v is " + std::to_string(ratio) +
                         " times the hand estimate, outside hand_factor");
    return noise;
}

double log10_gaussian_tail(double x)
{
    if (x < 20)
        return std::log10(0.5 * std::erfc(x / std::sqrt(2.0)));
    // asymptotic series, relative error below 1e-6 past x = 20
    double x2 = x * x;
    double series = 1 - 1 / x2 + 3 / (x2 * x2) - 15 / (x2 * x2 * x2);
    return (-x2 / 2) / std::log(10.0) - std::log10(x * std::sqrt(2 * M_PI)) + std::log10(series);
}

double log10_mean_of_powers(const std::vector<double>& values)
{
    if (values.empty())
        throw InputError("no values to average");
    double top = *std::max_element(values.begin(), values.end());
    double sum = 0;
    for (double value : values)
        sum += std::pow(10.0, value - top);
    return top + std::log10(sum / static_cast<double>(values.size()));
}
