#include "link_bench.hpp"
#include "prbs.hpp"
#include "text_input.hpp"

#include <algorithm>

namespace {

// idle line ahead of the lane's bits, longer than any pulse response, and the drain after them
constexpr long check_idle_symbols = 96;
constexpr long check_tail_bits = 64;
constexpr long check_drain_symbols = 256;
constexpr int poll_cycles = 8;

}

double quarter_millivolts(unsigned value)
{
    return static_cast<int16_t>(value & 0xffffu) * 0.25 * millivolt;
}

LinkBench::LinkBench(const Blocks& blocks, unsigned prbs_seed, unsigned noise_seed)
    : blocks(blocks), prbs_state(prbs_seed & 0x7fu), random(noise_seed)
{
    if (prbs_state == 0)
        throw InputError("prbs_seed must be a nonzero 7-bit value");
    driver.set_mode(modes::mission);
    reset_logic();
}

void LinkBench::reset_logic()
{
    driver.reset();
    driver.stop_recording();
    reset_cycle = cycles;
}

double LinkBench::noise(double sigma)
{
    return sigma > 0 ? sigma * normal(random) : 0.0;
}

int LinkBench::transmit(bool idle_request)
{
    int symbol;
    if (!queued.empty()) {
        symbol = queued.front();
        queued.pop_front();
    } else if (rule == TransmitterRule::always_idle || (rule == TransmitterRule::obeys_idle && idle_request)) {
        symbol = 0;
    } else {
        unsigned bit = ((prbs_state >> 5) ^ (prbs_state >> 6)) & 1u;
        prbs_state = ((prbs_state << 1) | bit) & 0x7fu;
        symbol = symbol_of(static_cast<uint8_t>(bit));
    }
    if (inverted_symbols.count(next_symbol()))
        symbol = -symbol;
    return symbol;
}

void LinkBench::send_through(long index, bool idle_request)
{
    while (next_symbol() <= index)
        sent.push_back(static_cast<int8_t>(transmit(idle_request)));
}

void LinkBench::queue(const std::vector<int>& symbols)
{
    queued.insert(queued.end(), symbols.begin(), symbols.end());
}

void LinkBench::run_until_sent()
{
    while (!queued.empty())
        step();
}

// y(n) = CTLE offset + f(sum over j of c_j a(n - j)) at the gain code in force, f its compression,
// and the output short passes only short_leak of the data, linearly
double LinkBench::level(long n, const LogicOutputs& codes)
{
    const Cursors* cursors = nullptr;
    if (!blocks.cursors.empty()) {
        if (blocks.compression.size() != blocks.cursors.size())
            throw InputError("the pulse responses need a compression for every gain code");
        cursors = &blocks.cursors[static_cast<std::size_t>(codes.gain_code)];
    }
    send_through(n - (cursors ? cursors->first : 0), codes.idle_request);

    double isi = 0;
    if (cursors) {
        for (std::size_t i = 0; i < cursors->value.size(); ++i) {
            long k = n - (cursors->first + static_cast<long>(i));
            if (k >= 0)
                isi += sent[static_cast<std::size_t>(k)] * cursors->value[i];
        }
    } else if (sent[static_cast<std::size_t>(n)] != 0) {
        throw InputError("the transmitter sends data, but no pulse responses were read");
    }

    linear_level = isi;
    if (codes.cal_input)
        return blocks.ctle.shorted_offset + blocks.short_leak * isi;
    if (cursors)
        isi = blocks.compression[static_cast<std::size_t>(codes.gain_code)].output(isi);
    return blocks.ctle.output_offset(codes.gain_code, codes.ctle_offset) + isi;
}

RippleState LinkBench::ripple_state(long n) const
{
    if (!ripple_on)
        return RippleState{};
    return ripple.supply->folded(ripple_first_sample + static_cast<double>(n - ripple_origin) * ripple_ui);
}

