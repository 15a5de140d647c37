#include "commands.hpp"
#include "prbs.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>

namespace {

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

void print_trim_sums(const TrimSteps& steps, std::ostream& out)
{
    char line[200];
    std::snprintf(line, sizeof line,
                  "# trim shift of +31: %.2f mV as the sum of the bit weights, %.2f mV measured\n"
                  "# trim shift of -31: %.2f mV as the sum of the bit weights, %.2f mV measured\n",
                  steps.shift(trim_limit) / millivolt, steps.measured_plus_31 / millivolt,
                  steps.shift(-trim_limit) / millivolt, steps.measured_minus_31 / millivolt);
    out << line;
}

}

Blocks read_blocks(const std::string& folder, const LinkSettings& settings, const BlockNeeds& needs)
{
    Blocks blocks{};
    blocks.ladder = ladder_thresholds(settings.taps);
    blocks.vdd = settings.vdd;
    blocks.trips = read_comparators(folder + "/comparators.txt");
    blocks.steps = read_trim_steps(folder + "/trim_steps.txt");
    blocks.ctle = read_ctle(folder, needs.dac);
    if (needs.detector)
        blocks.detector = read_detector(folder + "/detector.txt");
    return blocks;
}

ModelResult run_model(const std::string& folder, const ModelOptions& options)
{
    LinkSettings settings = read_link_settings(read_named_values(folder + "/chars.txt"));
    Blocks blocks = read_blocks(folder, settings, {true, true, true});
    std::vector<Pulse> pulses = read_pulses(folder);

    // the phase is fixed before training, at the peak of the pulse nearest the target data level
    ModelResult result{};
    result.steps = blocks.steps;
    const Pulse& nearest = pulses[static_cast<std::size_t>(gain_code_nearest(pulses, target_main_cursor))];
    result.phase = sampling_phase(nearest, settings.timing, options);
    result.tau = tau_of_phase(result.phase, pulse_peak(nearest).time, settings.timing);
    for (const Pulse& pulse : pulses)
        blocks.cursors.push_back(cursors_of(pulse, result.tau, settings.timing.ui));

    // training from reset, then the check on the lane's bits
    LinkBench bench(blocks, settings.seed);
    result.training = bench.train(training_limit_ui);
    result.codes = bench.read_codes();
    const Cursors& cursors = blocks.cursors[static_cast<std::size_t>(result.codes.gain_code)];
    for (int j = -1; j <= 3; ++j)
        result.cursors[static_cast<std::size_t>(j + 1)] = cursors.at(j);
    for (int c = 0; c < comparator_count; ++c)
        result.residual[c] = c == detector_comparator ? blocks.trip(c, result.codes.trim[c], true)
                                                      : blocks.residual_offset(c, result.codes.trim[c]);

    // a check that can't align its bits counts every bit wrong rather than stopping the bench
    result.checked = result.training.trained;
    if (result.checked) {
        try {
            result.check = bench.prbs_check(settings, result.phase, result.tau);
        } catch (const InputError& failure) {
            result.checked = false;
            result.check_failure = failure.what();
            result.check.bit_errors = result.check.bits_compared = settings.counted_bits;
        }
    }
    return result;
}

void report_model(const ModelResult& result, std::ostream& out)
{
    out << "# note: phase rounded to whole ps, tau is the instant of that phase nearest the pulse peak\n";
    print_trim_sums(result.steps, out);
    print_figure(out, "phase_ps", result.phase / picosecond, 0);
    print_figure(out, "tau_ps", result.tau / picosecond, 1);
    print_figure(out, "train_ui", static_cast<double>(result.training.ui), 0);
    print_figure(out, "train_error", result.training.error, 0);
    print_figure(out, "trained", result.training.trained, 0);
    out << "# sequencer step when training stopped: " << result.training.last_step << "\n";

    const TrainedCodes& codes = result.codes;
    print_figure(out, "gain_code", codes.gain_code, 0);
    print_figure(out, "ctle_offset", codes.ctle_offset, 0);
    print_figure(out, "dither_span", codes.dither_span, 0);
    print_figure(out, "dfe_sum", codes.dfe_sum, 0);
    print_figure(out, "dfe_diff", codes.dfe_diff, 0);
    print_figure(out, "det_code", std::round(codes.det_baseline), 0);
    print_figure(out, "det_baseline", codes.det_baseline, 3);
    for (int c = 0; c < comparator_count; ++c)
        print_figure(out, "trim_" + std::to_string(c), codes.trim[c], 0);
    std::vector<double> residuals(result.residual.begin(), result.residual.begin() + detector_comparator);
    std::vector<long> comparators;
    for (int c = 0; c < detector_comparator; ++c)
        comparators.push_back(c);
    Worst worst = largest_magnitude(residuals, comparators);
    print_figure(out, "residual_offset_worst_mv", worst.value / millivolt, 2);
    print_figure(out, "residual_offset_worst_comparator", static_cast<double>(worst.index), 0);
    for (const GainTrial& trial : result.training.gain_trace)
        print_figure(out, "h0_gain" + std::to_string(trial.gain_code) + "_mv", trial.h0 / millivolt, 2);
    print_figure(out, "h0_estimate_mv", codes.h0 / millivolt, 2);
    print_figure(out, "h1_estimate_mv", codes.h1 / millivolt, 2);
    print_figure(out, "h2_estimate_mv", codes.h2 / millivolt, 2);
    print_figure(out, "h_pre_mv", result.cursors[0] / millivolt, 2);
    print_figure(out, "h0_mv", result.cursors[1] / millivolt, 2);
    print_figure(out, "h1_mv", result.cursors[2] / millivolt, 2);
    print_figure(out, "h2_mv", result.cursors[3] / millivolt, 2);
    print_figure(out, "h3_mv", result.cursors[4] / millivolt, 2);

    if (!result.training.trained) {
        out << "# training did not end trained, so no PRBS check ran\n";
        return;
    }
    if (!result.checked) {
        out << "# PRBS check failed: " << result.check_failure << "\n";
        print_figure(out, "bit_errors", static_cast<double>(result.check.bit_errors), 0);
        print_figure(out, "bits_compared", static_cast<double>(result.check.bits_compared), 0);
        return;
    }
    const CheckRun& check = result.check;
    print_figure(out, "margin_mv", check.margin.value / millivolt, 2);
    print_figure(out, "worst_bit", static_cast<double>(check.margin.index), 0);
    print_figure(out, "bit_errors", static_cast<double>(check.bit_errors), 0);
    print_figure(out, "bits_compared", static_cast<double>(check.bits_compared), 0);
    print_figure(out, "checker_bits", static_cast<double>(check.checker.bits), 0);
    print_figure(out, "checker_errors", static_cast<double>(check.checker.errors), 0);
    out << "# latency " << check.latency << " symbols\n";
}

