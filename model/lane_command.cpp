#include "commands.hpp"
#include "measure.hpp"
#include "prbs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>

namespace {

constexpr double sample_search_limit = 40 * picosecond;
constexpr int flush_cycles = 96;

std::string q_name(int slice, int comparator)
{
    return "q" + std::to_string(slice) + "_" + std::to_string(comparator);
}

std::vector<double> difference(const std::vector<double>& a, const std::vector<double>& b)
{
    std::vector<double> result(a.size());
    for (std::size_t i = 0; i < a.size(); ++i)
        result[i] = a[i] - b[i];
    return result;
}

// columns of lane.dat, all looked up before any work so that a missing one fails first
struct LaneColumns {
    const std::vector<double>& time;
    const std::vector<double>& clock;
    std::array<std::array<const std::vector<double>*, 7>, 4> q;
    std::array<const std::vector<double>*, 4> comparator_clock;
    std::array<const std::vector<double>*, 7> taps;
    const std::vector<double>& ctlep;
    const std::vector<double>& ctlen;

    explicit LaneColumns(const Table& table)
        : time(table.column("time")), clock(table.column("clk2g")),
          ctlep(table.column("ctlep")), ctlen(table.column("ctlen"))
    {
        for (int s = 0; s < 4; ++s) {
            for (int k = 0; k < 7; ++k)
                q[s][k] = &table.column(q_name(s, k));
            comparator_clock[s] = &table.column("cks" + std::to_string(s));
        }
        for (int k = 0; k < 7; ++k)
            taps[k] = &table.column("t" + std::to_string(k));
        for (const char* name : {"padp", "padn", "vtcm", "avdd", "i_avdd", "i_vrefh", "i_vrefl", "i_vdeth",
                                 "i_vdetl", "i_bias", "vrefh", "vrefl", "vdeth", "vdetl", "ibias"})
            table.column(name);
    }

    Waveform wave(const std::vector<double>& value) const { return Waveform{time, value}; }
};

}

std::vector<double> receiver_power(const Table& table, double termination)
{
    const std::array<const char*, 6> supplies = {"avdd", "vrefh", "vrefl", "vdeth", "vdetl", "ibias"};
    const std::array<const char*, 6> currents = {"i_avdd", "i_vrefh", "i_vrefl", "i_vdeth", "i_vdetl", "i_bias"};
    const auto& padp = table.column("padp");
    const auto& padn = table.column("padn");
    const auto& vtcm = table.column("vtcm");

    std::vector<double> power(table.rows(), 0.0);
    for (std::size_t c = 0; c < supplies.size(); ++c) {
        const auto& voltage = table.column(supplies[c]);
        const auto& current = table.column(currents[c]);
        for (std::size_t i = 0; i < power.size(); ++i)
            power[i] += voltage[i] * current[i];
    }
    for (std::size_t i = 0; i < power.size(); ++i) {
        double p = padp[i] - vtcm[i], n = padn[i] - vtcm[i];
        power[i] += (p * p + n * n) / termination;
    }
    return power;
}

double energy_per_bit(const Table& table, double termination, double begin, double end, long bits)
{
    const auto& time = table.column("time");
    std::vector<double> power = receiver_power(table, termination);
    return integral(Waveform{time, power}, begin, end) / static_cast<double>(bits);
}

namespace {

uint8_t digitise_slice(const LaneColumns& columns, int slice, double t, double half)
{
    uint8_t code = 0;
    for (int k = 0; k < 7; ++k)
        if (columns.wave(*columns.q[slice][k]).at(t) > half)
            code |= static_cast<uint8_t>(1u << k);
    return code;
}

struct CaptureWindows {
    double setup;
    double hold;
};

// Slices 0 and 1 are captured on the rising edge of clk2g and slices 2 and 3 on the falling
// edge. Setup is from a q transition to the first capturing edge after it, hold from the last
// capturing edge before it.
CaptureWindows capture_windows(const LaneColumns& columns, const std::vector<Crossing>& clock_edges,
                               double half, double hysteresis, double begin, double end)
{
    CaptureWindows windows{std::numeric_limits<double>::infinity(), std::numeric_limits<double>::infinity()};
    bool any = false;
    for (int s = 0; s < 4; ++s) {
        bool captured_on_rise = s < 2;
        std::vector<double> edges;
        for (const auto& edge : clock_edges)
            if (edge.rising == captured_on_rise)
                edges.push_back(edge.time);

        for (int k = 0; k < 7; ++k)
            for (const auto& transition : threshold_crossings(columns.wave(*columns.q[s][k]), half, hysteresis)) {
                if (transition.time < begin || transition.time > end)
                    continue;
                auto next = std::upper_bound(edges.begin(), edges.end(), transition.time);
                if (next == edges.end() || next == edges.begin())
                    throw InputError("no clk2g edge around the q transition at " +
                                     std::to_string(transition.time / picosecond) + " ps");
                windows.setup = std::min(windows.setup, *next - transition.time);
                windows.hold = std::min(windows.hold, transition.time - *(next - 1));
                any = true;
            }
    }
    if (!any)
        throw InputError("no comparator output changes over the counted bits");
    return windows;
}

}

