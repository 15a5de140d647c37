#include "commands.hpp"
#include "prbs.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iomanip>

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

CoverageInputs coverage_inputs(const Blocks& blocks, const ModelResult& result, const LinkSettings& settings,
                               const ComparatorCommonMode& common_mode, const Pulse& pulse, double shift)
{
    CoverageInputs inputs{};
    inputs.cursors = cursors_of(pulse, result.tau + shift, settings.timing.ui);
    inputs.slopes = slope_cursors(pulse, result.tau + shift, settings.timing.ui);
    inputs.compression = blocks.compression.at(static_cast<std::size_t>(result.codes.gain_code));
    inputs.ctle_offset = blocks.ctle.output_offset(result.codes.gain_code, result.codes.ctle_offset);
    inputs.ladder = blocks.ladder;
    for (int c = 0; c < slice_comparators; ++c)
        inputs.residual[static_cast<std::size_t>(c)] = result.residual[static_cast<std::size_t>(c)];
    inputs.common_mode = common_mode;
    inputs.dfe_sum = result.codes.dfe_sum;
    inputs.dfe_diff = result.codes.dfe_diff;
    inputs.timing = settings.timing;
    inputs.phase = result.phase;
    inputs.tau = result.tau;
    inputs.shift = shift;
    return inputs;
}