void write_model_files(const std::string& folder, const ModelResult& result)
{
    std::ofstream summary(folder + "/model.txt");
    report_model(result, summary);
    if (!summary)
        throw InputError("cannot write " + folder + "/model.txt");

    const TrainedCodes& codes = result.codes;
    std::ofstream written(folder + "/codes.txt");
    written << "# codes of the model's training, sign-magnitude codes as signed values\n";
    for (int c = 0; c < comparator_count; ++c)
        written << "trim_" << c << " = " << codes.trim[c] << "\n";
    written << "ctle_offset = " << codes.ctle_offset << "\ngain_code = " << codes.gain_code << "\ndfe_sum = "
            << codes.dfe_sum << "\ndfe_diff = " << codes.dfe_diff << "\ndet_code = " << std::lround(codes.det_baseline)
            << "\ntrain_ui = " << result.training.ui << "\ntrain_error = " << result.training.error << "\n";
    if (!written)
        throw InputError("cannot write " + folder + "/codes.txt");

    std::ofstream bits(folder + "/model_bits.txt");
    bits << "# index bit y_mv t_sel_mv margin_mv\n";
    char line[160];
    for (const auto& bit : result.check.bits) {
        std::snprintf(line, sizeof line, "%ld %d %.3f %.3f %.3f\n", bit.index, bit.sent, bit.y / millivolt,
                      bit.threshold / millivolt, bit.margin / millivolt);
        bits << line;
    }
    if (!bits)
        throw InputError("cannot write " + folder + "/model_bits.txt");
}

TrimResult run_trim(const std::string& folder)
{
    LinkSettings settings = read_link_settings(read_named_values(folder + "/chars.txt"));
    Blocks blocks = read_blocks(folder, settings, {false, false, false});

    TrimResult result{};
    result.steps = blocks.steps;
    LinkBench bench(blocks, settings.seed);
    result.training = bench.train(training_limit_ui, steps::comparator_trim);
    TrainedCodes codes = bench.read_codes();
    result.trim = codes.trim;
    for (int c = 0; c < comparator_count; ++c)
        result.residual[c] = c == detector_comparator ? blocks.trip(c, codes.trim[c], true)
                                                      : blocks.residual_offset(c, codes.trim[c]);
    return result;
}

void report_trim(const TrimResult& result, std::ostream& out)
{
    print_trim_sums(result.steps, out);
    print_figure(out, "trim_error", result.training.error, 0);
    print_figure(out, "trim_ui", static_cast<double>(result.training.ui), 0);
    out << "# sequencer step when the trim run stopped: " << result.training.last_step << "\n";
    for (int c = 0; c < comparator_count; ++c)
        print_figure(out, "trim_" + std::to_string(c), result.trim[c], 0);
    out << "# residual offset in mission (detector: trip in calibration), mV:";
    char number[16];
    for (int c = 0; c < comparator_count; ++c) {
        std::snprintf(number, sizeof number, " %.2f", result.residual[c] / millivolt);
        out << number;
    }
    out << "\n";
}

void write_trim_codes(const std::string& folder, const TrimResult& result)
{
    std::ofstream written(folder + "/codes.txt");
    written << "# comparator trims of the model's trim step, signed\n";
    for (int c = 0; c < comparator_count; ++c)
        written << "trim_" << c << " = " << result.trim[c] << "\n";
    written << "trim_error = " << result.training.error << "\ntrim_ui = " << result.training.ui << "\n";
    if (!written)
        throw InputError("cannot write " + folder + "/codes.txt");
}