double LinkBench::slope_level(long n) const
{
    double slope = 0;
    for (std::size_t i = 0; i < ripple.slopes.value.size(); ++i) {
        long k = n - (ripple.slopes.first + static_cast<long>(i));
        if (k >= 0 && k < static_cast<long>(sent.size()))
            slope += sent[static_cast<std::size_t>(k)] * ripple.slopes.value[i];
    }
    return slope;
}

void LinkBench::step()
{
    LogicOutputs codes = driver.outputs();

    std::array<double, comparator_count> trips;
    for (int c = 0; c < comparator_count; ++c)
        trips[c] = blocks.trip(c, codes.trim[c], codes.cal_en);

    std::array<uint8_t, slice_count> therm{};
    for (int s = 0; s < slice_count; ++s) {
        long n = 4 * cycles + s;
        double y = level(n, codes);
        RippleState state = ripple_state(n);
        if (ripple_on && !codes.cal_input) {
            double offset = blocks.ctle.output_offset(codes.gain_code, codes.ctle_offset);
            double slope = slope_level(n);
            if (slope != 0)
                slope *= blocks.compression[static_cast<std::size_t>(codes.gain_code)].slope(linear_level);
            y = offset + state.gain_ratio * (y - offset + state.delay_shift * slope);
        }
        level_of_symbol.push_back(y);
        for (int k = 0; k < levels_per_slice; ++k) {
            int c = levels_per_slice * s + k;
            double input = codes.cal_en ? blocks.cal_input(c) : y;
            double trip = trips[c];
            if (ripple_on && !codes.cal_en)
                trip += ripple.common_mode->error(c, state.cm_difference);
            if (input + noise(blocks.slice_noise) > trip)
                therm[s] |= static_cast<uint8_t>(1u << k);
        }
    }

    // the detector's inputs are shorted in calibration
    double detector_input = 0;
    if (!codes.cal_en && blocks.detector)
        detector_input = blocks.detector->divider_ratio * (blocks.vdd - droop) - blocks.detector->tap(codes.det_code);
    bool det_out = (codes.cal_en || blocks.detector) &&
                   detector_input + noise(blocks.detector_noise) > trips[detector_comparator];

    driver.cycle(therm, det_out);
    ++cycles;
}

TrainingRun LinkBench::train(long limit_ui, int stop_step)
{
    TrainingRun run{};
    while (ui() < limit_ui) {
        step();
        LogicOutputs codes = driver.outputs();
        if ((cycles - reset_cycle) % poll_cycles == 0) {
            int now = static_cast<int>(driver.read_register(registers::status) >> 8 & 0xfu);
            if (now == steps::gain) {
                double h0 = quarter_millivolts(driver.read_register(registers::h0));
                if (run.gain_trace.empty() || run.gain_trace.back().gain_code != codes.gain_code)
                    run.gain_trace.push_back({codes.gain_code, h0});
                else
                    run.gain_trace.back().h0 = h0;
            }
            if (stop_step && run.last_step == stop_step && now != stop_step) {
                run.last_step = now;
                break;
            }
            run.last_step = now;
        }
        if (codes.trained || codes.error)
            break;
    }
    LogicOutputs codes = driver.outputs();
    run.ui = ui();
    run.trained = codes.trained;
    run.error = codes.error;
    return run;
}

void LinkBench::write_register(unsigned address, unsigned value)
{
    long start = driver.word_rises();
    driver.begin_write(address, value);
    for (int cycle = 0; cycle < 16 && driver.word_rises() == start; ++cycle)
        step();
    if (driver.word_rises() == start)
        throw InputError("clk_word did not rise within 16 cycles of clk_2g");
    driver.end_write();
}