// Every combination at the bench's ripple sets the lane's PRBS state, and at 60 mVpp the
// error-rate estimate, with a bathtub of the estimate against the sampling instant.
CoverageResult cover_combinations(const Blocks& blocks, const ModelResult& result, const LinkSettings& settings,
                                  const RippleModel& ripple, const ComparatorCommonMode& common_mode,
                                  const Pulse& pulse, const NoiseFigures& noise)
{
    CoverageResult coverage{};
    coverage.noise = noise;
    coverage.ripple_ui = ripple_period_ui(ripple.settings.period, settings.timing.ui);
    coverage.ripple_bench = ripple.bench.peak_to_peak();
    coverage.ripple_stretch = ripple.scaled.peak_to_peak();

    CoverageInputs inputs = coverage_inputs(blocks, result, settings, common_mode, pulse, 0);
    coverage.combinations = sweep_combinations(inputs, ripple.bench, coverage.ripple_ui);
    coverage.least = least_margin(coverage.combinations);
    coverage.least_quiet = least_margin(sweep_combinations(inputs, SupplyRipple{}, coverage.ripple_ui));
    coverage.seed = choose_prbs_seed(coverage.least, settings.warmup_bits, settings.counted_bits, coverage.ripple_ui);

    std::vector<Combination> stretch = sweep_combinations(inputs, ripple.scaled, coverage.ripple_ui);
    coverage.stretch_least = least_margin(stretch);
    coverage.budget = margin_budget(noise);
    coverage.budget_total = budget_total(coverage.budget);
    double budget = coverage.budget_total;
    coverage.m_over_sigma = least_margin_over_sigma(stretch, noise.noise, noise.jitter, budget);
    coverage.log10_ber_ripple60 = log10_error_rate(stretch, noise.noise, noise.jitter, budget);

    int steps = static_cast<int>(std::lround(bathtub_reach / bathtub_step));
    for (int i = -steps; i <= steps; ++i) {
        double shift = i * bathtub_step;
        CoverageInputs shifted = coverage_inputs(blocks, result, settings, common_mode, pulse, shift);
        std::vector<Combination> moved = sweep_combinations(shifted, ripple.scaled, coverage.ripple_ui);
        coverage.bathtub.push_back({shift, log10_error_rate(moved, noise.noise, noise.jitter, budget),
                                    least_margin(moved).margin,
                                    least_margin_over_sigma(moved, noise.noise, noise.jitter, budget)});
    }
    return coverage;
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
    blocks.compression = read_compression(folder + "/compression.txt", gain_codes);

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

    // supply ripple, common-mode threshold error, noise and jitter
    RippleModel ripple = read_ripple_model(folder);
    ComparatorCommonMode common_mode = read_comparator_common_mode(folder + "/comparator_cm.txt");
    NoiseFigures noise = read_noise(folder + "/noise.txt");
    const Pulse& trained = pulses[static_cast<std::size_t>(result.codes.gain_code)];
    result.coverage = cover_combinations(blocks, result, settings, ripple, common_mode, trained, noise);
    LinkSettings check_settings = settings;
    check_settings.seed = result.coverage.seed.seed;
    bench.ripple = RippleDrive{&ripple.bench, &common_mode, slope_cursors(trained, result.tau, settings.timing.ui)};

    // a check that can't align its bits counts every bit wrong rather than stopping the bench
    result.checked = result.training.trained;
    if (result.checked) {
        try {
            result.check = bench.prbs_check(check_settings, result.phase, result.tau);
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
    report_coverage(result.coverage, out);
}

void report_coverage(const CoverageResult& coverage, std::ostream& out)
{
    char line[400];
    const Combination& least = coverage.least;
    out << "# margins above hold the bench's supply ripple, on the lane's PRBS state\n";
    print_figure(out, "ripple_mvpp", coverage.ripple_bench / millivolt, 2);
    print_figure(out, "coverage_combinations", static_cast<double>(coverage.combinations.size()), 0);
    print_figure(out, "coverage_margin_mv", least.margin / millivolt, 2);
    print_figure(out, "coverage_pattern", least.pattern, 0);
    print_figure(out, "coverage_ripple_ui", least.ripple, 0);
    print_figure(out, "coverage_comparator", least.comparator, 0);
    print_figure(out, "prbs_seed", coverage.seed.seed, 0);
    print_figure(out, "coverage_bit", static_cast<double>(coverage.seed.bit), 0);
    std::snprintf(line, sizeof line,
                  "# least-margin combination: PRBS7 bit %d from state 0x%02x at ripple phase %d UI of %d, bit %d "
                  "on comparator %d; the lane starts from state 0x%02x so that stream bit %ld carries it\n",
                  least.pattern, coverage_reference_state, least.ripple, coverage.ripple_ui, least.bit,
                  least.comparator, coverage.seed.seed, coverage.seed.bit);
    out << line;
    std::snprintf(line, sizeof line,
                  "# ripple terms there: CTLE gain %+.2f mV, sampling instant %+.3f mV, common-mode threshold "
                  "error %+.2f mV\n",
                  least.gain_term / millivolt, least.delay_term / millivolt, least.cm_error / millivolt);
    out << line;
    print_figure(out, "quiet_margin_mv", coverage.least_quiet.margin / millivolt, 2);
    print_figure(out, "ripple_cost_mv", (coverage.least_quiet.margin - least.margin) / millivolt, 2);

    const NoiseFigures& noise = coverage.noise;
    out << "# assumed terms of the error-rate estimate at 60 mVpp of ripple\n";
    out << "# comparator noise method: " << noise.method << "\n";
    std::snprintf(line, sizeof line, "# comparator noise %.3f mV rms over a %.1f ps window, %.2f times the hand "
                                     "estimate of %.3f mV (4kT/gm of the input devices, 4kTR of the degeneration), "
                                     "limit %g times\n",
                  noise.comparator / millivolt, noise.window / picosecond, noise.comparator / noise.hand,
                  noise.hand / millivolt, noise.hand_factor);
    out << line;
    std::snprintf(line, sizeof line, "# CTLE noise %.3f mV rms: .noise of the differential output through the same "
                                     "window\n", noise.ctle / millivolt);
    out << line;
    std::snprintf(line, sizeof line, "# jitter %.3f ps rms: %.3f ps assumed for the host's clock source, %.4f ps kT/C "
                                     "of the clock buffer load\n",
                  noise.jitter / picosecond, noise.jitter_source / picosecond, noise.jitter_buffer / picosecond);
    out << line;
    std::snprintf(line, sizeof line, "# supply ripple %.1f mVpp: the bench supply run with its logic load raised, "
                                     "scaled to 60 mVpp and folded onto one period\n",
                  coverage.ripple_stretch / millivolt);
    out << line;
    print_figure(out, "comparator_noise_mv_rms", noise.comparator / millivolt, 3);
    print_figure(out, "comparator_noise_hand_mv_rms", noise.hand / millivolt, 3);
    print_figure(out, "ctle_noise_mv_rms", noise.ctle / millivolt, 3);
    print_figure(out, "noise_mv_rms", noise.noise / millivolt, 3);
    print_figure(out, "jitter_ps_rms", noise.jitter / picosecond, 3);
    print_figure(out, "ripple60_mvpp", coverage.ripple_stretch / millivolt, 2);

    out << "# margin budget for terms the model does not carry, taken off every margin; a random term takes "
           "7.03 times its rms\n";
    for (const BudgetTerm& term : coverage.budget) {
        if (term.rms > 0)
            std::snprintf(line, sizeof line, "# %s: %.3f mV rms, %.2f mV (%s)\n", term.name.c_str(),
                          term.rms / millivolt, term.margin / millivolt, term.source.c_str());
        else
            std::snprintf(line, sizeof line, "# %s: %.2f mV (%s)\n", term.name.c_str(), term.margin / millivolt,
                          term.source.c_str());
        out << line;
    }
    print_figure(out, "margin_ripple60_mv", coverage.stretch_least.margin / millivolt, 2);
    print_figure(out, "margin_budget_mv", coverage.budget_total / millivolt, 2);
    print_figure(out, "margin_after_budget_mv", (coverage.stretch_least.margin - coverage.budget_total) / millivolt, 2);

    out << "# the estimate is the mean over the combinations of Q(m/sigma), m the margin less the budget and sigma "
           "the root sum of squares of the noise and the jitter times the slope at the sampling instant\n";
    print_figure(out, "m_over_sigma", coverage.m_over_sigma, 2);
    print_figure(out, "log10_ber_ripple60", coverage.log10_ber_ripple60, 1);
    out << "# " << rate_statement(coverage.m_over_sigma, coverage.log10_ber_ripple60) << "\n";
}

std::string rate_statement(double m_over_sigma, double log10_rate)
{
    char text[120];
    if (m_over_sigma > target_m_over_sigma)
        std::snprintf(text, sizeof text, "estimated error rate below 1e-12 at m/sigma = %.1f", m_over_sigma);
    else
        std::snprintf(text, sizeof text, "estimated error rate 1e%.1f at m/sigma = %.2f, above 1e-12", log10_rate,
                      m_over_sigma);
    return text;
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
    const CoverageResult& coverage = result.coverage;
    written << "prbs_seed = " << coverage.seed.seed << "\ncoverage_pattern = " << coverage.least.pattern
            << "\ncoverage_ripple_ui = " << coverage.least.ripple << "\ncoverage_bit = " << coverage.seed.bit << "\n";
    if (!written)
        throw InputError("cannot write " + folder + "/codes.txt");

    char text[160];
    std::ofstream bathtub(folder + "/bathtub.txt");
    bathtub << "# model, error-rate estimate at " << std::lround(coverage.ripple_stretch / millivolt)
            << " mVpp of ripple against the sampling instant, margin budget " << std::fixed << std::setprecision(2)
            << coverage.budget_total / millivolt
            << " mV; shift_ps log10_ber least_margin_mv m_over_sigma\n";
    for (const BathtubPoint& point : coverage.bathtub) {
        std::snprintf(text, sizeof text, "%.1f %.3f %.3f %.3f\n", point.shift / picosecond, point.log10_error_rate,
                      point.margin / millivolt, point.m_over_sigma);
        bathtub << text;
    }
    std::ofstream combinations(folder + "/coverage.txt");
    combinations << "# model, bench ripple; pattern ripple_ui bit comparator margin_mv gain_term_mv delay_term_mv "
                    "cm_error_mv\n";
    for (const Combination& c : coverage.combinations) {
        std::snprintf(text, sizeof text, "%d %d %d %d %.3f %.3f %.4f %.3f\n", c.pattern, c.ripple, c.bit,
                      c.comparator, c.margin / millivolt, c.gain_term / millivolt, c.delay_term / millivolt,
                      c.cm_error / millivolt);
        combinations << text;
    }
    if (!bathtub || !combinations)
        throw InputError("cannot write " + folder + "/bathtub.txt and coverage.txt");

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
