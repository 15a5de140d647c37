#include "commands.hpp"
#include "sequencer_driver.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

#include <sys/resource.h>

namespace {

constexpr double mv = millivolt;

// cursors at gain code 4, which the other gain codes scale
struct Channel {
    double pre;
    double h0;
    double h1;
    double h2;
    double h3;
};

constexpr Channel nominal_channel = {-8 * mv, 130 * mv, 30 * mv, 12 * mv, 4 * mv};

double gain_scale(int code)
{
    return (0.090 + 0.010 * code) / 0.130;
}

Cursors channel_cursors(const Channel& channel, int code)
{
    double scale = gain_scale(code);
    return Cursors{-1, {channel.pre * scale, channel.h0 * scale, channel.h1 * scale, channel.h2 * scale,
                        channel.h3 * scale}};
}

// Blocks written in code, with comparator offsets of about 10 mV sigma from a fixed seed, a trim
// DAC of 2 mV least step reaching about 62 mV, a CTLE offset DAC of -2.3 mV a code and a 2 mV
// detector string. The DAC reaches about 71 mV, between the transistor DAC's reach at ss and
// tt, and a 50 mV flash cell is not a whole number of its codes.
Blocks synthetic_blocks(const Channel& channel)
{
    Blocks blocks{};
    std::array<double, 7> taps;
    for (int k = 0; k < 7; ++k)
        taps[k] = 0.375 + 0.025 * k;
    blocks.ladder = ladder_thresholds(taps);
    blocks.vdd = 0.7;

    std::mt19937_64 draw(20261220);
    std::normal_distribution<double> normal(0.0, 1.0);
    for (int c = 0; c < comparator_count; ++c) {
        double offset = std::clamp(10 * mv * normal(draw), -40 * mv, 40 * mv);
        double nominal = c == detector_comparator ? 0.0 : blocks.ladder[c % levels_per_slice];
        blocks.trips.mission[c] = nominal + offset;
        blocks.trips.cal[c] = nominal + offset + 0.5 * mv;
    }

    blocks.steps.positive = {1.96 * mv, 3.95 * mv, 7.9 * mv, 15.8 * mv, 31.5 * mv};
    blocks.steps.negative = {-2.04 * mv, -4.05 * mv, -8.1 * mv, -16.2 * mv, -32.4 * mv};
    blocks.steps.measured_plus_31 = blocks.steps.shift(31) + 0.3 * mv;
    blocks.steps.measured_minus_31 = blocks.steps.shift(-31) - 0.3 * mv;

    for (int g = 0; g < 8; ++g)
        blocks.ctle.offset[g] = 8 * mv - 0.5 * mv * g;
    blocks.ctle.shorted_offset = 1.5 * mv;
    for (int code = -trim_limit; code <= trim_limit; ++code)
        blocks.ctle.dac[code] = blocks.ctle.offset[0] - 2.3 * mv * code;

    blocks.detector = DetectorModel{0.5, 0.270, 0.002};
    for (int g = 0; g < 8; ++g)
        blocks.cursors.push_back(channel_cursors(channel, g));
    blocks.compression.assign(8, linear_ctle);
    blocks.slice_noise = 0.5 * mv;
    blocks.detector_noise = 1.0 * mv;
    return blocks;
}

// data level given at each gain code, the other cursors scaled with it
Blocks blocks_with_levels(const Channel& channel, const std::array<double, 8>& h0)
{
    Blocks blocks = synthetic_blocks(channel);
    for (int g = 0; g < 8; ++g) {
        double scale = h0[static_cast<std::size_t>(g)] / channel.h0;
        blocks.cursors[static_cast<std::size_t>(g)] =
            Cursors{-1, {channel.pre * scale, channel.h0 * scale, channel.h1 * scale, channel.h2 * scale,
                         channel.h3 * scale}};
    }
    return blocks;
}

constexpr double check_phase = 15e-12;
constexpr double check_tau = 330e-12;

LinkSettings check_settings()
{
    LinkSettings settings{};
    settings.timing = ClockTiming{200e-12, 100e-12, 40e-12, 125e-12};
    for (int k = 0; k < 7; ++k)
        settings.taps[k] = 0.375 + 0.025 * k;
    settings.vdd = 0.7;
    settings.termination = 50;
    settings.warmup_bits = 48;
    settings.counted_bits = 384;
    settings.seed = 0x7f;
    return settings;
}

std::string format(const char* pattern, double a, double b = 0, double c = 0, double d = 0)
{
    char text[240];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

// failed checks of one case, each named
struct Checks {
    std::vector<std::string> misses;
    std::string notes;

    void expect(bool condition, const std::string& what)
    {
        if (!condition)
            misses.push_back(what);
    }
    void note(const std::string& text) { notes += (notes.empty() ? "" : ", ") + text; }

    LogicCase result(const std::string& name) const
    {
        std::string detail = notes;
        for (const auto& miss : misses)
            detail += (detail.empty() ? "" : "; ") + std::string("miss: ") + miss;
        return LogicCase{name, misses.empty(), detail};
    }
};

std::string training_note(const TrainingRun& run)
{
    return "train_ui " + std::to_string(run.ui) + ", trained " + std::to_string(run.trained) + ", error " +
           std::to_string(run.error) + ", step " + std::to_string(run.last_step);
}

void log_gain_trace(std::ostream& log, const std::string& name, const TrainingRun& run)
{
    log << "# " << name << " gain step, h0 at each code tried:";
    for (const GainTrial& trial : run.gain_trace)
        log << format(" g%.0f %.2f mV", trial.gain_code, trial.h0 / mv);
    log << "\n";
}

// model.txt writes one line a code of the trace, so no code may come back
void expect_codes_once(Checks& checks, const TrainingRun& run)
{
    std::vector<int> codes;
    for (const GainTrial& trial : run.gain_trace)
        codes.push_back(trial.gain_code);
    std::sort(codes.begin(), codes.end());
    checks.expect(codes.size() == 8 && std::adjacent_find(codes.begin(), codes.end()) == codes.end(),
                  "gain trace holds each of the 8 codes once");
}

void expect_trained(Checks& checks, const TrainingRun& run)
{
    checks.note(training_note(run));
    checks.expect(run.trained && run.error == 0, "training ends trained with error 0");
    checks.expect(run.ui <= (1L << 20), "training within 2^20 UI");
}

// code that an ideal trim would pick, the trip nearest the input it sees in calibration
int ideal_trim(const Blocks& blocks, int c, double input)
{
    int best = 0;
    for (int t = -trim_limit; t <= trim_limit; ++t)
        if (std::fabs(blocks.trip(c, t, true) - input) < std::fabs(blocks.trip(c, best, true) - input))
            best = t;
    return best;
}

int nearest_gain_code(const Channel& channel)
{
    int best = 0;
    for (int g = 1; g < 8; ++g)
        if (std::fabs(channel.h0 * gain_scale(g) - target_main_cursor) <
            std::fabs(channel.h0 * gain_scale(best) - target_main_cursor))
            best = g;
    return best;
}

unsigned long read_checker_bits(LogicDriver& logic)
{
    return logic.read_register(registers::checker_bits_low) |
           static_cast<unsigned long>(logic.read_register(registers::checker_bits_high)) << 16;
}

unsigned long read_checker_errors(LogicDriver& logic)
{
    return logic.read_register(registers::checker_errors_low) |
           static_cast<unsigned long>(logic.read_register(registers::checker_errors_high)) << 16;
}

void run_cycles(LinkBench& bench, long cycles)
{
    for (long i = 0; i < cycles; ++i)
        bench.step();
}

// cases

LogicCase nominal_training(std::ostream& log)
{
    Checks checks;
    Blocks blocks = synthetic_blocks(nominal_channel);
    LinkBench bench(blocks, 0x7f);
    TrainingRun run = bench.train(training_limit_ui);
    expect_trained(checks, run);

    TrainedCodes codes = bench.read_codes();
    LogicOutputs ports = bench.logic().outputs();
    checks.expect(codes.trim == ports.trim && codes.ctle_offset == ports.ctle_offset &&
                      codes.gain_code == ports.gain_code,
                  "codes read through the registers equal the ports");

    double worst_trim = 0;
    for (int c = 0; c < comparator_count; ++c) {
        double input = blocks.cal_input(c);
        double error = blocks.trip(c, codes.trim[c], true) - input;
        if (std::fabs(error) > std::fabs(worst_trim))
            worst_trim = error;
    }
    checks.note(format("worst trip against its calibration input %.2f mV", worst_trim / mv));
    checks.expect(std::fabs(worst_trim) <= 3 * mv, "every comparator trimmed to within 3 mV");

    double pooled_trip = 0;
    for (int s = 0; s < slice_count; ++s)
        pooled_trip += blocks.trip(levels_per_slice * s + 3, codes.trim[levels_per_slice * s + 3], false) / slice_count;
    double ctle_error = blocks.ctle.output_offset(codes.gain_code, codes.ctle_offset) - pooled_trip;
    checks.note(format("CTLE offset code %.0f, output less the pooled k = 3 trip %.2f mV", codes.ctle_offset,
                       ctle_error / mv));
    checks.expect(std::fabs(ctle_error) <= 6 * mv, "CTLE offset within 6 mV of the pooled zero-threshold trips");

    int expected_gain = nearest_gain_code(nominal_channel);
    checks.expect(codes.gain_code == expected_gain, "gain code " + std::to_string(expected_gain) + " (h0 nearest 130 mV)");
    Cursors cursors = channel_cursors(nominal_channel, codes.gain_code);
    double h1 = cursors.at(1), h2 = cursors.at(2);
    checks.expect(codes.dfe_sum == dfe_code(h1 + h2) && codes.dfe_diff == dfe_code(h1 - h2),
                  "DFE codes are the rounded h1 + h2 and h1 - h2");

    const DetectorModel& detector = *blocks.detector;
    double above = (detector.divider_ratio * blocks.vdd - blocks.trip(detector_comparator, codes.trim[detector_comparator], false) -
                    detector.tap0) / detector.tap_step + 0.5;
    checks.note(format("detector baseline %.3f against %.3f codes", codes.det_baseline, above));
    checks.expect(std::fabs(codes.det_baseline - above) <= 1.0, "detector baseline within one code");

    if (run.trained) {
        CheckRun check = bench.prbs_check(check_settings(), check_phase, check_tau);
        checks.note(format("margin %.2f mV, %.0f bit errors, checker %.0f errors", check.margin.value / mv,
                           static_cast<double>(check.bit_errors), static_cast<double>(check.checker.errors)));
        checks.expect(check.bit_errors == 0 && check.checker.errors == 0 && check.margin.value > 0,
                      "PRBS check error free with a positive margin");
    }
    log_gain_trace(log, "nominal_training", run);
    return checks.result("nominal_training");
}

LogicCase trim_out_of_range(std::ostream&)
{
    Checks checks;
    Blocks blocks = synthetic_blocks(nominal_channel);
    blocks.trips.cal[10] = blocks.ladder[3] + 90 * mv;
    blocks.trips.mission[10] = blocks.ladder[3] + 90 * mv;
    LinkBench bench(blocks, 0x7f);
    TrainingRun run = bench.train(training_limit_ui);
    checks.note(training_note(run) + ", trim_10 " + std::to_string(bench.read_codes().trim[10]));
    checks.expect(!run.trained && run.error == steps::comparator_trim, "error 3 for a 90 mV offset");
    return checks.result("trim_out_of_range");
}

// offset that needs code +31 with 0.4 of a least step to spare is within reach and must pass
LogicCase trim_at_full_scale(std::ostream&)
{
    Checks checks;
    Blocks blocks = synthetic_blocks(nominal_channel);
    double offset = -blocks.steps.shift(trim_limit) + 0.4 * blocks.steps.positive[0];
    blocks.trips.cal[12] = blocks.ladder[5] + offset;
    blocks.trips.mission[12] = blocks.ladder[5] + offset;
    LinkBench bench(blocks, 0x7f);
    TrainingRun run = bench.train(training_limit_ui, steps::comparator_trim);
    int trim = bench.read_codes().trim[12];
    checks.note(training_note(run) + format(", offset %.2f mV, trim_12 %.0f", offset / mv, trim));
    checks.expect(run.error == 0 && run.last_step > steps::comparator_trim, "trim step passes");
    checks.expect(trim >= trim_limit - 1, "trim_12 at or next to +31");
    return checks.result("trim_at_full_scale");
}

LogicCase ctle_offset_out_of_range(std::ostream&)
{
    Checks checks;
    Blocks blocks = synthetic_blocks(nominal_channel);
    for (double& offset : blocks.ctle.offset)
        offset += 90 * mv;
    LinkBench bench(blocks, 0x7f);
    TrainingRun run = bench.train(training_limit_ui);
    checks.note(training_note(run) + ", ctle_offset " + std::to_string(bench.read_codes().ctle_offset));
    checks.expect(!run.trained && run.error == steps::ctle_trim, "error 4 for 98 mV of CTLE offset against a 71 mV DAC");
    return checks.result("ctle_offset_out_of_range");
}

// the half supply sits 61 codes up the string, past the highest allowed baseline of 56
LogicCase baseline_out_of_range(std::ostream&)
{
    Checks checks;
    Blocks blocks = synthetic_blocks(nominal_channel);
    blocks.detector->tap0 = blocks.detector->divider_ratio * blocks.vdd - 61 * blocks.detector->tap_step;
    LinkBench bench(blocks, 0x7f);
    TrainingRun run = bench.train(training_limit_ui);
    checks.note(training_note(run) + format(", baseline %.3f codes", bench.read_codes().det_baseline));
    checks.expect(!run.trained && run.error == steps::detector_baseline, "error 5 for a baseline near code 61");
    return checks.result("baseline_out_of_range");
}

// The gain step must fail with its own error when the scan ends, before its time-out.
LogicCase gain_without_data(std::ostream& log)
{
    Checks checks;
    LinkBench bench(synthetic_blocks(nominal_channel), 0x7f);
    bench.rule = TransmitterRule::always_idle;
    TrainingRun before = bench.train(training_limit_ui, steps::detector_baseline);
    TrainingRun run = bench.train(training_limit_ui);
    log_gain_trace(log, "gain_without_data", run);
    long gain_ui = run.ui - before.ui;
    long gain_timeout_ui = SequencerDriver::time_out_ui(steps::gain);
    checks.note(training_note(run) + ", gain step ended after " + std::to_string(gain_ui) + " UI");
    checks.expect(!run.trained && run.error == steps::gain, "error 6 with the transmitter idle throughout");
    expect_codes_once(checks, run);
    checks.expect(gain_ui < gain_timeout_ui, "gain step fails when its scan ends, before its time-out");
    return checks.result("gain_without_data");
}

// The comparators' signal gates sit on their taps during the trim, so only the CTLE offset step
// and the dither span see the data. The short passes a tenth of it, as the transistor short does.
// Listed with its outcome.
LogicCase data_during_calibration(std::ostream& log)
{
    Checks checks;
    Blocks blocks = synthetic_blocks(nominal_channel);
    blocks.short_leak = 0.1;
    LinkBench bench(blocks, 0x7f);
    bench.rule = TransmitterRule::ignores_idle;
    TrainingRun run = bench.train(training_limit_ui);
    TrainedCodes codes = bench.read_codes();

    log << "# data during calibration, comparator: trim found, ideal trim, trip less its calibration input (mV)\n#";
    double worst = 0;
    for (int c = 0; c < comparator_count; ++c) {
        double input = blocks.cal_input(c);
        double error = blocks.trip(c, codes.trim[c], true) - input;
        if (std::fabs(error) > std::fabs(worst))
            worst = error;
        log << format(" c%.0f: %.0f %.0f %.1f;", c, codes.trim[c], ideal_trim(blocks, c, input), error / mv);
    }
    log << "\n";
    checks.note(training_note(run) + format(", worst trim error %.2f mV, CTLE offset code %.0f", worst / mv,
                                            codes.ctle_offset));
    checks.expect(!run.trained && run.error == errors::line_not_idle,
                  "error 2, the pooled fraction flat between c0 - 2 and c0 + 2");
    return checks.result("data_during_calibration");
}

struct MarginPair {
    double trained;
    double held_at_zero;
    long errors_at_zero;
};

LogicCase large_h1(std::ostream& log)
{
    Checks checks;
    const Channel channel = {-8 * mv, 130 * mv, 70 * mv, 15 * mv, 5 * mv};
    LinkBench bench(synthetic_blocks(channel), 0x7f);
    TrainingRun run = bench.train(training_limit_ui);
    log_gain_trace(log, "large_h1", run);
    expect_trained(checks, run);
    TrainedCodes codes = bench.read_codes();
    checks.note(format("gain code %.0f, dfe_sum %.0f, dfe_diff %.0f", codes.gain_code, codes.dfe_sum, codes.dfe_diff));
    int nearest = nearest_gain_code(channel);
    checks.expect(codes.gain_code == nearest, "gain code with h0 nearest 130 mV");
    if (codes.gain_code != nearest && nearest < 7) {
        double scale = gain_scale(nearest + 1);
        checks.note(format("h0 + h1 - h2 is %.0f mV at gain code %.0f with %.0f mV of pre-cursor and h3, at the "
                           "200 mV edge of what the dithered flash measures, so h0 there reads low",
                           (channel.h0 + channel.h1 - channel.h2) * scale / mv, nearest + 1,
                           (std::fabs(channel.pre) + std::fabs(channel.h3)) * scale / mv));
    }
    if (!run.trained)
        return checks.result("large_h1");

    MarginPair margins{};
    margins.trained = bench.prbs_check(check_settings(), check_phase, check_tau).margin.value;
    bench.write_register(registers::dfe_sum, 0);
    bench.write_register(registers::dfe_diff, 0);
    try {
        CheckRun zero = bench.prbs_check(check_settings(), check_phase, check_tau);
        margins.held_at_zero = zero.margin.value;
        margins.errors_at_zero = zero.bit_errors;
    } catch (const InputError&) {
        margins.held_at_zero = -channel.h0;
        checks.note("thresholds at zero fail alignment");
    }
    checks.note(format("margin with trained taps %.2f mV, with thresholds held at zero %.2f mV",
                       margins.trained / mv, margins.held_at_zero / mv));
    checks.expect(margins.trained > 0 && margins.trained > margins.held_at_zero,
                  "trained margin positive and above the margin at zero thresholds");
    return checks.result("large_h1");
}

LogicCase rounding_edge(const std::string& name, const Channel& channel, std::ostream& log)
{
    Checks checks;
    LinkBench bench(synthetic_blocks(channel), 0x7f);
    TrainingRun run = bench.train(training_limit_ui);
    log_gain_trace(log, name, run);
    expect_trained(checks, run);
    TrainedCodes codes = bench.read_codes();
    Cursors cursors = channel_cursors(channel, codes.gain_code);
    double h1 = cursors.at(1), h2 = cursors.at(2);
    checks.note(format("gain code %.0f, h1 + h2 %.2f mV, estimate %.2f mV, dfe_sum %.0f", codes.gain_code,
                       (h1 + h2) / mv, (codes.h1 + codes.h2) / mv, codes.dfe_sum) +
                format(", h1 - h2 %.2f mV, estimate %.2f mV, dfe_diff %.0f", (h1 - h2) / mv,
                       (codes.h1 - codes.h2) / mv, codes.dfe_diff) +
                format(", h0 %.2f/%.2f mV, dither span %.0f codes", codes.h0 / mv, cursors.at(0) / mv,
                       codes.dither_span));
    checks.expect(codes.dfe_sum == dfe_code(h1 + h2), "dfe_sum selects the threshold nearer the true h1 + h2");
    checks.expect(codes.dfe_diff == dfe_code(h1 - h2), "dfe_diff selects the threshold nearer the true h1 - h2");
    return checks.result(name);
}

// threshold code whose level is no farther from value than any other, so either code of a tie
bool nearest_threshold(int code, double value)
{
    double distance = std::fabs(code * 50 * mv - value);
    for (int other = -3; other <= 3; ++other)
        if (std::fabs(other * 50 * mv - value) < distance - 1e-9)
            return false;
    return true;
}

// share of the eight patterns of d0, d1 and d2 whose expected level, moved by 25 mV the way the
// dither goes, lies beyond 175 mV, where the lms skips the update
double skipped_fraction(const Cursors& cursors, bool dither_up)
{
    int skipped = 0;
    for (int pattern = 0; pattern < 8; ++pattern) {
        double expected = 0;
        for (int j = 0; j < 3; ++j)
            expected += (pattern >> j & 1 ? 1 : -1) * cursors.at(j);
        expected += dither_up ? 25 * mv : -25 * mv;
        skipped += std::fabs(expected) > 175 * mv;
    }
    return skipped / 8.0;
}

// The channel of finding DR-12 in the design review. Its h1 - h2 of 25 mV lies on a rounding
// edge, where both neighbouring thresholds are equally near.
LogicCase dr12_channel(std::ostream& log)
{
    Checks checks;
    const Channel channel = {-8 * mv, 130 * mv, 45 * mv, 20 * mv, 5 * mv};
    LinkBench bench(synthetic_blocks(channel), 0x7f);
    TrainingRun run = bench.train(training_limit_ui);
    log_gain_trace(log, "dr12_channel", run);
    expect_trained(checks, run);
    TrainedCodes codes = bench.read_codes();
    Cursors cursors = channel_cursors(channel, codes.gain_code);
    double h1 = cursors.at(1), h2 = cursors.at(2);
    checks.note(format("gain code %.0f, h0 %.2f/%.2f mV (estimate/true)", codes.gain_code, codes.h0 / mv,
                       cursors.at(0) / mv) +
                format(", h1 + h2 %.2f/%.2f mV, dfe_sum %.0f", (codes.h1 + codes.h2) / mv, (h1 + h2) / mv,
                       codes.dfe_sum) +
                format(", h1 - h2 %.2f/%.2f mV, dfe_diff %.0f", (codes.h1 - codes.h2) / mv, (h1 - h2) / mv,
                       codes.dfe_diff));
    int expected_gain = nearest_gain_code(channel);
    checks.expect(codes.gain_code == expected_gain,
                  "gain code " + std::to_string(expected_gain) + " (h0 nearest 130 mV)");
    double skipped = skipped_fraction(cursors, codes.ctle_offset >= 0);
    checks.note(format("skip rule drops %.1f %% of the patterns", 100 * skipped));
    checks.expect(skipped >= 0.25, "skip rule drops at least a quarter of the patterns");
    checks.expect(nearest_threshold(codes.dfe_sum, h1 + h2), "dfe_sum selects the threshold nearer the true h1 + h2");
    checks.expect(nearest_threshold(codes.dfe_diff, h1 - h2), "dfe_diff selects the threshold nearer the true h1 - h2");
    if (run.trained) {
        CheckRun check = bench.prbs_check(check_settings(), check_phase, check_tau);
        checks.note(format("margin %.2f mV, %.0f bit errors", check.margin.value / mv,
                           static_cast<double>(check.bit_errors)));
        checks.expect(check.bit_errors == 0 && check.margin.value > 0, "PRBS check error free with a positive margin");
    }
    return checks.result("dr12_channel");
}

LogicCase saturated_flash(std::ostream& log)
{
    Checks checks;
    const Channel channel = {-5 * mv, 130 * mv, 60 * mv, 30 * mv, 5 * mv};
    LinkBench bench(synthetic_blocks(channel), 0x7f);
    TrainingRun run = bench.train(training_limit_ui);
    log_gain_trace(log, "saturated_flash", run);
    expect_trained(checks, run);
    TrainedCodes codes = bench.read_codes();
    Cursors cursors = channel_cursors(channel, codes.gain_code);
    checks.note(format("h0 %.2f/%.2f, h1 %.2f/%.2f mV (estimate/true)", codes.h0 / mv, cursors.at(0) / mv,
                       codes.h1 / mv, cursors.at(1) / mv) +
                format(", h2 %.2f/%.2f mV", codes.h2 / mv, cursors.at(2) / mv));
    checks.expect(std::fabs(codes.h0 - cursors.at(0)) <= 8 * mv, "h0 estimate within 8 mV");
    checks.expect(std::fabs(codes.h1 - cursors.at(1)) <= 8 * mv, "h1 estimate within 8 mV");
    checks.expect(std::fabs(codes.h2 - cursors.at(2)) <= 8 * mv, "h2 estimate within 8 mV");
    return checks.result("saturated_flash");
}

// sequencer alone, each step's done withheld in turn

constexpr int timed_steps[] = {steps::comparator_trim, steps::ctle_trim, steps::detector_baseline, steps::gain,
                               steps::adaptation};

// words from a step's start, or from an lms start, to the done of a step that is not withheld
constexpr long done_after_words = 8;

std::string step_name(int step)
{
    switch (step) {
    case steps::comparator_trim: return "trim";
    case steps::ctle_trim: return "CTLE offset";
    case steps::detector_baseline: return "baseline";
    case steps::gain: return "gain";
    case steps::adaptation: return "adaptation";
    default: return "step " + std::to_string(step);
    }
}

struct TimeOut {
    int step;
    long ui;
};

struct SequenceRun {
    std::vector<TimeOut> time_outs;
    long wrong_words = 0;
    std::string first_wrong;
    int last_step = 0;
    int error = 0;
    bool trained = false;
};

// The bench keeps the step's UI count as the RTL does, and a withheld step must move on, with
// error 8 + step unless an error is already held, on exactly the word on which that count has
// reached the expected time-out. The gain codes all see h0 at its target, so the scan passes.
SequenceRun run_sequence(const std::set<int>& withheld, const StepTimeOuts& expected, bool withhold)
{
    TrainingConstants constants = SequencerDriver::constants();
    SequencerDriver sequencer;
    sequencer.reset();
    SequenceRun run;
    auto wrong = [&run](const std::string& what) {
        if (run.wrong_words++ == 0)
            run.first_wrong = what;
    };

    SequencerOutputs before = sequencer.outputs();
    if (before.step != steps::settle || before.error != 0 || before.trained)
        wrong("settle step, no error and not trained after reset");

    long word_limit = constants.timeout_sum_ui / constants.word_ui + 1000;
    long ui = 0;
    long lms_words = -1;
    int expected_error = 0;
    long done_words = 0;
    for (long word = 0; word < word_limit && done_words < 4; ++word) {
        int step = before.step;
        bool held = withheld.count(step) != 0;
        bool due = held && ui >= expected(step);

        SequencerInputs inputs;
        inputs.h0 = static_cast<int>(constants.h0_target);
        bool finishing = !(held && withhold) && ui >= done_after_words * constants.word_ui;
        inputs.comparators_done = step == steps::comparator_trim && finishing;
        inputs.offset_done = step == steps::ctle_trim && finishing;
        inputs.baseline_done = step == steps::detector_baseline && finishing;
        if (before.lms_start)
            lms_words = 0;
        else if (lms_words >= 0)
            ++lms_words;
        inputs.lms_finished = lms_words == done_after_words && !(held && withhold);
        if (inputs.lms_finished)
            lms_words = -1;

        sequencer.word(inputs);
        SequencerOutputs after = sequencer.outputs();
        std::string at = " (" + step_name(step) + " at " + std::to_string(ui) + " UI)";
        if (held && after.step != step)
            run.time_outs.push_back(TimeOut{step, ui});
        if (due) {
            if (expected_error == 0)
                expected_error = 8 + step;
            if (after.step != step + 1)
                wrong("step " + std::to_string(after.step) + " on the time-out word" + at);
        } else if (held && after.step != step) {
            wrong("step " + std::to_string(after.step) + " before the time-out" + at);
        } else if (after.step != step && after.step != step + 1) {
            wrong("step " + std::to_string(after.step) + " after step " + std::to_string(step) + at);
        }
        if (after.error != expected_error)
            wrong("error " + std::to_string(after.error) + " where " + std::to_string(expected_error) + " is due" + at);
        if (after.trained && !withheld.empty())
            wrong("trained with a done withheld" + at);

        ui = after.step != step ? 0 : ui + constants.word_ui;
        done_words += after.step == steps::done;
        before = after;
    }
    run.last_step = before.step;
    run.error = before.error;
    run.trained = before.trained;
    return run;
}

}

LogicCase step_time_outs(const StepTimeOuts& expected, bool withhold)
{
    Checks checks;
    for (int step : timed_steps)
        checks.expect(expected(step) > 0, "a time-out for the " + step_name(step) + " step");
    if (!checks.misses.empty())
        return checks.result("step_time_outs");

    SequenceRun clean = run_sequence({}, expected, withhold);
    std::string notes = "no done withheld: trained " + std::to_string(clean.trained) + ", error " +
                        std::to_string(clean.error);
    checks.expect(clean.wrong_words == 0 && clean.last_step == steps::done && clean.trained && clean.error == 0,
                  "with every done given the sequence ends trained with error 0" +
                      (clean.first_wrong.empty() ? "" : ", " + clean.first_wrong));

    // the step after the withheld one is withheld too, so that a second error is due
    for (int step : timed_steps) {
        std::set<int> withheld = {step};
        if (step < steps::adaptation)
            withheld.insert(step + 1);
        SequenceRun run = run_sequence(withheld, expected, withhold);
        std::string name = step_name(step);
        notes += "; " + name + ": error " + std::to_string(run.error);
        for (const TimeOut& time_out : run.time_outs)
            notes += (time_out.step == step ? " at " : ", " + step_name(time_out.step) + " out at ") +
                     std::to_string(time_out.ui) + (time_out.step == step ? " UI against " : " against ") +
                     std::to_string(expected(time_out.step));
        notes += run.trained ? ", trained" : ", untrained";
        checks.expect(run.wrong_words == 0, name + " withheld: " + run.first_wrong);
        checks.expect(run.time_outs.size() == withheld.size(), name + " withheld: every withheld step timed out");
        checks.expect(run.last_step == steps::done && run.error == 8 + step && !run.trained,
                      name + " withheld: sequence ends untrained with error " + std::to_string(8 + step));
    }
    checks.note(notes);
    return checks.result("step_time_outs");
}

namespace {

struct Snapshot {
    LogicOutputs ports;
    TrainedCodes codes;