TrainedCodes LinkBench::read_codes()
{
    auto signed3 = [](unsigned value) { return static_cast<int>(value & 3u) - static_cast<int>(value & 4u); };
    TrainedCodes codes{};
    for (int c = 0; c < comparator_count; ++c)
        codes.trim[c] = signed_of_sign_magnitude(driver.read_register(registers::trim_first + c));
    codes.ctle_offset = signed_of_sign_magnitude(driver.read_register(registers::ctle_offset));
    codes.dither_span = static_cast<int16_t>(driver.read_register(registers::dither_span) & 0xffffu);
    codes.gain_code = static_cast<int>(driver.read_register(registers::ctle_gain) & 7u);
    codes.dfe_sum = signed3(driver.read_register(registers::dfe_sum));
    codes.dfe_diff = signed3(driver.read_register(registers::dfe_diff));
    codes.det_baseline = driver.read_register(registers::det_baseline) / 64.0;
    codes.h0 = quarter_millivolts(driver.read_register(registers::h0));
    codes.h1 = quarter_millivolts(driver.read_register(registers::h1));
    codes.h2 = quarter_millivolts(driver.read_register(registers::h2));
    return codes;
}

CheckRun LinkBench::prbs_check(const LinkSettings& settings, double phase, double tau)
{
    int bit0_slice = slice_of_bit(0, settings.timing, phase, tau);
    TrainedCodes codes = read_codes();
    driver.set_mode(modes::prbs_check);

    // bit 0 goes to the slice that samples it on the lane, and recording starts with its cycle
    long idle = check_idle_symbols + ((bit0_slice - next_symbol() - check_idle_symbols) % 4 + 4) % 4;
    long bit0 = next_symbol() + idle;
    long record_from = bit0 - bit0_slice;
    if (ripple.supply) {
        if (!ripple.common_mode)
            throw InputError("a rippled check needs the comparators' common-mode trips");
        ripple_on = true;
        ripple_origin = bit0;
        ripple_first_sample = settings.timing.tx_start + tau;
        ripple_ui = settings.timing.ui;
    }
    const long first = settings.warmup_bits, count = settings.counted_bits;
    std::vector<uint8_t> bits = prbs7_bits(settings.seed, static_cast<std::size_t>(first + count + check_tail_bits));
    std::vector<int> stream(static_cast<std::size_t>(idle), 0);
    for (uint8_t bit : bits)
        stream.push_back(symbol_of(bit));
    stream.insert(stream.end(), check_drain_symbols, 0);
    queue(stream);

    while (4 * cycles < record_from)
        step();
    if (4 * cycles != record_from)
        throw InputError("the check run's recording missed the cycle of bit 0");
    driver.start_recording();
    LogicOutputs held = driver.outputs();
    run_until_sent();
    driver.stop_recording();
    bool rippled = ripple_on;
    ripple_on = false;

    CheckRun run{};
    std::vector<uint8_t> decided = driver.decided_bits();
    Alignment alignment = align_latency(bits, decided, first, count);
    run.latency = alignment.latency;
    run.bit_errors = alignment.errors;
    run.bits_compared = count;
    run.checker = driver.checker_counts_within(first + alignment.latency, first + count - 1 + alignment.latency);

    std::vector<double> margins;
    std::vector<long> indices;
    for (long n = first; n < first + count; ++n) {
        auto decision = [&](long m) { return decided[static_cast<std::size_t>(m + alignment.latency)]; };
        double y = level_of_symbol[static_cast<std::size_t>(bit0 + n)];
        int k = selected_comparator(codes.dfe_sum, codes.dfe_diff, decision(n - 1), decision(n - 2));
        int c = levels_per_slice * static_cast<int>((bit0 + n) % slice_count) + k;
        double threshold = blocks.ladder[k];
        double offset = blocks.residual_offset(c, held.trim[c]);
        if (rippled)
            offset += ripple.common_mode->error(c, ripple.supply->folded(settings.timing.tx_start + n * settings.timing.ui + tau).cm_difference);
        double margin = offset_margin(bits[static_cast<std::size_t>(n)], y, threshold, offset);
        double sample_time = settings.timing.tx_start + n * settings.timing.ui + tau;
        run.bits.push_back({n, bits[static_cast<std::size_t>(n)], decision(n), y, threshold, offset, margin, y,
                            sample_time});
        margins.push_back(margin);
        indices.push_back(n);
    }
    run.margin = least_of(margins, indices);
    return run;
}