LaneResult run_lane(const std::string& folder)
{
    NamedValues chars = read_named_values(folder + "/chars.txt");
    LinkSettings settings = read_link_settings(chars);
    NamedValues model = read_named_values(folder + "/model.txt");
    Table table = read_table_with_header(folder + "/lane.dat");
    LaneColumns columns(table);
    const auto& avdd = table.column("avdd");
    require_increasing(columns.time, table.source);

    const double ui = settings.timing.ui;
    const double half = settings.vdd / 2;
    const double hysteresis = 0.1 * settings.vdd;

    // codes of the model run, which the deck must have used
    int gain_code = static_cast<int>(model.get_integer("gain_code"));
    long phase_ps = model.get_integer("phase_ps");
    double tau = model.get("tau_ps") * picosecond;
    int sum_code = static_cast<int>(model.get_integer("dfe_sum"));
    int diff_code = static_cast<int>(model.get_integer("dfe_diff"));
    double model_margin = model.get("model_margin_mv") * millivolt;
    if (chars.get_integer("gain_code") != gain_code || chars.get("phase_ps") != static_cast<double>(phase_ps))
        throw InputError("gain_code or phase_ps of " + chars.source + " differs from " + model.source);

    LaneResult result{};
    const long first = settings.warmup_bits;
    const long count = settings.counted_bits;
    result.span_begin = settings.timing.tx_start + first * ui + tau - ui / 2;
    result.span_end = result.span_begin + count * ui;
    // One clock cycle past the counted span is needed so that the last counted bits are
    // captured from the waveform rather than from the flush.
    double needed_end = result.span_end + 4 * ui;
    if (result.span_begin < columns.time.front() || needed_end > columns.time.back())
        throw InputError(table.source + " covers " + std::to_string(columns.time.front() / picosecond) +
                         " to " + std::to_string(columns.time.back() / picosecond) + " ps, short of " +
                         std::to_string(result.span_begin / picosecond) + " to " +
                         std::to_string(needed_end / picosecond) + " ps");

    std::vector<Crossing> clock_edges = threshold_crossings(columns.wave(columns.clock), half, hysteresis);
    if (clock_edges.empty())
        throw InputError("clk2g never crosses vdd/2");

    // logic run on the clk2g edges
    LogicDriver logic;
    logic.set_mode(modes::prbs_check);
    logic.reset();
    logic.program(sum_code, diff_code, gain_code);
    for (int s = 0; s < 4; ++s)
        logic.set_therm(s, digitise_slice(columns, s, columns.time.front(), half));
    logic.set_clock(columns.clock.front() > half);

    for (const auto& edge : clock_edges) {
        for (int s = 0; s < 4; ++s)
            logic.set_therm(s, digitise_slice(columns, s, edge.time, half));
        logic.set_clock(edge.rising);
    }

    // the flush holds the last codes, which reach only bits past the counted ones
    for (int edge = 0; edge < 2 * flush_cycles; ++edge)
        logic.set_clock(!logic.clock());

    // alignment and errors
    std::vector<uint8_t> sent = prbs7_bits(settings.seed, static_cast<std::size_t>(first + count));
    std::vector<uint8_t> decided = logic.decided_bits();
    Alignment alignment = align_latency(sent, decided, first, count);
    result.latency = alignment.latency;
    result.bit_errors = alignment.errors;
    result.bits_compared = count;
    result.checker = logic.checker_counts_within(first + alignment.latency, first + count - 1 + alignment.latency);

    // sampling instants: rising edges of every slice's comparator clock
    std::vector<double> sample_times;
    for (int s = 0; s < 4; ++s)
        for (double t : rising_times(threshold_crossings(columns.wave(*columns.comparator_clock[s]), half, hysteresis)))
            sample_times.push_back(t);
    std::sort(sample_times.begin(), sample_times.end());
    if (sample_times.empty())
        throw InputError("no comparator clock crosses vdd/2");

    // transistor margin
    std::vector<double> margins;
    std::vector<long> indices;
    for (long n = first; n < first + count; ++n) {
        auto decision = [&](long m) { return decided[static_cast<std::size_t>(m + alignment.latency)]; };
        double nominal = settings.timing.tx_start + n * ui + tau;
        double t = sample_times[nearest_index(sample_times, nominal)];
        if (std::fabs(t - nominal) > sample_search_limit)
            throw InputError("no comparator clock edge within 40 ps of bit " + std::to_string(n) + " at " +
                             std::to_string(nominal / picosecond) + " ps");

        double y = columns.wave(columns.ctlep).at(t) - columns.wave(columns.ctlen).at(t);
        int k = selected_comparator(sum_code, diff_code, decision(n - 1), decision(n - 2));
        double threshold = columns.wave(*columns.taps[k]).at(t) - columns.wave(*columns.taps[6 - k]).at(t);
        uint8_t bit = sent[static_cast<std::size_t>(n)];
        double margin = bit_margin(bit, y, threshold);
        result.bits.push_back({n, bit, decision(n), y, threshold, margin, t});
        margins.push_back(margin);
        indices.push_back(n);
    }
    result.margin = least_of(margins, indices);
    if (result.margin.value == 0)
        throw InputError("transistor margin is exactly zero, so the model's error in percent is undefined");
    result.model_margin_error_pct = 100 * std::fabs(model_margin - result.margin.value) / std::fabs(result.margin.value);

    // supply, pads, energy and capture timing over the counted span
    const double begin = result.span_begin, end = result.span_end;
    std::vector<double> pad_difference = difference(table.column("padp"), table.column("padn"));
    result.supply_ripple = peak_to_peak(columns.wave(avdd), begin, end);
    result.pad_mean = time_weighted_mean(columns.wave(pad_difference), begin, end);
    result.energy_per_bit = energy_per_bit(table, settings.termination, begin, end, count);
    CaptureWindows windows = capture_windows(columns, clock_edges, half, hysteresis, begin, end);
    result.capture_window = windows.setup;
    result.hold_window = windows.hold;
    return result;
}