    bool operator==(const Snapshot& other) const
    {
        return ports.trim == other.ports.trim && ports.gain_code == other.ports.gain_code &&
               ports.ctle_offset == other.ports.ctle_offset && codes.dfe_sum == other.codes.dfe_sum &&
               codes.dfe_diff == other.codes.dfe_diff && codes.det_baseline == other.codes.det_baseline &&
               ports.trained == other.ports.trained && ports.error == other.ports.error;
    }
};

LogicCase mode_changes(std::ostream&)
{
    Checks checks;
    LinkBench bench(synthetic_blocks(nominal_channel), 0x7f);
    TrainingRun run = bench.train(training_limit_ui);
    expect_trained(checks, run);
    if (!run.trained)
        return checks.result("mode_changes");
    Snapshot before{bench.logic().outputs(), bench.read_codes()};

    LogicDriver& logic = bench.logic();
    logic.set_mode(modes::prbs_check);
    run_cycles(bench, 3000);
    unsigned long first_bits = read_checker_bits(logic), first_errors = read_checker_errors(logic);
    logic.set_mode(modes::mission);
    run_cycles(bench, 500);
    logic.set_mode(modes::prbs_check);
    run_cycles(bench, 100);
    unsigned long restarted = read_checker_bits(logic);
    logic.set_mode(modes::noise_scan);
    run_cycles(bench, 2000);
    logic.set_mode(modes::prbs_check);
    run_cycles(bench, 200);
    unsigned long again = read_checker_bits(logic), errors = read_checker_errors(logic);
    Snapshot after{bench.logic().outputs(), bench.read_codes()};

    checks.note(format("checker bits %.0f, then %.0f and %.0f after mode changes", static_cast<double>(first_bits),
                       static_cast<double>(restarted), static_cast<double>(again)));
    checks.expect(first_bits > 10000 && first_errors == 0, "checker counts error free in PRBS check");
    // words already in the pipeline at the change may be counted, two at most
    checks.expect(restarted <= 4 * 100 + 64 && again <= 4 * 200 + 64 && again > 0,
                  "counters restart on each mode change");
    checks.expect(errors == 0, "no errors after the mode changes");
    checks.expect(before == after, "codes, trained and error kept");
    return checks.result("mode_changes");
}

LogicCase planted_errors(std::ostream&)
{
    Checks checks;
    LinkBench bench(synthetic_blocks(nominal_channel), 0x7f);
    TrainingRun run = bench.train(training_limit_ui);
    expect_trained(checks, run);
    if (!run.trained)
        return checks.result("planted_errors");

    // the self-synchronising checker sees each inverted bit three times, at n, n + 6 and n + 7
    constexpr int planted = 5;
    LogicDriver& logic = bench.logic();
    logic.set_mode(modes::prbs_check);
    run_cycles(bench, 200);
    unsigned long bits_before = read_checker_bits(logic), errors_before = read_checker_errors(logic);
    long first = bench.next_symbol() + 400;
    for (int i = 0; i < planted; ++i)
        bench.inverted_symbols.insert(first + 41 * i);
    run_cycles(bench, 600);
    unsigned long bits = read_checker_bits(logic) - bits_before;
    unsigned long errors = read_checker_errors(logic) - errors_before;
    checks.note(format("%.0f errors counted in %.0f bits for %.0f inverted bits", static_cast<double>(errors),
                       static_cast<double>(bits), planted));
    checks.expect(errors_before == 0, "no errors before the planted ones");
    checks.expect(errors == 3 * planted, "three checker errors for each inverted bit");
    checks.expect(bits % 32 == 0 && bits >= 32 * 70, "bits counted in whole words over the run");
    return checks.result("planted_errors");
}

LogicCase reset_mid_training(std::ostream&)
{
    Checks checks;
    LinkBench bench(synthetic_blocks(nominal_channel), 0x7f);
    TrainingRun part = bench.train(400000);
    checks.note("reset at step " + std::to_string(part.last_step));
    checks.expect(!part.trained && part.error == 0 && part.last_step >= steps::detector_baseline,
                  "training running past the detector baseline at the reset");
    bench.reset_logic();
    run_cycles(bench, 16);
    int step = static_cast<int>(bench.logic().read_register(registers::status) >> 8 & 0xfu);
    LogicOutputs ports = bench.logic().outputs();
    checks.expect(step == steps::settle && ports.fast_charge && ports.idle_request && !ports.trained,
                  "settle step with fast charge and idle request after the reset");
    TrainingRun run = bench.train(training_limit_ui);
    expect_trained(checks, run);
    return checks.result("reset_mid_training");
}

// With the mode held at PRBS check from reset, the checker must count only after trained rises.
LogicCase checker_from_reset(std::ostream&)
{
    Checks checks;
    LinkBench bench(synthetic_blocks(nominal_channel), 0x7f);
    LogicDriver& logic = bench.logic();
    logic.set_mode(modes::prbs_check);
    bench.reset_logic();
    TrainingRun run = bench.train(training_limit_ui);
    expect_trained(checks, run);
    if (!run.trained)
        return checks.result("checker_from_reset");

    unsigned long bits_at_rise = read_checker_bits(logic), errors_at_rise = read_checker_errors(logic);
    constexpr long words = 400;
    run_cycles(bench, 8 * words);
    unsigned long bits = read_checker_bits(logic), errors = read_checker_errors(logic);
    checks.note(format("checker %.0f bits %.0f errors when trained rose, %.0f bits %.0f errors after 400 words",
                       static_cast<double>(bits_at_rise), static_cast<double>(errors_at_rise),
                       static_cast<double>(bits), static_cast<double>(errors)));
    checks.expect(bits_at_rise <= 32 * 16 && errors_at_rise == 0, "counters hold at most 16 words when trained rises");
    checks.expect(bits >= 32 * (words - 16) && bits <= 32 * (words + 16), "every word counted after the rise");
    checks.expect(errors == 0, "no errors on the clean link");
    return checks.result("checker_from_reset");
}

double margin_note(Checks& checks, LinkBench& bench)
{
    CheckRun check = bench.prbs_check(check_settings(), check_phase, check_tau);
    checks.note(format("margin with the trained taps %.2f mV, %.0f bit errors", check.margin.value / mv,
                       static_cast<double>(check.bit_errors)));
    checks.expect(check.bit_errors == 0, "PRBS check error free");
    return check.margin.value;
}

std::string taps_note(const TrainedCodes& codes)
{
    return format("gain code %.0f, h0 %.2f, h1 %.2f, h2 %.2f mV", codes.gain_code, codes.h0 / mv, codes.h1 / mv,
                  codes.h2 / mv) +
           format(", dfe_sum %.0f, dfe_diff %.0f", codes.dfe_sum, codes.dfe_diff);
}

// No code brings h0 within 30 mV of 130 mV, but code 7 (h0 94.8, h1 80.0, h2 12.3 mV) leaves
// 77 mV past the rounding of h1 + h2 and h1 - h2, above the 62 mV that the gain step asks for.
LogicCase low_h0_large_h1(std::ostream& log)
{
    Checks checks;
    const Channel channel = {-6 * mv, 77 * mv, 65 * mv, 10 * mv, 4 * mv};
    LinkBench bench(synthetic_blocks(channel), 0x7f);
    TrainingRun run = bench.train(training_limit_ui);
    log_gain_trace(log, "low_h0_large_h1", run);
    expect_trained(checks, run);
    TrainedCodes codes = bench.read_codes();
    checks.note(taps_note(codes));
    checks.expect(codes.gain_code == 7, "gain code 7, the code with the most data level past the rounding");
    expect_codes_once(checks, run);
    if (!run.trained)
        return checks.result("low_h0_large_h1");
    double margin = margin_note(checks, bench);
    checks.expect(margin >= 50 * mv, "margin of at least 50 mV with the trained taps");
    return checks.result("low_h0_large_h1");
}

// At code 7 h0 is 77.5 mV, but h1 + h2 of 73.8 mV rounds to 50 mV and loses 23.8 mV, so no code
// leaves 62 mV.
LogicCase no_usable_gain(std::ostream& log)
{
    Checks checks;
    const Channel channel = {-4 * mv, 63 * mv, 49 * mv, 11 * mv, 3 * mv};
    LinkBench bench(synthetic_blocks(channel), 0x7f);
    TrainingRun run = bench.train(training_limit_ui);
    log_gain_trace(log, "no_usable_gain", run);
    TrainedCodes codes = bench.read_codes();
    checks.note(training_note(run) + ", " + taps_note(codes));
    checks.expect(!run.trained && run.error == steps::gain, "error 6, no gain code usable");
    expect_codes_once(checks, run);
    return checks.result("no_usable_gain");
}

// Adjacent codes 3 and 4 with a true h0 of 110 and 132 mV lie in one flash cell, so an undithered
// estimate would read both as its 125 mV centre.
LogicCase adjacent_gain_codes(std::ostream& log)
{
    Checks checks;
    const Channel channel = {-6 * mv, 130 * mv, 30 * mv, 12 * mv, 4 * mv};
    const std::array<double, 8> levels = {70 * mv, 82 * mv, 96 * mv, 110 * mv, 132 * mv, 150 * mv, 166 * mv, 180 * mv};
    LinkBench bench(blocks_with_levels(channel, levels), 0x7f);
    TrainingRun run = bench.train(training_limit_ui);
    log_gain_trace(log, "adjacent_gain_codes", run);
    expect_trained(checks, run);
    TrainedCodes codes = bench.read_codes();
    checks.note(taps_note(codes));
    checks.expect(codes.gain_code == 4, "gain code 4 (h0 132 mV) kept over code 3 (h0 110 mV)");
    checks.expect(std::fabs(codes.h0 - 132 * mv) <= 4 * mv, "h0 estimate within 4 mV of 132 mV");
    return checks.result("adjacent_gain_codes");
}

// Droops in an order where a stale reading is at least 30 mV off. Each reading is taken after
// the sweep counter has advanced twice at the new droop, so one whole sweep saw it.
LogicCase noise_scan(std::ostream& log)
{
    Checks checks;
    LinkBench bench(synthetic_blocks(nominal_channel), 0x7f);
    TrainingRun run = bench.train(training_limit_ui);
    expect_trained(checks, run);
    if (!run.trained)
        return checks.result("noise_scan");

    LogicDriver& logic = bench.logic();
    logic.set_mode(modes::noise_scan);
    constexpr long sweep_wait_cycles = 3 * 65536 / 4;
    bool counter_steps_by_one = true, counter_advances = true;
    unsigned sweeps = logic.read_register(registers::sweeps);
    auto wait_for_sweep = [&]() {
        for (long cycle = 0; cycle < sweep_wait_cycles; cycle += 8) {
            run_cycles(bench, 8);
            unsigned now = logic.read_register(registers::sweeps);
            if (now != sweeps) {
                counter_steps_by_one = counter_steps_by_one && ((now - sweeps) & 0xffffu) == 1;
                sweeps = now;
                return;
            }
        }
        counter_advances = false;
    };

    log << "# noise scan readings, droop set and read (mV):";
    double worst = 0;
    for (double droop : {0.0, 30.0, -10.0, 20.0, 60.0}) {
        bench.droop = droop * mv;
        wait_for_sweep();
        wait_for_sweep();
        double reading = quarter_millivolts(logic.read_register(registers::droop));
        log << format(" %.0f %.2f;", droop, reading / mv);
        if (std::fabs(reading - droop * mv) > std::fabs(worst))
            worst = reading - droop * mv;
    }
    log << "\n";
    checks.note(format("worst reading error %.2f mV", worst / mv));
    checks.expect(counter_advances, "sweep counter advances within three sweep lengths");
    checks.expect(counter_steps_by_one, "sweep counter advances by one a sweep");
    checks.expect(std::fabs(worst) <= 4 * mv, "every signed reading within 4 mV of its droop");
    return checks.result("noise_scan");
}

}

std::vector<LogicCase> run_logic_bench(const std::string& folder, std::ostream& log)
{
    std::ofstream file(folder + "/logic.log");
    using Case = std::function<LogicCase(std::ostream&)>;
    const std::vector<std::pair<std::string, Case>> cases = {
        {"nominal_training", nominal_training},
        {"trim_out_of_range", trim_out_of_range},
        {"trim_at_full_scale", trim_at_full_scale},
        {"ctle_offset_out_of_range", ctle_offset_out_of_range},
        {"baseline_out_of_range", baseline_out_of_range},
        {"gain_without_data", gain_without_data},
        {"step_time_outs", [](std::ostream&) { return step_time_outs(SequencerDriver::time_out_ui); }},
        {"data_during_calibration", data_during_calibration},
        {"large_h1", large_h1},
        {"rounding_edge_below", [](std::ostream& out) {
             return rounding_edge("rounding_edge_below", {-4 * mv, 130 * mv, 62 * mv, 11 * mv, 2 * mv}, out);
         }},
        {"rounding_edge_above", [](std::ostream& out) {
             return rounding_edge("rounding_edge_above", {-4 * mv, 130 * mv, 66 * mv, 11 * mv, 2 * mv}, out);
         }},
        {"saturated_flash", saturated_flash},
        {"dr12_channel", dr12_channel},
        {"adjacent_gain_codes", adjacent_gain_codes},
        {"low_h0_large_h1", low_h0_large_h1},
        {"no_usable_gain", no_usable_gain},
        {"checker_from_reset", checker_from_reset},
        {"mode_changes", mode_changes},
        {"planted_errors", planted_errors},
        {"reset_mid_training", reset_mid_training},
        {"noise_scan", noise_scan},
    };

    std::vector<LogicCase> results;
    for (const auto& [name, run_case] : cases) {
        std::ostringstream notes;
        LogicCase result;
        try {
            result = run_case(notes);
        } catch (const std::exception& failure) {
            result = LogicCase{name, false, std::string("miss: ") + failure.what()};
        }
        log << notes.str();
        file << notes.str() << "case " << result.name << ": " << (result.passed ? "pass" : "miss") << ", "
             << result.detail << "\n";
        log << "case " << result.name << ": " << (result.passed ? "pass" : "miss") << ", " << result.detail << "\n";
        log.flush();
        results.push_back(result);
    }
    if (!file)
        throw InputError("cannot write " + folder + "/logic.log");
    return results;
}

void report_logic(const std::vector<LogicCase>& cases, std::ostream& out)
{
    long failures = 0;
    for (const auto& logic_case : cases)
        failures += !logic_case.passed;
    print_figure(out, "failures", static_cast<double>(failures), 0);
    print_figure(out, "cases", static_cast<double>(cases.size()), 0);

    double seconds = 0;
    for (int who : {RUSAGE_SELF, RUSAGE_CHILDREN}) {
        rusage usage{};
        getrusage(who, &usage);
        seconds += usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
    }
    print_figure(out, "cpu_seconds", seconds, 1);
}
