#include "commands.hpp"
#include "prbs.hpp"

#include <cstdio>
#include <fstream>

namespace {

// Idle line before bit 0, PRBS bits sent past the counted ones, then idle line again while the
// logic pipeline drains. The PRBS tail stays under one period, so the latency search has a
// single best answer.
constexpr long idle_symbols = 24;
constexpr long tail_bits = 64;
constexpr long drain_symbols = 256;

std::vector<Pulse> read_pulses(const std::string& folder)
{
    std::vector<Pulse> pulses;
    for (int code = 0; code < gain_codes; ++code)
        pulses.push_back(read_pulse(folder + "/pulse_g" + std::to_string(code) + ".txt"));
    return pulses;
}

double sampling_phase(const Pulse& pulse, const ClockTiming& timing, const ModelOptions& options)
{
    if (options.phase) {
        if (!(*options.phase >= 0 && *options.phase < timing.ui))
            throw InputError("phase must lie in [0, " + std::to_string(timing.ui / picosecond) + ") ps");
        return whole_picosecond_phase(*options.phase, timing.ui);
    }
    return whole_picosecond_phase(phase_of_tau(pulse_peak(pulse).time, timing), timing.ui);
}

}

ModelResult run_model(const std::string& folder, const ModelOptions& options)
{
    LinkSettings settings = read_link_settings(read_named_values(folder + "/chars.txt"));
    std::vector<Pulse> pulses = read_pulses(folder);
    const double ui = settings.timing.ui;

    ModelResult result{};

    // gain, phase and cursors
    result.gain_code = gain_code_nearest(pulses, target_main_cursor);
    const Pulse& pulse = pulses[static_cast<std::size_t>(result.gain_code)];
    result.phase = sampling_phase(pulse, settings.timing, options);
    result.tau = tau_of_phase(result.phase, pulse_peak(pulse).time, settings.timing);

    Cursors cursors = cursors_of(pulse, result.tau, ui);
    for (int j = -1; j <= 3; ++j)
        result.cursors[static_cast<std::size_t>(j + 1)] = cursors.at(j);
    double h1 = cursors.at(1), h2 = cursors.at(2);

    // dfe codes
    result.dfe_sum = dfe_code(h1 + h2);
    result.dfe_diff = dfe_code(h1 - h2);
    if (options.dfe_codes) {
        result.dfe_sum = (*options.dfe_codes)[0];
        result.dfe_diff = (*options.dfe_codes)[1];
        result.dfe_forced = true;
    }

    // received levels and thermometer codes
    const long first = settings.warmup_bits;
    const long count = settings.counted_bits;
    const long sent_count = first + count + tail_bits;
    std::vector<uint8_t> bits = prbs7_bits(settings.seed, static_cast<std::size_t>(sent_count));
    std::vector<int> symbols;
    for (uint8_t bit : bits)
        symbols.push_back(symbol_of(bit));

    Thresholds thresholds = ladder_thresholds(settings.taps);
    long stream_length = (idle_symbols + sent_count + drain_symbols + 3) / 4 * 4;
    std::vector<double> levels(static_cast<std::size_t>(stream_length));
    std::vector<uint8_t> codes(static_cast<std::size_t>(stream_length));
    for (long i = 0; i < stream_length; ++i) {
        levels[static_cast<std::size_t>(i)] = received_level(cursors, symbols, i - idle_symbols);
        codes[static_cast<std::size_t>(i)] = thermometer(levels[static_cast<std::size_t>(i)], thresholds);
    }

    // logic run
    LogicDriver logic;
    logic.set_mode(modes::prbs_check);
    logic.reset();
    logic.program(result.dfe_sum, result.dfe_diff, result.gain_code);

    for (long i = 0; i < stream_length; i += 4) {
        std::size_t s = static_cast<std::size_t>(i);
        logic.cycle({codes[s], codes[s + 1], codes[s + 2], codes[s + 3]});
    }

    // alignment, errors and margins
    std::vector<uint8_t> decided = logic.decided_bits();
    Alignment alignment = align_latency(bits, decided, first, count);
    result.latency = alignment.latency;
    result.bit_errors = alignment.errors;
    result.bits_compared = count;
    result.checker = logic.checker_counts_within(first + alignment.latency, first + count - 1 + alignment.latency);

    std::vector<double> margins;
    std::vector<long> indices;
    for (long n = first; n < first + count; ++n) {
        auto decision = [&](long m) { return decided[static_cast<std::size_t>(m + alignment.latency)]; };
        double y = levels[static_cast<std::size_t>(n + idle_symbols)];
        int selected = selected_comparator(result.dfe_sum, result.dfe_diff, decision(n - 1), decision(n - 2));
        double threshold = thresholds[static_cast<std::size_t>(selected)];
        double margin = bit_margin(bits[static_cast<std::size_t>(n)], y, threshold);
        double sample_time = settings.timing.tx_start + n * ui + result.tau;
        result.bits.push_back({n, bits[static_cast<std::size_t>(n)], decision(n), y, threshold, margin, sample_time});
        margins.push_back(margin);
        indices.push_back(n);
    }
    result.margin = least_of(margins, indices);
    return result;
}

void report_model(const ModelResult& result, std::ostream& out)
{
    out << "# note: gain code taken as the pulse peak nearest 130 mV, in place of the sequencer's gain step\n";
    out << "# note: comparator offset and common-mode threshold error are taken as zero\n";
    out << "# note: phase rounded to whole ps, tau is the instant of that phase nearest the pulse peak\n";
    if (result.dfe_forced)
        out << "# note: dfe codes forced, not taken from the cursors\n";
    print_figure(out, "gain_code", result.gain_code, 0);
    print_figure(out, "phase_ps", result.phase / picosecond, 0);
    print_figure(out, "tau_ps", result.tau / picosecond, 1);
    print_figure(out, "h_pre_mv", result.cursors[0] / millivolt, 2);
    print_figure(out, "h0_mv", result.cursors[1] / millivolt, 2);
    print_figure(out, "h1_mv", result.cursors[2] / millivolt, 2);
    print_figure(out, "h2_mv", result.cursors[3] / millivolt, 2);
    print_figure(out, "h3_mv", result.cursors[4] / millivolt, 2);
    print_figure(out, "dfe_sum", result.dfe_sum, 0);
    print_figure(out, "dfe_diff", result.dfe_diff, 0);
    print_figure(out, "model_bit_errors", static_cast<double>(result.bit_errors), 0);
    print_figure(out, "model_bits_compared", static_cast<double>(result.bits_compared), 0);
    print_figure(out, "model_margin_mv", result.margin.value / millivolt, 2);
    print_figure(out, "model_worst_bit", static_cast<double>(result.margin.index), 0);
    out << "# latency " << result.latency << " symbols, checker " << result.checker.bits << " bits and "
        << result.checker.errors << " errors\n";
}

void write_model_files(const std::string& folder, const ModelResult& result)
{
    std::ofstream summary(folder + "/model.txt");
    report_model(result, summary);
    if (!summary)
        throw InputError("cannot write " + folder + "/model.txt");

    std::ofstream bits(folder + "/model_bits.txt");
    bits << "# index bit y_mv t_sel_mv margin_mv\n";
    char line[128];
    for (const auto& bit : result.bits) {
        std::snprintf(line, sizeof line, "%ld %d %.3f %.3f %.3f\n", bit.index, bit.sent,
                      bit.y / millivolt, bit.threshold / millivolt, bit.margin / millivolt);
        bits << line;
    }
    if (!bits)
        throw InputError("cannot write " + folder + "/model_bits.txt");
}