void report_lane(const LaneResult& result, std::ostream& out)
{
    print_figure(out, "bit_errors", static_cast<double>(result.bit_errors), 0);
    print_figure(out, "bits_compared", static_cast<double>(result.bits_compared), 0);
    print_figure(out, "margin_mv", result.margin.value / millivolt, 2);
    print_figure(out, "margin_worst_bit", static_cast<double>(result.margin.index), 0);
    print_figure(out, "model_margin_error_pct", result.model_margin_error_pct, 2);
    print_figure(out, "energy_pj_per_bit", result.energy_per_bit / 1e-12, 4);
    print_figure(out, "supply_ripple_mvpp", result.supply_ripple / millivolt, 2);
    print_figure(out, "pad_mean_mv", result.pad_mean / millivolt, 3);
    print_figure(out, "capture_window_ps", result.capture_window / picosecond, 1);
    print_figure(out, "checker_bits", static_cast<double>(result.checker.bits), 0);
    print_figure(out, "checker_errors", static_cast<double>(result.checker.errors), 0);

    char line[200];
    std::snprintf(line, sizeof line,
                  "# counted span %.1f to %.1f ps, latency %ld symbols, least hold after a capturing edge %.1f ps\n",
                  result.span_begin / picosecond, result.span_end / picosecond, result.latency,
                  result.hold_window / picosecond);
    out << line;
    out << "# comparator offset and common-mode threshold error are taken as zero in the margin\n";
}

void write_lane_bits(const std::string& folder, const LaneResult& result)
{
    std::ofstream bits(folder + "/lane_bits.txt");
    bits << "# index sent decided y_mv t_sel_mv margin_mv sample_ps\n";
    char line[160];
    for (const auto& bit : result.bits) {
        std::snprintf(line, sizeof line, "%ld %d %d %.3f %.3f %.3f %.3f\n", bit.index, bit.sent, bit.decided,
                      bit.y / millivolt, bit.threshold / millivolt, bit.margin / millivolt,
                      bit.sample_time / picosecond);
        bits << line;
    }
    if (!bits)
        throw InputError("cannot write " + folder + "/lane_bits.txt");
}
