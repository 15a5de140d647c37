#include "commands.hpp"

#include <cmath>
#include <cstdio>

namespace {

constexpr double mv = millivolt;
constexpr double cycle_time = 500e-12;
constexpr double ripple_amplitude = 15 * mv;
constexpr double ripple_frequency = 250e6;
constexpr double detector_noise = 1.0 * mv;
constexpr double slice_noise = 0.5 * mv;

// a sweep is 64 codes of 34 words, 8 clk_2g cycles a word
constexpr long sweep_cycles = 64 * 34 * 8;

// The data path only has to finish training before the noise scan can run, so it has ideal slice
// comparators, the CTLE offset DAC step of the logic bench and its channel. Every detector figure
// comes from the bench folder.
constexpr double channel_mv[] = {-8, 130, 30, 12, 4};
constexpr double ctle_dac_step = -2.3 * mv;

Blocks detector_blocks(const std::string& folder, double& clock_delay)
{
    NamedValues comparator = read_named_values(folder + "/detector_comparator.txt");
    Blocks blocks{};
    blocks.vdd = comparator.get("vdd_v");
    clock_delay = comparator.get("clock_delay_s");
    std::array<double, 7> taps;
    for (int k = 0; k < 7; ++k)
        taps[k] = 0.375 + 0.025 * k;
    blocks.ladder = ladder_thresholds(taps);
    for (int c = 0; c < detector_comparator; ++c)
        blocks.trips.mission[c] = blocks.trips.cal[c] = blocks.ladder[c % levels_per_slice];
    blocks.trips.mission[detector_comparator] = comparator.get("trip_mission_v");
    blocks.trips.cal[detector_comparator] = comparator.get("trip_cal_v");
    blocks.trips.scale_plus[detector_comparator] = comparator.get("trim_scale_plus");
    blocks.trips.scale_minus[detector_comparator] = comparator.get("trim_scale_minus");
    for (double scale : {blocks.trips.scale_plus[detector_comparator], blocks.trips.scale_minus[detector_comparator]})
        if (!(scale > trim_scale_low && scale < trim_scale_high))
            throw InputError(folder + "/detector_comparator.txt: trim scale " + std::to_string(scale) +
                             " lies outside 0.5..2.5");
    blocks.steps = read_trim_steps(folder + "/trim_steps.txt");
    blocks.detector = read_detector(folder + "/detector.txt");

    for (int code = -trim_limit; code <= trim_limit; ++code)
        blocks.ctle.dac[code] = ctle_dac_step * code;
    for (int g = 0; g < gain_codes; ++g) {
        double scale = (0.090 + 0.010 * g) / 0.130;
        Cursors cursors{-1, {}};
        for (double value : channel_mv)
            cursors.value.push_back(value * mv * scale);
        blocks.cursors.push_back(cursors);
    }
    blocks.compression.assign(gain_codes, linear_ctle);
    blocks.slice_noise = slice_noise;
    blocks.detector_noise = detector_noise;
    return blocks;
}

std::string droop_name(int droop)
{
    return "reading_" + std::to_string(droop) + "_mv";
}

}

DetectorResult run_detector(const std::string& folder)
{
    double clock_delay = 0;
    Blocks blocks = detector_blocks(folder, clock_delay);

    // trim and baseline on a quiet supply
    DetectorResult result{};
    LinkBench bench(blocks, 0x7f);
    bench.droop = 0;
    result.training = bench.train(training_limit_ui);
    if (!result.training.trained)
        throw InputError("training ended with error " + std::to_string(result.training.error) + " at step " +
                         std::to_string(result.training.last_step));
    TrainedCodes codes = bench.read_codes();
    result.trim = codes.trim[detector_comparator];
    result.baseline = codes.det_baseline;

    // Each droop is set as the last sweep ends, so exactly one whole sweep sees it. The ripple is
    // taken at the detector comparator's sample instants, one a clk_2g cycle.
    LogicDriver& logic = bench.logic();
    logic.set_mode(modes::noise_scan);
    unsigned sweeps = logic.read_register(registers::sweeps);
    long cycle = 0;
    for (int droop : detector_droops_mv) {
        long waited = 0;
        unsigned now = sweeps;
        while (now == sweeps && waited < 2 * sweep_cycles) {
            double moment = cycle * cycle_time + clock_delay;
            bench.droop = droop * mv - ripple_amplitude * std::sin(2 * M_PI * ripple_frequency * moment);
            bench.step();
            ++cycle;
            ++waited;
            now = logic.read_register(registers::sweeps);
        }
        unsigned advanced = (now - sweeps) & 0xffffu;
        if (advanced != 1)
            throw InputError("the sweep counter advanced by " + std::to_string(advanced) + " over the reading of " +
                             std::to_string(droop) + " mV");
        sweeps = now;
        result.readings.push_back({droop * mv, quarter_millivolts(logic.read_register(registers::droop))});
    }
    return result;
}

void report_detector(const DetectorResult& result, std::ostream& out)
{
    char line[160];
    std::snprintf(line, sizeof line,
                  "# ripple %.0f mVpp at %.0f MHz at the comparator's sample instants, comparator noise %.2f mV rms\n",
                  2 * ripple_amplitude / mv, ripple_frequency / 1e6, detector_noise / mv);
    out << line;
    print_figure(out, "train_ui", static_cast<double>(result.training.ui), 0);
    print_figure(out, "train_error", result.training.error, 0);
    print_figure(out, "detector_trim", result.trim, 0);
    print_figure(out, "baseline_code", result.baseline, 3);
    double worst = 0;
    for (const auto& reading : result.readings) {
        print_figure(out, droop_name(static_cast<int>(std::lround(reading.injected / mv))), reading.read / mv, 2);
        worst = std::max(worst, std::fabs(reading.read - reading.injected));
    }
    print_figure(out, "sweeps_per_reading_ok", 1, 0);
    print_figure(out, "model_reading_error_mv", worst / mv, 2);
}
