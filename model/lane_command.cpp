#include "commands.hpp"
#include "measure.hpp"
#include "prbs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>

namespace {

constexpr double sample_search_limit = 40 * picosecond;
constexpr int flush_cycles = 96;
constexpr long sent_past_counted = 8;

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

LaneCodes read_lane_codes(const std::string& path)
{
    NamedValues named = read_named_values(path);
    LaneCodes codes{};
    auto code = [&](const std::string& name, long low, long high) {
        long value = named.get_integer(name);
        if (value < low || value > high)
            throw InputError(path + ": " + name + " = " + std::to_string(value) + " lies outside " +
                             std::to_string(low) + ".." + std::to_string(high));
        return static_cast<int>(value);
    };
    for (int c = 0; c < comparator_count; ++c)
        codes.trim[c] = code("trim_" + std::to_string(c), -trim_limit, trim_limit);
    codes.ctle_offset = code("ctle_offset", -trim_limit, trim_limit);
    codes.gain_code = code("gain_code", 0, gain_codes - 1);
    codes.dfe_sum = code("dfe_sum", -4, 3);
    codes.dfe_diff = code("dfe_diff", -4, 3);
    codes.det_code = code("det_code", 0, 63);
    return codes;
}

YError y_error(const std::vector<double>& y, const std::vector<double>& model_y, const std::vector<long>& indices)
{
    if (y.empty())
        throw InputError("no bits to compare the model's y with");
    if (model_y.size() != y.size() || indices.size() != y.size())
        throw InputError("transistor and model levels of unequal counts");
    std::vector<double> differences;
    double sum = 0;
    for (std::size_t i = 0; i < y.size(); ++i) {
        differences.push_back(y[i] - model_y[i]);
        sum += differences.back() * differences.back();
    }
    Worst worst = largest_magnitude(differences, indices);
    return YError{std::sqrt(sum / static_cast<double>(y.size())), worst.value, worst.index};
}

YError y_error(const std::vector<BitRecord>& bits)
{
    std::vector<double> y, model_y;
    std::vector<long> indices;
    for (const auto& bit : bits) {
        y.push_back(bit.y);
        model_y.push_back(bit.model_y);
        indices.push_back(bit.index);
    }
    return y_error(y, model_y, indices);
}

namespace {

constexpr long segment_index_stride = 100000;

struct Segment {
    std::string folder;
    unsigned seed;
    long warmup_bits;
    long counted_bits;
};

// segments.txt rows "folder prbs_seed warmup_bits counted_bits", or DIR alone without the file
std::vector<Segment> lane_segments(const std::string& folder, const LinkSettings& settings)
{
    std::string path = folder + "/segments.txt";
    std::ifstream file(path);
    if (!file)
        return {Segment{folder, settings.seed, settings.warmup_bits, settings.counted_bits}};

    std::vector<Segment> segments;
    std::string line;
    for (int number = 1; std::getline(file, line); ++number) {
        auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#')
            continue;
        std::istringstream words(line);
        std::string name, seed, warmup, counted, extra;
        std::string where = path + " line " + std::to_string(number);
        if (!(words >> name >> seed >> warmup >> counted) || (words >> extra))
            throw InputError(where + " needs four fields: folder prbs_seed warmup_bits counted_bits");
        Segment segment{folder + "/" + name, 0, 0, 0};
        double seed_value = parse_number(seed, where), warmup_value = parse_number(warmup, where),
               counted_value = parse_number(counted, where);
        if (seed_value < 1 || seed_value > 0x7f || seed_value != std::floor(seed_value))
            throw InputError(where + ": prbs_seed must be a nonzero 7-bit value");
        if (warmup_value < 8 || warmup_value > 126 || counted_value < 1 || warmup_value != std::floor(warmup_value) ||
            counted_value != std::floor(counted_value))
            throw InputError(where + ": need whole warmup_bits from 8 to 126 and counted_bits >= 1");
        segment.seed = static_cast<unsigned>(seed_value);
        segment.warmup_bits = static_cast<long>(warmup_value);
        segment.counted_bits = static_cast<long>(counted_value);
        segments.push_back(segment);
    }
    if (segments.empty())
        throw InputError(path + " lists no segments");
    return segments;
}

struct LaneContext {
    LinkSettings settings;
    LaneCodes codes;
    Blocks blocks;
    Cursors cursors;
    Compression compression;
    double phase;
    double tau;
    Cursors slopes;
    RippleModel ripple;
    ComparatorCommonMode common_mode;
};

struct SegmentResult {
    long bit_errors;
    long latency;
    CheckerCounts checker;
    double energy;
    double supply_ripple;
    double pad_mean;
    CaptureWindows windows;
    double span_begin;
    double span_end;
    std::vector<BitRecord> bits;
};

SegmentResult run_segment(const LaneContext& context, const Segment& segment)
{
    const LinkSettings& settings = context.settings;
    Table table = read_table_with_header(segment.folder + "/lane.dat");
    LaneColumns columns(table);
    const auto& avdd = table.column("avdd");
    require_increasing(columns.time, table.source);

    const double ui = settings.timing.ui;
    const double half = settings.vdd / 2;
    const double hysteresis = 0.1 * settings.vdd;

    SegmentResult result{};
    const long first = segment.warmup_bits;
    const long count = segment.counted_bits;
    result.span_begin = settings.timing.tx_start + first * ui + context.tau - ui / 2;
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

    // logic run on the clk2g edges, with the DFE codes written over the sequencer's
    LogicDriver logic;
    logic.set_mode(modes::prbs_check);
    logic.reset();
    logic.write_register(registers::dfe_sum, static_cast<unsigned>(context.codes.dfe_sum) & 7u);
    logic.write_register(registers::dfe_diff, static_cast<unsigned>(context.codes.dfe_diff) & 7u);
    logic.write_register(registers::check_control, registers::check_untrained);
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
    std::vector<uint8_t> sent = prbs7_bits(segment.seed, static_cast<std::size_t>(first + count));
    std::vector<uint8_t> decided = logic.decided_bits();
    Alignment alignment = align_latency(sent, decided, first, count);
    result.latency = alignment.latency;
    result.bit_errors = alignment.errors;
    result.checker = logic.checker_counts_within(first + alignment.latency, first + count - 1 + alignment.latency);

    // sampling instants: rising edges of every slice's comparator clock
    std::vector<double> sample_times;
    for (int s = 0; s < 4; ++s)
        for (double t : rising_times(threshold_crossings(columns.wave(*columns.comparator_clock[s]), half, hysteresis)))
            sample_times.push_back(t);
    std::sort(sample_times.begin(), sample_times.end());
    if (sample_times.empty())
        throw InputError("no comparator clock crosses vdd/2");

    // Transistor and model levels of the same bits. The transmitter sits at 0 V before bit 0 and
    // sends PRBS past the counted bits, which the pre-cursors of the last ones reach.
    std::vector<int> symbols;
    for (uint8_t bit : prbs7_bits(segment.seed, static_cast<std::size_t>(first + count + sent_past_counted)))
        symbols.push_back(symbol_of(bit));
    double model_offset = context.blocks.ctle.output_offset(context.codes.gain_code, context.codes.ctle_offset);

    for (long n = first; n < first + count; ++n) {
        auto decision = [&](long m) { return decided[static_cast<std::size_t>(m + alignment.latency)]; };
        double nominal = settings.timing.tx_start + n * ui + context.tau;
        double t = sample_times[nearest_index(sample_times, nominal)];
        if (std::fabs(t - nominal) > sample_search_limit)
            throw InputError("no comparator clock edge within 40 ps of bit " + std::to_string(n) + " at " +
                             std::to_string(nominal / picosecond) + " ps");

        double y = columns.wave(columns.ctlep).at(t) - columns.wave(columns.ctlen).at(t);
        int k = selected_comparator(context.codes.dfe_sum, context.codes.dfe_diff, decision(n - 1), decision(n - 2));
        int c = levels_per_slice * slice_of_bit(n, settings.timing, context.phase, context.tau) + k;
        double residual = context.blocks.residual_offset(c, context.codes.trim[c]);
        double cm_difference = (columns.wave(columns.ctlep).at(t) + columns.wave(columns.ctlen).at(t)) / 2 -
                               columns.wave(*columns.taps[3]).at(t);
        double offset = residual + context.common_mode.error(c, cm_difference);
        double threshold = columns.wave(*columns.taps[k]).at(t) - columns.wave(*columns.taps[6 - k]).at(t);
        uint8_t bit = sent[static_cast<std::size_t>(n)];
        double margin = offset_margin(bit, y, threshold, offset);
        double linear = received_level(context.cursors, symbols, n);
        double model_y = model_offset + context.compression.output(linear);
        result.bits.push_back({n, bit, decision(n), y, threshold, offset, margin, model_y, t});
        BitRecord& record = result.bits.back();
        record.model_slope = context.compression.slope(linear) * received_level(context.slopes, symbols, n);
        record.residual = residual;
        record.comparator = c;
    }

    // supply, pads, energy and capture timing over the counted span
    const double begin = result.span_begin, end = result.span_end;
    std::vector<double> pad_difference = difference(table.column("padp"), table.column("padn"));
    result.supply_ripple = peak_to_peak(columns.wave(avdd), begin, end);
    result.pad_mean = time_weighted_mean(columns.wave(pad_difference), begin, end);
    result.energy = energy_per_bit(table, settings.termination, begin, end, count) * static_cast<double>(count);
    result.windows = capture_windows(columns, clock_edges, half, hysteresis, begin, end);
    return result;
}

}

// A segment folder that holds only its chars.txt and lane.dat takes the model's files from the
// bench folder above it.
std::string shared_folder(const std::string& folder)
{
    namespace fs = std::filesystem;
    fs::path path = fs::absolute(folder).lexically_normal();
    if (!path.has_filename())
        path = path.parent_path();
    fs::path parent = path.parent_path();
    if (!fs::exists(path / "codes.txt") && fs::exists(parent / "codes.txt"))
        return parent.string();
    return folder;
}

LaneResult run_lane(const std::string& folder)
{
    std::string shared = shared_folder(folder);
    NamedValues chars = read_named_values(folder + "/chars.txt");
    NamedValues model = read_named_values(shared + "/model.txt");
    LaneContext context{};
    context.settings = read_link_settings(chars);
    context.codes = read_lane_codes(shared + "/codes.txt");
    context.blocks = read_blocks(shared, context.settings, {false, false, true});
    context.phase = model.get("phase_ps") * picosecond;
    context.tau = model.get("tau_ps") * picosecond;
    Pulse pulse = read_pulse(shared + "/pulse_g" + std::to_string(context.codes.gain_code) + ".txt");
    context.cursors = cursors_of(pulse, context.tau, context.settings.timing.ui);
    context.slopes = slope_cursors(pulse, context.tau, context.settings.timing.ui);
    context.compression = read_compression(shared + "/compression.txt", gain_codes)
                              .at(static_cast<std::size_t>(context.codes.gain_code));
    context.ripple = read_ripple_model(shared);
    context.common_mode = read_comparator_common_mode(shared + "/comparator_cm.txt");
    if (chars.has("phase_ps") && chars.get("phase_ps") != model.get("phase_ps"))
        throw InputError("phase_ps of " + chars.source + " differs from " + model.source);
    if (chars.has("gain_code") && chars.get_integer("gain_code") != context.codes.gain_code)
        throw InputError("gain_code of " + chars.source + " differs from codes.txt");

    std::vector<Segment> segments = lane_segments(folder, context.settings);
    bool indexed = segments.size() > 1 || segments.front().folder != folder;

    LaneResult result{};
    result.capture_window = result.hold_window = std::numeric_limits<double>::infinity();
    double energy = 0, pad_sum = 0;
    for (std::size_t i = 0; i < segments.size(); ++i) {
        SegmentResult part = run_segment(context, segments[i]);
        long count = segments[i].counted_bits;
        result.bit_errors += part.bit_errors;
        result.bits_compared += count;
        result.latency.push_back(part.latency);
        result.checker.bits += part.checker.bits;
        result.checker.errors += part.checker.errors;
        energy += part.energy;
        pad_sum += part.pad_mean * static_cast<double>(count);
        result.supply_ripple = std::max(result.supply_ripple, part.supply_ripple);
        result.capture_window = std::min(result.capture_window, part.windows.setup);
        result.hold_window = std::min(result.hold_window, part.windows.hold);
        for (BitRecord bit : part.bits) {
            if (indexed)
                bit.index += static_cast<long>(i) * segment_index_stride;
            result.bits.push_back(bit);
        }
    }
    result.energy_per_bit = energy / static_cast<double>(result.bits_compared);
    result.pad_mean = pad_sum / static_cast<double>(result.bits_compared);

    // Transistor and model margins over the same bits, both against the transistor decisions. The
    // model takes the bench supply at each bit's sampling instant, and its own common mode.
    std::vector<double> margins, model_margins, model_levels;
    std::vector<long> indices;
    double ctle_offset = context.blocks.ctle.output_offset(context.codes.gain_code, context.codes.ctle_offset);
    for (auto& bit : result.bits) {
        margins.push_back(bit.margin);
        RippleState state = context.ripple.bench.at(bit.sample_time);
        double model_y = ctle_offset + state.gain_ratio * (bit.model_y - ctle_offset + state.delay_shift * bit.model_slope);
        double model_offset = bit.residual + context.common_mode.error(bit.comparator, state.cm_difference);
        bit.model_margin = offset_margin(bit.sent, model_y, bit.threshold, model_offset);
        model_margins.push_back(bit.model_margin);
        model_levels.push_back(model_y);
        indices.push_back(bit.index);
    }
    result.margin = least_of(margins, indices);
    result.model_margin = least_of(model_margins, indices).value;
    if (result.margin.value == 0)
        throw InputError("transistor margin is exactly zero, so the model's error in percent is undefined");
    result.model_margin_error_pct = 100 * std::fabs(result.model_margin - result.margin.value) / std::fabs(result.margin.value);

    // y error of the model's level as the margin takes it, then of the superposed pulses alone, then
    // over the bits where the DFE selected an outer comparator
    std::vector<double> levels, outer_levels, outer_model_levels;
    std::vector<long> outer_indices;
    for (std::size_t i = 0; i < result.bits.size(); ++i) {
        const BitRecord& bit = result.bits[i];
        levels.push_back(bit.y);
        if (bit.comparator % levels_per_slice != levels_per_slice / 2) {
            outer_levels.push_back(bit.y);
            outer_model_levels.push_back(model_levels[i]);
            outer_indices.push_back(bit.index);
        }
    }
    YError error = y_error(levels, model_levels, indices);
    result.y_error_rms = error.rms;
    result.y_error_worst = error.worst;
    result.y_error_worst_bit = error.worst_index;
    YError pulses = y_error(result.bits);
    result.pulse_error_rms = pulses.rms;
    result.pulse_error_worst = pulses.worst;
    result.outer_bits = static_cast<long>(outer_levels.size());
    if (result.outer_bits) {
        YError outer = y_error(outer_levels, outer_model_levels, outer_indices);
        result.outer_error_rms = outer.rms;
        result.outer_error_worst = outer.worst;
        result.outer_error_worst_bit = outer.worst_index;
    }
    return result;
}

void report_lane(const LaneResult& result, std::ostream& out)
{
    print_figure(out, "bit_errors", static_cast<double>(result.bit_errors), 0);
    print_figure(out, "bits_compared", static_cast<double>(result.bits_compared), 0);
    print_figure(out, "margin_mv", result.margin.value / millivolt, 2);
    print_figure(out, "margin_worst_bit", static_cast<double>(result.margin.index), 0);
    print_figure(out, "model_margin_mv", result.model_margin / millivolt, 2);
    print_figure(out, "model_margin_error_pct", result.model_margin_error_pct, 2);
    print_figure(out, "y_error_rms_mv", result.y_error_rms / millivolt, 2);
    print_figure(out, "y_error_worst_mv", result.y_error_worst / millivolt, 2);
    print_figure(out, "y_error_worst_bit", static_cast<double>(result.y_error_worst_bit), 0);
    print_figure(out, "dfe_outer_bits", static_cast<double>(result.outer_bits), 0);
    if (result.outer_bits) {
        print_figure(out, "y_error_dfe_outer_rms_mv", result.outer_error_rms / millivolt, 2);
        print_figure(out, "y_error_dfe_outer_worst_mv", result.outer_error_worst / millivolt, 2);
        print_figure(out, "y_error_dfe_outer_worst_bit", static_cast<double>(result.outer_error_worst_bit), 0);
    }
    print_figure(out, "energy_pj_per_bit", result.energy_per_bit / 1e-12, 4);
    print_figure(out, "supply_ripple_mvpp", result.supply_ripple / millivolt, 2);
    print_figure(out, "pad_mean_mv", result.pad_mean / millivolt, 3);
    print_figure(out, "capture_window_ps", result.capture_window / picosecond, 1);
    print_figure(out, "checker_bits", static_cast<double>(result.checker.bits), 0);
    print_figure(out, "checker_errors", static_cast<double>(result.checker.errors), 0);

    char line[200];
    out << "# latency of each segment, symbols:";
    for (long latency : result.latency)
        out << " " << latency;
    out << "\n";
    std::snprintf(line, sizeof line, "# least hold after a capturing edge %.1f ps\n", result.hold_window / picosecond);
    out << line;
    out << "# margins subtract each selected comparator's residual offset for its trim in codes.txt\n";
    std::snprintf(line, sizeof line, "# y error of the compressed superposed pulses and CTLE offset alone, without the supply: "
                  "%.2f mV rms, %.2f mV worst\n", result.pulse_error_rms / millivolt, result.pulse_error_worst / millivolt);
    out << line;
}

void write_lane_bits(const std::string& folder, const LaneResult& result)
{
    std::ofstream bits(folder + "/lane_bits.txt");
    std::ofstream levels(folder + "/lane_levels.txt");
    bits << "# index sent decided y_mv t_sel_mv margin_mv sample_ps level model_margin_mv\n";
    levels << "# index y_mv model_y_mv offset_mv, model_y from the compressed superposed pulses and CTLE offset alone\n";
    char line[200];
    for (const auto& bit : result.bits) {
        std::snprintf(line, sizeof line, "%ld %d %d %.3f %.3f %.3f %.3f %d %.3f\n", bit.index, bit.sent, bit.decided,
                      bit.y / millivolt, bit.threshold / millivolt, bit.margin / millivolt,
                      bit.sample_time / picosecond, bit.comparator % levels_per_slice, bit.model_margin / millivolt);
        bits << line;
        std::snprintf(line, sizeof line, "%ld %.3f %.3f %.3f\n", bit.index, bit.y / millivolt,
                      bit.model_y / millivolt, bit.offset / millivolt);
        levels << line;
    }
    if (!bits || !levels)
        throw InputError("cannot write " + folder + "/lane_bits.txt and lane_levels.txt");
}
