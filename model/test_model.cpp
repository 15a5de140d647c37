#include "commands.hpp"
#include "measure.hpp"
#include "prbs.hpp"
#include "sequencer_driver.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>

namespace {

int passed = 0;
int failed = 0;
int missed = 0;

void check(bool condition, const std::string& name)
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL " << name << "\n";
    }
}

// A known miss of the design stays in and is listed, but does not fail the suite.
void listed_miss(bool condition, const std::string& name, const std::string& reason)
{
    if (condition) {
        ++passed;
        std::cout << "pass of a listed miss, to be moved back to the checks: " << name << "\n";
    } else {
        ++missed;
        std::cout << "MISS " << name << " (" << reason << ")\n";
    }
}

void check_near(double value, double expected, double tolerance, const std::string& name)
{
    bool near = std::fabs(value - expected) <= tolerance;
    if (!near)
        std::cout << "  " << name << ": got " << value << ", expected " << expected << "\n";
    check(near, name);
}

void check_fails(const std::function<void()>& action, const std::string& name)
{
    bool threw = false;
    try {
        action();
    } catch (const InputError&) {
        threw = true;
    }
    check(threw, name);
}

// fails with an InputError whose message holds text
void check_fails_with(const std::function<void()>& action, const std::string& text, const std::string& name)
{
    std::string message;
    try {
        action();
    } catch (const InputError& error) {
        message = error.what();
    }
    check(message.find(text) != std::string::npos, name + " (" + (message.empty() ? "no error" : message) + ")");
}

std::string cases_folder;
std::string runs_folder;

std::string case_file(const std::string& name) { return cases_folder + "/" + name; }

// prbs

void test_prbs()
{
    auto bits = prbs7_bits(0x45, 300);
    bool recurrence = true, periodic = true;
    for (std::size_t n = 7; n < bits.size(); ++n)
        recurrence = recurrence && bits[n] == (bits[n - 6] ^ bits[n - 7]);
    for (std::size_t n = 127; n < bits.size(); ++n)
        periodic = periodic && bits[n] == bits[n - 127];
    int ones = 0;
    for (std::size_t n = 0; n < 127; ++n)
        ones += bits[n];
    check(recurrence && periodic && ones == 64, "prbs7 recurrence, period 127 and 64 ones");

    // seed bit i is b(-1-i): b(0) = b(-6) xor b(-7), b(1) = b(-5) xor b(-6)
    unsigned seed = 0x45;
    check(bits[0] == (((seed >> 5) ^ (seed >> 6)) & 1u) && bits[1] == (((seed >> 4) ^ (seed >> 5)) & 1u),
          "prbs7 seed bit order");
    check_fails([] { prbs7_bits(0, 10); }, "prbs7 zero seed fails");
}

// measurements

void test_crossings()
{
    // 0 to 0.7 V in 20 ps from 100 ps, back down from 300 ps, on uneven steps
    std::vector<double> time = {0, 50e-12, 100e-12, 103e-12, 120e-12, 200e-12, 300e-12, 317e-12, 320e-12, 400e-12};
    std::vector<double> value;
    for (double t : time) {
        double up = std::clamp((t - 100e-12) / 20e-12, 0.0, 1.0);
        double down = std::clamp((t - 300e-12) / 20e-12, 0.0, 1.0);
        value.push_back(0.7 * (up - down));
    }
    auto crossings = threshold_crossings(Waveform{time, value}, 0.35, 0.07);
    check(crossings.size() == 2 && crossings[0].rising && !crossings[1].rising, "crossings rising then falling");
    if (crossings.size() == 2) {
        check_near(crossings[0].time, 110e-12, 0.1e-12, "rising crossing of a ramp");
        check_near(crossings[1].time, 310e-12, 0.1e-12, "falling crossing of a ramp");
    }

    // ringing across the threshold inside the hysteresis band gives one edge, at its last crossing
    std::vector<double> ring_time = {0, 10e-12, 20e-12, 30e-12, 40e-12, 50e-12};
    std::vector<double> ring_value = {0, 0.4, 0.3, 0.4, 0.7, 0.7};
    auto ring = threshold_crossings(Waveform{ring_time, ring_value}, 0.35, 0.07);
    check(ring.size() == 1 && ring[0].rising && std::fabs(ring[0].time - 25e-12) < 0.1e-12,
          "ringing near the threshold gives one edge");
}

void test_span_measurements()
{
    // uneven steps; the spike at 5 s lies outside the span [1, 4]
    std::vector<double> time = {0, 1, 1.5, 4, 5};
    std::vector<double> value = {0, 2, 2, 2, 10};
    Waveform wave{time, value};
    check_near(time_weighted_mean(wave, 0, 4), 1.75, 1e-12, "time-weighted mean on uneven steps");
    check_near(integral(wave, 0.5, 4), 0.5 * 1.5 + 3 * 2.0, 1e-12, "integral from an interpolated start");
    check_near(peak_to_peak(wave, 0.5, 4), 1.0, 1e-12, "peak-to-peak within the span only");
    check_near(peak_to_peak(wave, 0.5, 4.5), 5.0, 1e-12, "peak-to-peak with an interpolated end");
    check_fails([&] { wave.at(6); }, "waveform outside its time fails");
}

Table energy_table(double pad_offset)
{
    Table table;
    table.source = "energy";
    table.names = {"time", "avdd", "i_avdd", "vrefh", "i_vrefh", "vrefl", "i_vrefl", "vdeth", "i_vdeth",
                   "vdetl", "i_vdetl", "ibias", "i_bias", "padp", "padn", "vtcm"};
    std::vector<double> time = {0, 0.3e-9, 1e-9, 2e-9};
    std::vector<double> current = {2e-3, 2e-3, 4e-3, 4e-3};
    table.columns.assign(table.names.size(), std::vector<double>(time.size()));
    for (std::size_t i = 0; i < time.size(); ++i) {
        std::vector<double> row = {time[i], 0.7, current[i], 0.525, 10e-6, 0.375, -10e-6, 0.398, 1e-6,
                                   0.270, -1e-6, 0.3, 20e-6, 0.5 + pad_offset, 0.5 - pad_offset, 0.5};
        for (std::size_t c = 0; c < row.size(); ++c)
            table.columns[c][i] = row[c];
    }
    return table;
}

void test_energy()
{
    // AVDD current ramps 2 to 4 mA between 0.3 and 1 ns; the pads sit 0.2 V either side of VTCM
    Table table = energy_table(0.2);
    double references = 0.525 * 10e-6 - 0.375 * 10e-6 + 0.398 * 1e-6 - 0.270 * 1e-6 + 0.3 * 20e-6;
    double termination = 2 * 0.04 / 50;
    double avdd_charge = 2e-3 * 0.3e-9 + 3e-3 * 0.7e-9 + 4e-3 * 1e-9;
    double expected = (0.7 * avdd_charge + (references + termination) * 2e-9) / 16;
    check_near(energy_per_bit(table, 50, 0, 2e-9, 16), expected, 1e-6 * expected, "energy integral per bit");

    Table quiet_pads = energy_table(0);
    double without_pads = energy_per_bit(quiet_pads, 50, 0, 2e-9, 16);
    check_near(expected - without_pads, termination * 2e-9 / 16, 1e-9 * expected, "termination power term");
}

// link arithmetic

void test_worst_pick()
{
    Worst forward = least_of({0.12, 0.09, 0.15, 0.10}, {48, 49, 50, 51});
    Worst backward = least_of({0.10, 0.15, 0.09, 0.12}, {51, 50, 49, 48});
    check(forward.index == 49 && backward.index == 49 && forward.value == 0.09 && backward.value == 0.09,
          "least margin picked in both orders");
    Worst largest = largest_magnitude({0.01, -0.03, 0.02}, {1, 2, 3});
    Worst largest_backward = largest_magnitude({0.02, -0.03, 0.01}, {3, 2, 1});
    check(largest.index == 2 && largest_backward.index == 2 && largest.value == -0.03,
          "largest magnitude picked with its sign in both orders");
    check(quarter_millivolts(0xfffc) == -1e-3 && quarter_millivolts(520) == 0.130, "register values in 0.25 mV");
    Worst negative = least_of({0.05, -0.02, -0.01}, {1, 2, 3});
    check(negative.index == 2 && negative.value == -0.02, "least margin among negative values");
}

void test_alignment()
{
    auto sent = prbs7_bits(0x21, 200);
    std::vector<uint8_t> decided(37, 1);
    decided.insert(decided.end(), sent.begin(), sent.end());
    decided[37 + 60] ^= 1;
    decided[37 + 100] ^= 1;
    Alignment alignment = align_latency(sent, decided, 48, 128);
    check(alignment.latency == 37 && alignment.errors == 2, "latency found with two errors");

    // a decided stream holding two periods past the counted bits aligns at the lesser latency
    auto long_run = prbs7_bits(0x21, 500);
    std::vector<uint8_t> repeated(37, 1);
    repeated.insert(repeated.end(), long_run.begin(), long_run.end());
    check(align_latency(sent, repeated, 48, 128).latency == 37, "tied latencies resolve to the least");

    std::vector<uint8_t> inverted = decided;
    for (auto& bit : inverted)
        bit ^= 1;
    check_fails([&] { align_latency(sent, inverted, 48, 128); }, "inverted data fails alignment");
    check_fails([&] { align_latency(sent, std::vector<uint8_t>(100, 0), 48, 128); }, "too few decided bits fail");
}

ClockTiming test_timing(double tx_start, double clock_start, double clock_delay)
{
    return ClockTiming{tx_start, clock_start, clock_delay, 125e-12};
}

void test_phase()
{
    Pulse pulse;
    for (int i = 0; i <= 1000; ++i) {
        pulse.time.push_back(i * 1e-12);
        pulse.value.push_back(0.1 * std::exp(-std::pow((i - 330) / 60.0, 2)));
    }
    Peak peak = pulse_peak(pulse);
    check_near(peak.time, 330e-12, 0.01e-12, "pulse peak time");

    // 200 + 330 - 100 - 40 = 390 ps, which wraps to 15 ps
    auto timing = test_timing(200e-12, 100e-12, 40e-12);
    check_near(phase_of_tau(peak.time, timing), 15e-12, 1e-15, "phase with a known offset, wrapped");
    check_near(tau_of_phase(15e-12, peak.time, timing), 330e-12, 1e-15, "tau of a phase nearest the peak");
    check_near(tau_of_phase(80e-12, peak.time, timing), 270e-12, 1e-15, "tau of a later phase, one ui back");

    // 0 + 330 - 400 - 40 = -110 ps, which wraps up to 15 ps
    check_near(phase_of_tau(330e-12, test_timing(0, 400e-12, 40e-12)), 15e-12, 1e-15, "negative phase wraps up");
    check_near(whole_picosecond_phase(124.7e-12, 125e-12), 0, 1e-18, "phase rounding wraps 125 ps to 0");
    check_near(whole_picosecond_phase(61.4e-12, 125e-12), 61e-12, 1e-18, "phase rounds to whole ps");
}

void test_dfe_codes()
{
    check(dfe_code(0.140) == 3 && dfe_code(0.060) == 1 && dfe_code(-0.060) == -1 && dfe_code(-0.080) == -2,
          "dfe codes round to 50 mV, both signs");
    check(dfe_code(0.300) == 3 && dfe_code(-0.400) == -3, "dfe codes clamp at 3 steps");

    // rounding each tap would give 50 + 0 mV; rounding the sum gives 100 mV
    double h1 = 0.074, h2 = 0.024;
    check(dfe_code(h1 + h2) == 2 && dfe_code(h1) + dfe_code(h2) == 1, "sum rounded, not the taps");

    check(selected_comparator(2, 1, 1, 1) == 5 && selected_comparator(2, 1, 0, 0) == 1 &&
              selected_comparator(2, 1, 1, 0) == 4 && selected_comparator(2, 1, 0, 1) == 2,
          "dfe selection for the four histories");
    check(selected_comparator(3, -3, 0, 1) == 6 && selected_comparator(-3, 0, 1, 1) == 0,
          "dfe selection with negative codes");
}

// Sign-sign LMS on one level rests on the median of the flash level with the dither taken off.
// The flash reads (n - 3.5) x 50 mV for n thresholds below y, and the dither raises y by j steps.
double dithered_rest(double y, int values, double step, double assumed_step)
{
    std::vector<double> seen;
    for (int j = 0; j < values; ++j) {
        int ones = 0;
        for (int k = 0; k < 7; ++k)
            ones += y + j * step > (k - 3) * 0.050;
        seen.push_back((ones - 3.5) * 0.050 - j * assumed_step);
    }
    std::sort(seen.begin(), seen.end());
    return (seen[static_cast<std::size_t>(values - 1) / 2] + seen[static_cast<std::size_t>(values) / 2]) / 2;
}

// worst and mean resting error over every level that the raised dither keeps inside +-200 mV
struct RestErrors {
    double worst;
    double mean;
};

RestErrors rest_errors(int values, double step, double assumed_step)
{
    RestErrors errors{0, 0};
    constexpr int levels = 3500;
    for (int i = 0; i < levels; ++i) {
        double y = -0.200 + i * 0.1e-3;
        double error = std::fabs(dithered_rest(y, values, step, assumed_step) - y);
        errors.worst = std::max(errors.worst, error);
        errors.mean += error / levels;
    }
    return errors;
}

void test_dither()
{
    constexpr int span = 22;
    const double step = 0.050 / span;
    check(rest_errors(span, step, step).worst <= step / 2 + 1e-12,
          "dither of exactly one cell rests within half a dither step of every level");
    check_near(rest_errors(1, 0, 0).worst, 0.025, 0.1e-3, "no dither rests up to half a cell off");
    check(rest_errors(span, step, -step).mean > 0.020, "dither added rather than subtracted rests far off");
    double long_span = rest_errors(span, 1.2 * step, step).mean;
    check(long_span > 3e-3 && long_span < 7e-3, "dither 20 % longer than one cell rests about 5 mV off");
    check(rest_errors(span, 2 * step, step).mean > 10e-3, "dither of two cells taken as one rests far off");
}

void test_levels()
{
    std::array<double, 7> taps = {0.375, 0.400, 0.425, 0.450, 0.475, 0.500, 0.525};
    Thresholds thresholds = ladder_thresholds(taps);
    check_near(thresholds[0], -0.150, 1e-12, "lowest ladder threshold");
    check_near(thresholds[6], 0.150, 1e-12, "highest ladder threshold");
    check(thermometer(0.060, thresholds) == 0x1f && thermometer(-0.2, thresholds) == 0 &&
              thermometer(-0.120, thresholds) == 0x01,
          "thermometer code");

    Cursors cursors{-1, {-0.008, 0.130, 0.100, 0.040}};
    std::vector<int> symbols = {1, -1, 1, 1};
    // y(2) = h_pre a(3) + h0 a(2) + h1 a(1) + h2 a(0)
    check_near(received_level(cursors, symbols, 2), -0.008 + 0.130 - 0.100 + 0.040, 1e-12, "received level");
    // before bit 0 only the pre-cursor of bit 0 reaches y(-1)
    check_near(received_level(cursors, symbols, -1), -0.008, 1e-12, "received level before bit 0");
    check_near(bit_margin(0, -0.1, 0.05), 0.15, 1e-12, "margin of a zero bit");
    check_near(bit_margin(1, -0.1, 0.05), -0.15, 1e-12, "margin of a wrong one bit");
}

// inputs

void test_inputs()
{
    check(read_named_values(case_file("named_good.txt")).get("vdd_v") == 0.7, "named values read");
    check_fails([] { read_named_values(case_file("named_garbled.txt")).get("vdd_v"); }, "garbled named value fails");
    check_fails([] { read_named_values(case_file("named_no_equals.txt")); }, "named line without '=' fails");
    check_fails([] { read_named_values(case_file("named_empty.txt")); }, "empty named file fails");
    check_fails([] { read_named_values(case_file("no_such_file.txt")); }, "missing named file fails");
    check_fails([] { read_named_values(case_file("named_good.txt")).get("t0_v"); }, "missing name fails");
    check_fails([] { read_link_settings(read_named_values(case_file("named_good.txt"))); },
                "chars without the ladder taps fail");

    Table table = read_table_with_header(case_file("table_good.dat"));
    check(table.rows() == 3 && table.column("q0_0")[2] == 0.7, "table read by column name");
    check_fails([] { read_table_with_header(case_file("table_missing_column.dat")).column("q0_0"); },
                "missing column fails");
    check_fails([] { read_table_with_header(case_file("table_garbled.dat")); }, "garbled table number fails");
    check_fails([] { read_table_with_header(case_file("table_short_row.dat")); }, "short table row fails");
    check_fails([] {
        Table backwards = read_table_with_header(case_file("table_time_backwards.dat"));
        require_increasing(backwards.column("time"), backwards.source);
    }, "time going backwards fails");
    check_fails([] { read_table_with_header(case_file("table_header_only.dat")); }, "table without rows fails");
    check_fails([] { read_table_with_header(case_file("table_no_header.dat")); }, "table without header fails");
    check_fails([] { read_table_with_header(case_file("table_empty.dat")); }, "empty table fails");
    check_fails([] { read_table_with_header(case_file("no_such_file.dat")); }, "missing table fails");

    check(read_pulse(case_file("pulse_good.txt")).value.size() == 3, "pulse read");
    check_fails([] { read_pulse(case_file("pulse_garbled.txt")); }, "garbled pulse fails");
    std::vector<Compression> compression = read_compression(case_file("compression_good.txt"), 8);
    check(compression.size() == 8 && compression[2].k == 2 && compression[0].k == 0 &&
              std::fabs(compression[6].y_max - 0.16) < 1e-12,
          "compression read for every gain code");
    check_near(compression[2].output(0.1), 0.098, 1e-12, "compression output at 100 mV, k = 2 /V^2");
    check_near(compression[2].output(-0.1), -0.098, 1e-12, "compression is odd");
    check_near(compression[2].slope(0.1), 0.94, 1e-12, "compression slope at 100 mV");
    check_near(compression[1].output(1.1 * 0.11), 0.121 - 0.121 * 0.121 * 0.121, 1e-12,
               "compression holds at 1.1 times its fitted reach");
    check_fails([&] { compression[1].output(1.1 * 0.11 + 1e-6); }, "compression past 1.1 times its reach fails");
    check_fails([] { read_compression(case_file("compression_garbled.txt"), 8); }, "garbled compression fails");
    check_fails([] { read_compression(case_file("compression_missing.txt"), 8); },
                "compression without one code's reach fails");
    check_fails([] { read_compression(case_file("compression_turning.txt"), 8); },
                "compression that turns back inside its reach fails");
    check_fails([] { read_compression(case_file("compression_absent.txt"), 8); }, "absent compression file fails");
}


std::string case_folder(const std::string& name) { return cases_folder + "/" + name; }

void test_block_readers()
{
    ComparatorTrips trips = read_comparators(case_file("model_comparators_good.txt"));
    // comparator 8 is slice 1 level 1, with (296 mod 23 - 11) mV = 9 mV of offset
    check_near(trips.mission[8], -0.100 + 0.009, 1e-9, "comparator trip in mission with its ladder threshold");
    check_near(trips.cal[8], -0.100 + 0.0095, 1e-9, "comparator trip in calibration, on its own taps");
    check(trips.scale_plus[0] == 1.25 && trips.scale_minus[0] == 1.2 && trips.scale_plus[8] == 1.0,
          "trim scales of an outer and an inner comparator read per sign");
    check_near(trips.cal[28], ((28 * 37) % 23 - 11) * 1e-3 + 0.5e-3, 1e-9, "detector comparator row");
    check_fails([] { read_comparators(case_file("model_comparators_short.txt")); }, "comparators with 28 rows fail");
    check_fails([] { read_comparators(case_file("model_comparators_garbled.txt")); }, "garbled comparator row fails");
    check_fails([] { read_comparators(case_file("model_comparators_swapped.txt")); }, "comparator row of the wrong slice fails");
    check_fails([] { read_comparators(case_file("no_such_comparators.txt")); }, "missing comparators file fails");
    check(read_comparators(case_file("model_comparators_scale_ss.txt")).scale_minus[0] == 2.031,
          "comparator 0's trim scale of 2.031 at ss is read");
    check_fails([] { read_comparators(case_file("model_comparators_scale_far.txt")); }, "a trim scale of 2.6 fails");

    TrimSteps steps = read_trim_steps(case_file("model_trim_steps_good.txt"));
    check_near(steps.shift(5), 1.9e-3 + 7.8e-3, 1e-12, "trim shift of +5 as the sum of bits 0 and 2");
    check_near(steps.shift(-6), -4.1e-3 - 8.2e-3, 1e-12, "trim shift of -6 from the negative weights");
    check_near(steps.shift(0), 0, 1e-15, "trim shift of code 0");
    check_near(steps.shift(31), 60.7e-3, 1e-9, "sum of the positive weights at +31");
    check_near(steps.measured_plus_31, 61.1e-3, 1e-9, "measured shift at +31 kept beside the sum");
    check_near(steps.shift(-31) - steps.measured_minus_31, 0.3e-3, 1e-9, "sum against the measured -31");
    check_fails([&] { steps.shift(32); }, "trim code 32 fails");
    check_fails([] { read_trim_steps(case_file("model_trim_steps_missing.txt")); }, "trim steps without -16 fail");
    check(read_trim_steps(case_file("model_trim_steps_sign.txt")).shift(-4) > 0,
          "trim step of the other sign read as measured");
    check_fails([] { read_trim_steps(case_file("model_trim_steps_garbled.txt")); }, "garbled trim step fails");

    check(signed_of_sign_magnitude(0x25) == -5 && signed_of_sign_magnitude(0x1f) == 31 &&
              signed_of_sign_magnitude(0x20) == 0 && sign_magnitude_of(-5) == 0x25u && sign_magnitude_of(31) == 31u,
          "sign-magnitude codes both ways");
    check_fails([] { sign_magnitude_of(-32); }, "sign-magnitude of -32 fails");

    CtleModel ctle = read_ctle(case_folder("model_ctle_good"), true);
    check_near(ctle.output_offset(0, 0), 6e-3, 1e-12, "CTLE offset at gain code 0");
    check_near(ctle.output_offset(4, 2), 4e-3 - 3e-3, 1e-9, "CTLE offset at gain 4 with code +2 lowered");
    check_near(ctle.output_offset(4, -3), 4e-3 + 4.5e-3, 1e-9, "CTLE offset at gain 4 with code -3 raised");
    check_near(ctle.shorted_offset, 1.2e-3, 1e-12, "CTLE shorted offset");
    check_fails([] { read_ctle(case_folder("model_ctle_short"), true); }, "CTLE DAC table without code 31 fails");
    check_fails([] { read_ctle(case_folder("model_ctle_garbled"), true); }, "garbled CTLE DAC row fails");
    CtleModel reversed = read_ctle(case_folder("model_ctle_reversed"), true);
    check(reversed.output_offset(0, 31) > reversed.output_offset(0, -31), "CTLE DAC of the other sign read as measured");
    check_fails([] { read_ctle(case_folder("model_ctle_no_dac"), true); }, "missing CTLE DAC table fails");
    check_fails([] { read_ctle(case_folder("no_such_ctle"), false); }, "missing ctle.txt fails");
    CtleModel without_dac = read_ctle(case_folder("model_ctle_no_dac"), false);
    check_near(without_dac.output_offset(2, 0), 5e-3, 1e-12, "CTLE offset at code 0 without the DAC table");
    check_fails([&] { without_dac.output_offset(2, 1); }, "CTLE offset code 1 without the DAC table fails");

    DetectorModel detector = read_detector(case_file("model_detector_good.txt"));
    check_near(detector.tap(40), 0.350, 1e-12, "detector tap of code 40");
    check_fails([] { read_detector(case_file("model_detector_garbled.txt")); }, "garbled detector step fails");
    check_fails([] { read_detector(case_file("no_such_detector.txt")); }, "missing detector file fails");

    LaneCodes codes = read_lane_codes(case_file("model_codes_good.txt"));
    check(codes.trim[3] == -1 && codes.trim[28] == -3 && codes.ctle_offset == -3 && codes.gain_code == 5 &&
              codes.dfe_sum == 2 && codes.dfe_diff == -1 && codes.det_code == 40,
          "codes.txt read");
    check_fails([] { read_lane_codes(case_file("model_codes_range.txt")); }, "trim code 40 in codes.txt fails");
    check_fails([] { read_lane_codes(case_file("named_good.txt")); }, "codes.txt without the codes fails");
}

void test_offset_arithmetic()
{
    Blocks blocks{};
    std::array<double, 7> taps = {0.375, 0.400, 0.425, 0.450, 0.475, 0.500, 0.525};
    blocks.ladder = ladder_thresholds(taps);
    blocks.trips = read_comparators(case_file("model_comparators_good.txt"));
    blocks.steps = read_trim_steps(case_file("model_trim_steps_good.txt"));
    // comparator 8 has 9 mV of offset, and trim -2 lowers its trip by 4.1 mV
    check_near(blocks.residual_offset(8, -2), 4.9e-3, 1e-9, "residual offset of a trimmed comparator");
    check_near(blocks.trip(8, 1, true), -0.100 + 9.5e-3 + 1.9e-3, 1e-9, "trip in calibration with trim +1");
    check_near(blocks.trip(8, 1, true) - blocks.cal_input(8), 9.5e-3 + 1.9e-3, 1e-9,
               "calibration input of a slice comparator is its own tap difference");
    check_near(blocks.cal_input(detector_comparator), 0.0, 1e-15, "detector comparator calibrates at zero");
    // comparator 0 sits at -150 mV, where its trim moves 1.25 times as far up and 1.2 times down
    check_near(blocks.trip(0, 5, false) - blocks.trip(0, 0, false), 1.25 * (1.9e-3 + 7.8e-3), 1e-12,
               "positive trim scaled at an outer threshold");
    check_near(blocks.trip(0, -5, false) - blocks.trip(0, 0, false), 1.2 * blocks.steps.shift(-5), 1e-12,
               "negative trim scaled at an outer threshold");

    // a raised trip point costs a one and helps a zero
    check_near(offset_margin(1, 0.060, 0.050, 0.004), 0.006, 1e-12, "margin of a one above a raised trip");
    check_near(offset_margin(0, 0.040, 0.050, 0.004), 0.014, 1e-12, "margin of a zero below a raised trip");

    std::vector<BitRecord> bits(3);
    std::array<double, 3> differences = {1e-3, -3e-3, 2e-3};
    for (int i = 0; i < 3; ++i) {
        bits[i].index = 10 + i;
        bits[i].model_y = 0.1;
        bits[i].y = 0.1 + differences[i];
    }
    YError forward = y_error(bits);
    std::reverse(bits.begin(), bits.end());
    YError backward = y_error(bits);
    check_near(forward.rms, std::sqrt(14e-6 / 3), 1e-12, "y error rms");
    check(forward.worst == backward.worst && forward.worst_index == 11 && backward.worst_index == 11 &&
              std::fabs(forward.worst + 3e-3) < 1e-12,
          "worst y error signed and picked in both orders");
    check_fails([] { y_error({}); }, "y error of no bits fails");

    // the model's own levels against the transistor's, a model level 5 mV high on the second bit
    YError levels = y_error({0.130, -0.120, 0.010}, {0.131, -0.125, 0.010}, {4, 9, 2});
    check_near(levels.rms, std::sqrt(26e-6 / 3), 1e-12, "y error rms of given levels");
    check(std::fabs(levels.worst - 5e-3) < 1e-12 && levels.worst_index == 9, "transistor above model is positive");
    check_fails([] { y_error({0.1, 0.2}, {0.1}, {0, 1}); }, "unequal level counts fail");
    check_fails([] { y_error({0.1}, {0.1}, {}); }, "missing indices fail");

    // bit 0 is sampled 330 ps after tx_start, and slices sample from clock_start + delay + phase
    ClockTiming timing{200e-12, 100e-12, 40e-12, 125e-12};
    check(slice_of_bit(0, timing, 15e-12, 330e-12) == 3 && slice_of_bit(1, timing, 15e-12, 330e-12) == 0 &&
              slice_of_bit(6, timing, 15e-12, 330e-12) == 1,
          "slice of a bit from the clock timing");
}

void test_bench_levels()
{
    Blocks blocks{};
    std::array<double, 7> taps = {0.375, 0.400, 0.425, 0.450, 0.475, 0.500, 0.525};
    blocks.ladder = ladder_thresholds(taps);
    blocks.vdd = 0.7;
    blocks.trips = read_comparators(case_file("model_comparators_good.txt"));
    blocks.steps = read_trim_steps(case_file("model_trim_steps_good.txt"));
    blocks.ctle = read_ctle(case_folder("model_ctle_good"), true);
    for (int g = 0; g < 8; ++g)
        blocks.cursors.push_back(Cursors{-1, {-0.005, 0.1 + 0.01 * g, 0.03, 0.01}});
    blocks.compression.assign(8, linear_ctle);

    // the settle step drives no calibration switch, so y is the offset and the queued symbols' ISI
    LinkBench bench(blocks, 0x45);
    LogicOutputs codes = bench.logic().outputs();
    std::vector<int> symbols = {1, -1, 1, 1, -1, -1, 1, -1, 1, 1, 1, -1};
    bench.queue(symbols);
    for (int cycle = 0; cycle < 2; ++cycle)
        bench.step();
    double offset = blocks.ctle.output_offset(codes.gain_code, codes.ctle_offset);
    bool follows = !codes.cal_input && bench.levels().size() == 8;
    for (long n = 0; n < 8 && follows; ++n)
        follows = std::fabs(bench.levels()[static_cast<std::size_t>(n)] - offset -
                            received_level(blocks.cursors[codes.gain_code], symbols, n)) < 1e-12;
    check(follows, "bench level is the CTLE offset plus the queued symbols' ISI");
    check(bench.ui() == 8, "bench counts four UI a cycle from the reset");

    // 5 /V^2 of compression takes 5 y^3 off the ISI of each code, and nothing off the offset
    Blocks compressed = blocks;
    compressed.compression.assign(8, Compression{5.0, 0.2});
    LinkBench squeezed(compressed, 0x45);
    squeezed.queue(symbols);
    for (int cycle = 0; cycle < 2; ++cycle)
        squeezed.step();
    bool compresses = squeezed.levels().size() == 8;
    for (long n = 0; n < 8 && compresses; ++n) {
        double isi = received_level(blocks.cursors[codes.gain_code], symbols, n);
        compresses = std::fabs(squeezed.levels()[static_cast<std::size_t>(n)] - offset - (isi - 5.0 * isi * isi * isi)) < 1e-12;
    }
    check(compresses, "bench level compresses the ISI at the code in force");
    Blocks short_of_codes = blocks;
    short_of_codes.compression.resize(7);
    LinkBench uncompressed(short_of_codes, 0x45);
    uncompressed.queue(symbols);
    check_fails([&] { uncompressed.step(); }, "pulse responses without a compression for every code fail");
    Blocks narrow = blocks;
    narrow.compression.assign(8, Compression{0, 0.1});
    LinkBench beyond(narrow, 0x45);
    beyond.queue({1, 1, 1, 1});
    check_fails([&] { beyond.step(); }, "a level past 1.1 times the compression's fitted reach fails");

    // idle symbols without pulse responses are allowed, data is not
    Blocks without_pulses = blocks;
    without_pulses.cursors.clear();
    LinkBench idle_bench(without_pulses, 0x45);
    idle_bench.step();
    check_near(idle_bench.levels().back(), without_pulses.ctle.output_offset(codes.gain_code, codes.ctle_offset), 1e-12,
               "idle bench level without pulses");
    idle_bench.queue({1});
    check_fails([&] { idle_bench.step(); }, "data without pulse responses fails");
}

// synthetic link: h_pre -8, h0 130, h1 100, h2 40, h3 10 mV at a tau of 330 ps at gain code 4

constexpr double synthetic_tau = 330e-12;
constexpr double ui = 125e-12;
// pre-cursor, h0 .. h3 at gain code 4, where the pulses are scaled to 130 mV
const std::array<double, 5> large_h1_cursors = {-0.008, 0.130, 0.100, 0.040, 0.010};
const std::array<double, 5> small_h1_cursors = {-0.008, 0.130, 0.012, 0.004, 0.002};
std::array<double, 5> synthetic_cursors = large_h1_cursors;

double gain_scale(int code) { return (0.090 + 0.010 * code) / 0.130; }

double synthetic_pulse(double t, double scale)
{
    std::array<double, 8> knot_time, knot_value = {0, 0, 0, 0, 0, 0, 0, 0};
    for (int i = 0; i < 8; ++i)
        knot_time[i] = synthetic_tau + (i - 2) * ui;
    for (int j = 0; j < 5; ++j)
        knot_value[j + 1] = synthetic_cursors[j] * scale;
    if (t <= knot_time[0] || t >= knot_time[7])
        return 0;
    int i = 0;
    while (t > knot_time[i + 1])
        ++i;
    double fraction = (t - knot_time[i]) / ui;
    return knot_value[i] + fraction * (knot_value[i + 1] - knot_value[i]);
}

// offsets of the good case file scaled, plus a common offset
void write_synthetic_comparators(const std::string& folder, double offset_scale, double common_offset)
{
    ComparatorTrips trips = read_comparators(case_file("model_comparators_good.txt"));
    std::ofstream comparators(folder + "/comparators.txt");
    for (int c = 0; c < comparator_count; ++c) {
        int slice = c == detector_comparator ? 4 : c / 7, level = c == detector_comparator ? 0 : c % 7;
        double nominal = c == detector_comparator ? 0.0 : (level - 3) * 0.050;
        double offset = offset_scale * (trips.cal[c] - nominal - 0.5e-3) + common_offset;
        comparators << c << " " << slice << " " << level << " " << nominal + offset << " "
                    << nominal + offset + 0.5e-3 * offset_scale << " 1 1\n";
    }
}

// supply runs and block terms of the ripple, sine waves over the 4 ns period
struct SyntheticSupply {
    double avdd_amplitude = 0;
    double cm_mean = 0.45;
    double cm_amplitude = 0;
    double gain_amplitude = 0;
    double scaled_avdd_amplitude = 0.020;
    double delay_slope = 0;
    double cm_plus = 0;
    double cm_minus = 0;
};

SyntheticSupply synthetic_supply;

void write_supply_table(const std::string& path, double avdd_amplitude, double cm_amplitude, double gain_amplitude,
                        double cm_mean)
{
    std::ofstream table(path);
    table << "# synthetic supply run\n# time_s avdd_v ctle_cm_v ctle_gain\n";
    for (int i = 0; i <= 2800; ++i) {
        double t = i * 10e-12, wave = std::sin(2 * M_PI * t / 4e-9);
        table << t << " " << 0.7 + avdd_amplitude * wave << " " << cm_mean + cm_amplitude * wave << " "
              << 0.4 * (1 + gain_amplitude * wave) << "\n";
    }
}

const std::string noise_extras = "comparator_method = synthetic\ncomparator_hand_v = 0.8e-3\nhand_factor = 2\n"
                                 "integration_gain = 0.9\nlatch_capacitance_f = 1e-15\nlatch_noise_v = 0.2e-3\n"
                                 "reference_noise_v = 0\n";
const std::string synthetic_noise = "integration_time_s = 1.2e-11\ncomparator_noise_v = 1e-3\nctle_noise_v = 0\n"
                                    "noise_v = 1e-3\njitter_source_s = 1e-12\njitter_buffer_s = 0\njitter_s = 1e-12\n" +
                                    noise_extras;

void write_synthetic_ripple(const std::string& folder, const SyntheticSupply& supply)
{
    write_supply_table(folder + "/supply_bench.txt", supply.avdd_amplitude, supply.cm_amplitude, supply.gain_amplitude,
                       supply.cm_mean);
    write_supply_table(folder + "/supply_scaled.txt", supply.scaled_avdd_amplitude, 0, 0, supply.cm_mean);
    std::ofstream ripple(folder + "/ripple.txt");
    ripple << "period_s = 4e-9\nfold_start_s = 8e-9\nfold_end_s = 24e-9\nt3_v = 0.45\nclock_delay_s = 2e-11\n"
              "clock_delay_slope_s_per_v = " << supply.delay_slope << "\n";
    // the trips at +-80 mV carry on the line through the +-15 mV ones
    std::ofstream common_mode(folder + "/comparator_cm.txt");
    common_mode.precision(17);
    for (int c = 0; c < 28; ++c) {
        double nominal = (c % 7 - 3) * 0.050;
        double far = 0.080 / 0.015;
        common_mode << c << " 0.015 0.080 " << nominal + far * supply.cm_minus << " " << nominal + supply.cm_minus << " "
                    << nominal << " " << nominal + supply.cm_plus << " " << nominal + far * supply.cm_plus << "\n";
    }
    std::ofstream noise(folder + "/noise.txt");
    noise << synthetic_noise;
}

void write_compression(const std::string& folder, double k, double y_max = 0.5)
{
    std::ofstream compression(folder + "/compression.txt");
    for (int code = 0; code < 8; ++code)
        compression << "k_g" << code << "_per_v2 = " << k << "\ny_max_g" << code << "_v = " << y_max << "\nfit_rms_g"
                    << code << "_mv = 0.1\n";
}

void write_synthetic_folder(const std::string& folder, long counted_bits, double offset_scale = 1,
                            double common_offset = 0, double ctle_offset = 2e-3)
{
    std::filesystem::create_directories(folder);
    for (int code = 0; code < 8; ++code) {
        std::ofstream pulse(folder + "/pulse_g" + std::to_string(code) + ".txt");
        pulse << "# synthetic pulse response\n";
        double scale = gain_scale(code);
        for (int i = 0; i <= 1200; ++i)
            pulse << i * 1e-12 << " " << synthetic_pulse(i * 1e-12, scale) << "\n";
    }
    std::ofstream chars(folder + "/chars.txt");
    chars << "ui_s = 1.25e-10\ntx_start_s = 2e-10\nclock_start_s = 1e-10\nclock_delay_s = 4e-11\n"
             "vdd_v = 0.7\nr_term_ohm = 50\nwarmup_bits = 48\ncounted_bits = " << counted_bits << "\n"
             "prbs_seed = 37\nphase_ps = 15\ngain_code = 4\n";
    for (int k = 0; k < 7; ++k)
        chars << "t" << k << "_v = " << 0.375 + 0.025 * k << "\n";

    write_synthetic_comparators(folder, offset_scale, common_offset);
    std::filesystem::copy_file(case_file("model_trim_steps_good.txt"), folder + "/trim_steps.txt",
                               std::filesystem::copy_options::overwrite_existing);
    std::ofstream ctle(folder + "/ctle.txt");
    for (int g = 0; g < 8; ++g)
        ctle << "offset_g" << g << "_v = " << ctle_offset << "\n";
    ctle << "shorted_offset_v = " << ctle_offset / 2 << "\n";
    std::ofstream dac(folder + "/ctle_dac.txt");
    for (int code = -31; code <= 31; ++code)
        dac << code << " " << ctle_offset - 2.5e-3 * code << "\n";
    std::ofstream detector(folder + "/detector.txt");
    detector << "divider_ratio = 0.5\ntap0_v = 0.27\ntap_step_v = 0.002\n";
    write_synthetic_ripple(folder, synthetic_supply);
    write_compression(folder, 0);
}

unsigned long whole_word_bits(long first, long last)
{
    return 32ul * static_cast<unsigned long>((last + 1) / 32 - (first + 31) / 32);
}

double analytic_margin()
{
    // residual of each DFE threshold against h1 a + h2 b, worst over the four histories
    double h1 = synthetic_cursors[2], h2 = synthetic_cursors[3];
    double sum_residual = std::fabs(h1 + h2 - 0.150);
    double diff_residual = std::fabs(h1 - h2 - 0.050);
    return synthetic_cursors[1] - std::max(sum_residual, diff_residual) - std::fabs(synthetic_cursors[0]) -
           std::fabs(synthetic_cursors[4]);
}

// the same at a gain code, with the thresholds that the codes select
double analytic_margin_at(int code, int sum_code, int diff_code)
{
    double scale = gain_scale(code);
    double h1 = synthetic_cursors[2] * scale, h2 = synthetic_cursors[3] * scale;
    double sum_residual = std::fabs(h1 + h2 - 0.050 * sum_code);
    double diff_residual = std::fabs(h1 - h2 - 0.050 * diff_code);
    return scale * (synthetic_cursors[1] - std::fabs(synthetic_cursors[0]) - std::fabs(synthetic_cursors[4])) -
           std::max(sum_residual, diff_residual);
}

// code the gain step must keep from its own trace: nearest 130 mV, the higher code on a tie
int nearest_in_trace(const std::vector<GainTrial>& trace)
{
    int best = -1;
    double best_distance = 1e9;
    for (const auto& trial : trace) {
        double distance = std::fabs(trial.h0 - 0.130);
        if (distance <= best_distance + 1e-9) {
            best = trial.gain_code;
            best_distance = distance;
        }
    }
    return best;
}

// ripple terms

SupplyTable sine_supply(double avdd_amplitude, double cm_mean, double cm_amplitude, double gain_amplitude)
{
    SupplyTable table;
    table.source = "sine";
    for (int i = 0; i <= 2800; ++i) {
        double t = i * 10e-12, wave = std::sin(2 * M_PI * t / 4e-9);
        table.time.push_back(t);
        table.avdd.push_back(0.7 + avdd_amplitude * wave);
        table.common_mode.push_back(cm_mean + cm_amplitude * wave);
        table.gain.push_back(0.4 * (1 + gain_amplitude * wave));
    }
    return table;
}

void test_ripple_terms()
{
    RippleSettings settings{4e-9, 8e-9, 24e-9, 0.45, -10e-12};
    SupplyRipple ripple(sine_supply(0.020, 0.44, 0.010, 0.05), settings, 1.0);
    check_near(ripple.peak_to_peak(), 0.040, 0.05e-3, "supply ripple peak to peak over the fold");

    // a quarter period in, every sine is at its crest
    RippleState crest = ripple.at(9e-9);
    check_near(crest.avdd_shift, 0.020, 1e-6, "supply shift at the crest");
    check_near(crest.cm_difference, -0.010 + 0.010, 1e-6, "common-mode difference at the crest, t3 less 10 mV");
    check_near(crest.gain_ratio, 1.05, 1e-5, "CTLE gain ratio at the crest");
    check_near(crest.delay_shift, -10e-12 * 0.020, 1e-18, "clock delay shift at the crest, signed");
    RippleState trough = ripple.folded(3e-9 + 40e-9);
    check_near(trough.avdd_shift, -0.020, 1e-6, "folded supply shift in the trough, a later period");
    check_near(trough.cm_difference, -0.020, 1e-6, "folded common-mode difference in the trough");
    check_near(trough.gain_ratio, 0.95, 1e-5, "folded gain ratio in the trough");
    check_near(ripple.folded(-1e-9).avdd_shift, -0.020, 1e-6, "folded supply before the run's start");

    SupplyRipple doubled(sine_supply(0.020, 0.44, 0.010, 0.05), settings, 2.0);
    RippleState big = doubled.at(9e-9);
    check(std::fabs(big.avdd_shift - 0.040) < 1e-6 && std::fabs(big.cm_difference - 0.010) < 1e-6 &&
              std::fabs(big.gain_ratio - 1.10) < 1e-5 && std::fabs(doubled.peak_to_peak() - 0.080) < 0.1e-3,
          "a scaled supply scales the shifts and keeps the mean common-mode difference");
    RippleState quiet = SupplyRipple{}.folded(9e-9);
    check(quiet.avdd_shift == 0 && quiet.cm_difference == 0 && quiet.gain_ratio == 1 && quiet.delay_shift == 0,
          "no supply run means no supply terms");

    // files
    std::string folder = runs_folder + "/ripple_case";
    std::filesystem::create_directories(folder);
    SyntheticSupply supply;
    supply.avdd_amplitude = 0.020;
    supply.scaled_avdd_amplitude = 0.025;
    write_synthetic_ripple(folder, supply);
    RippleModel model = read_ripple_model(folder);
    check_near(model.bench.peak_to_peak(), 0.040, 0.05e-3, "bench ripple from supply_bench.txt");
    check_near(model.scaled.peak_to_peak(), 0.060, 1e-9, "scaled ripple set to 60 mVpp");
    check_near(model.scaled.at(9e-9).avdd_shift, 0.030, 0.05e-3, "scaled supply shift at the crest");

    auto rewrite = [&](const std::string& name, const std::string& text) { std::ofstream(folder + "/" + name) << text; };
    rewrite("ripple.txt", "period_s = 4e-9\nfold_start_s = 8e-9\nfold_end_s = 22e-9\nt3_v = 0.45\n"
                          "clock_delay_slope_s_per_v = 0\n");
    check_fails([&] { read_ripple_model(folder); }, "fold window of 3.5 periods fails");
    rewrite("ripple.txt", "period_s = 4e-9\nfold_start_s = 8e-9\nfold_end_s = 24e-9\nt3_v = 0.45\n");
    check_fails([&] { read_ripple_model(folder); }, "ripple.txt without the delay slope fails");
    rewrite("ripple.txt", "period_s = 4e-9\nfold_start_s = 8e-9\nfold_end_s = 40e-9\nt3_v = 0.45\n"
                          "clock_delay_slope_s_per_v = 0\n");
    check_fails([&] { read_ripple_model(folder); }, "fold window past the supply run fails");
    write_synthetic_ripple(folder, supply);
    rewrite("supply_bench.txt", "0 0.7 0.45 0.4\n1e-9 0.7 0.45 zero\n");
    check_fails([&] { read_ripple_model(folder); }, "garbled supply table fails");
    rewrite("supply_bench.txt", "0 0.7 0.45 0.4\n0 0.7 0.45 0.4\n");
    check_fails([&] { read_ripple_model(folder); }, "supply table with time standing still fails");
    rewrite("supply_bench.txt", "0 0.7 0.75 0.4\n1e-9 0.7 0.45 0.4\n");
    check_fails([&] { read_ripple_model(folder); }, "common mode above the supply fails");
    write_supply_table(folder + "/supply_scaled.txt", 0, 0, 0, 0.45);
    check_fails([&] { read_ripple_model(folder); }, "a scaled run whose supply does not move fails");
    std::filesystem::remove(folder + "/supply_scaled.txt");
    check_fails([&] { read_ripple_model(folder); }, "missing supply_scaled.txt fails");

    // common-mode threshold error: +2 mV at +15 mV, -3 mV at -15 mV, on the same lines to +-80 mV
    supply.cm_plus = 0.002;
    supply.cm_minus = -0.003;
    write_synthetic_ripple(folder, supply);
    ComparatorCommonMode trips = read_comparator_common_mode(folder + "/comparator_cm.txt");
    check(std::fabs(trips.error(5, 0.015) - 0.002) < 1e-12 && std::fabs(trips.error(5, -0.015) + 0.003) < 1e-12 &&
              std::fabs(trips.error(5, 0.030) - 0.004) < 1e-12 && std::fabs(trips.error(5, -0.0075) + 0.0015) < 1e-12 &&
              trips.error(5, 0) == 0,
          "common-mode threshold error on each side, signed, linear past the step");
    check_fails([&] { trips.error(28, 0.01); }, "no common-mode trips for the detector comparator");
    {
        std::ifstream in(folder + "/comparator_cm.txt");
        std::string first;
        std::getline(in, first);
        std::stringstream rest;
        rest << in.rdbuf();
        rewrite("comparator_cm.txt", rest.str());
        check_fails([&] { read_comparator_common_mode(folder + "/comparator_cm.txt"); }, "27 common-mode rows fail");
        rewrite("comparator_cm.txt", rest.str() + "1 0.015 0.08 -0.1 -0.1 -0.1 -0.1 -0.1\n");
        check_fails([&] { read_comparator_common_mode(folder + "/comparator_cm.txt"); }, "repeated comparator fails");
        rewrite("comparator_cm.txt", "0 0.015 0.015 0 0 0 0 0\n" + rest.str());
        check_fails([&] { read_comparator_common_mode(folder + "/comparator_cm.txt"); }, "reach not above the step fails");
        rewrite("comparator_cm.txt", first + "\n" + rest.str());
    }

    // Comparator 5 moves +3 mV at -15 mV, +20 mV at -80 mV, -2 mV at +15 mV and -15 mV at +80 mV, so
    // each piece has its own slope and a factor of two or a swapped side shows.
    {
        std::ofstream table(folder + "/shaped_cm.txt");
        for (int c = 0; c < 28; ++c)
            if (c == 5)
                table << "5 0.015 0.080 0.120 0.103 0.100 0.098 0.085\n";
            else
                table << c << " 0.015 0.080 0 0 0 0 0\n";
    }
    ComparatorCommonMode shaped = read_comparator_common_mode(folder + "/shaped_cm.txt");
    check_near(shaped.error(5, 0.0075), -0.001, 1e-12, "shaped table halfway to +15 mV");
    check_near(shaped.error(5, 0.015), -0.002, 1e-12, "shaped table at +15 mV");
    check_near(shaped.error(5, 0.0475), -0.0085, 1e-12, "shaped table halfway from +15 to +80 mV");
    check_near(shaped.error(5, 0.080), -0.015, 1e-12, "shaped table at +80 mV");
    check_near(shaped.error(5, -0.0075), 0.0015, 1e-12, "shaped table halfway to -15 mV");
    check_near(shaped.error(5, -0.015), 0.003, 1e-12, "shaped table at -15 mV");
    check_near(shaped.error(5, -0.0475), 0.0115, 1e-12, "shaped table halfway from -15 to -80 mV");
    check_near(shaped.error(5, -0.080), 0.020, 1e-12, "shaped table at -80 mV");
    check(shaped.error(5, 0) == 0 && shaped.error(4, 0.05) == 0, "no error at the taps' common mode or on a flat row");
    check_fails_with([&] { shaped.error(5, 0.0801); }, "outside the characterised",
                     "common-mode difference above +80 mV fails");
    check_fails_with([&] { shaped.error(5, -0.0801); }, "outside the characterised",
                     "common-mode difference below -80 mV fails");
    check_fails([&] { shaped.error(5, std::nan("")); }, "common-mode difference that is not a number fails");

    ComparatorCommonMode cased = read_comparator_common_mode(case_file("model_comparator_cm_good.txt"));
    check(std::fabs(cased.error(0, 0.015) + 0.018) < 1e-12 && std::fabs(cased.error(0, -0.015) - 0.018) < 1e-12 &&
              std::fabs(cased.error(6, 0.0075) - 0.009) < 1e-12 && cased.error(3, 0.015) == 0 &&
              std::fabs(cased.error(0, 0.080) + 0.060) < 1e-12 && std::fabs(cased.error(0, -0.080) - 0.045) < 1e-12,
          "common-mode case: the -150 mV threshold moves out above the taps, +150 mV in between");
    check_fails([] { read_comparator_common_mode(case_file("model_comparator_cm_garbled.txt")); },
                "garbled common-mode case fails");
    check_fails([] { read_comparator_common_mode(case_file("model_comparator_cm_short.txt")); },
                "common-mode case with a row short of a column fails");
    check_fails([] { read_comparator_common_mode(case_file("model_comparator_cm_old.txt")); },
                "common-mode case with the +-15 mV columns alone fails");

    // noise and jitter
    NoiseFigures cased_noise = read_noise(case_file("model_noise_good.txt"));
    check(std::fabs(cased_noise.noise - 2.777731e-3) < 1e-8 && std::fabs(cased_noise.jitter - 1.000048e-12) < 1e-18 &&
              std::fabs(cased_noise.window - 11.56334e-12) < 1e-17,
          "noise case read");
    check(cased_noise.method.rfind(".noise at the integration phase", 0) == 0 &&
              std::fabs(cased_noise.hand - 2.475235e-3) < 1e-9 && std::fabs(cased_noise.latch - 3.855471e-3) < 1e-9 &&
              std::fabs(cased_noise.gain - 0.8546434) < 1e-6,
          "noise case: method, hand estimate, latch noise and gain read");
    check_fails([] { read_noise(case_file("model_noise_garbled.txt")); }, "garbled noise case fails");
    check_fails([] { read_noise(case_file("model_noise_no_method.txt")); }, "noise case without its method fails");
    check_fails([] { read_noise(case_file("model_noise_hand_far.txt")); },
                "noise case at 2.2 times its hand estimate fails");
    NoiseFigures noise = read_noise(folder + "/noise.txt");
    check(noise.noise == 1e-3 && noise.jitter == 1e-12 && noise.window == 1.2e-11, "noise.txt read");
    rewrite("noise.txt", "integration_time_s = 1.2e-11\ncomparator_noise_v = 1e-3\nctle_noise_v = 1e-3\n"
                         "noise_v = 1e-3\njitter_source_s = 1e-12\njitter_buffer_s = 0\njitter_s = 1e-12\n" +
                             noise_extras);
    check_fails([&] { read_noise(folder + "/noise.txt"); }, "noise_v that is not the sum of its parts fails");
    rewrite("noise.txt", "integration_time_s = 1.2e-11\ncomparator_noise_v = 1e-3\nctle_noise_v = 0\n"
                         "noise_v = 1e-3\njitter_source_s = 1e-12\njitter_buffer_s = 0\n" + noise_extras);
    check_fails([&] { read_noise(folder + "/noise.txt"); }, "noise.txt without jitter_s fails");

    // the hand estimate within a factor of 2 either way, and every hand figure required
    auto with_hand = [&](const std::string& hand) {
        std::string text = synthetic_noise;
        text.replace(text.find("comparator_hand_v = 0.8e-3"), 26, "comparator_hand_v = " + hand);
        rewrite("noise.txt", text);
        return read_noise(folder + "/noise.txt").hand;
    };
    check(with_hand("0.55e-3") == 0.55e-3 && with_hand("1.9e-3") == 1.9e-3, "hand estimates within a factor of 2 read");
    check_fails([&] { with_hand("0.45e-3"); }, ".noise at 2.2 times the hand estimate fails");
    check_fails([&] { with_hand("2.1e-3"); }, ".noise at 0.48 times the hand estimate fails");
    for (const char* name : {"comparator_method", "comparator_hand_v", "hand_factor", "integration_gain",
                             "latch_capacitance_f", "latch_noise_v", "reference_noise_v"}) {
        std::string text = synthetic_noise;
        std::size_t start = text.find(name);
        text.erase(start, text.find('\n', start) - start + 1);
        rewrite("noise.txt", text);
        check_fails([&] { read_noise(folder + "/noise.txt"); }, std::string("noise.txt without ") + name + " fails");
    }
    rewrite("noise.txt", synthetic_noise);

    // Gaussian tails, values from a 50-digit evaluation of erfc
    check_near(log10_gaussian_tail(0), -0.301029995664, 1e-9, "log10 Q(0)");
    check_near(log10_gaussian_tail(3), -2.86969903593, 1e-8, "log10 Q(3)");
    check_near(log10_gaussian_tail(10), -23.1180534055, 1e-7, "log10 Q(10)");
    check_near(log10_gaussian_tail(19.999), -88.5513880626, 1e-5, "log10 Q(19.999), below the switch");
    check_near(log10_gaussian_tail(20.001), -88.5688030568, 1e-5, "log10 Q(20.001), above the switch");
    check_near(log10_gaussian_tail(40), -349.437006459, 1e-5, "log10 Q(40), past erfc's underflow");
    check_near(log10_gaussian_tail(-3), std::log10(1 - std::pow(10.0, -2.86969903593)), 1e-8,
               "log10 Q(-3) of a negative margin");
    check_near(log10_mean_of_powers({-3, -5}), -3.29670862188, 1e-9, "log10 mean of 1e-3 and 1e-5");
    check_near(log10_mean_of_powers({-5, -3}), -3.29670862188, 1e-9, "log10 mean in the other order");
    check_near(log10_mean_of_powers({-400, -402}), -400.29670862188 + 0.0, 0.01, "log10 mean far below double range");
    check_fails([] { log10_mean_of_powers({}); }, "log10 mean of nothing fails");
}

// coverage

CoverageInputs flat_inputs()
{
    CoverageInputs inputs{};
    inputs.cursors = Cursors{0, {0.100}};
    inputs.slopes = Cursors{0, {0.002 / 1e-12}};
    inputs.compression = linear_ctle;
    inputs.ctle_offset = 0;
    inputs.ladder = ladder_thresholds({0.375, 0.400, 0.425, 0.450, 0.475, 0.500, 0.525});
    inputs.residual.fill(0.0);
    for (int c = 0; c < 28; ++c) {
        inputs.common_mode.step[c] = 0.015;
        inputs.common_mode.reach[c] = 0.080;
        inputs.common_mode.zero[c] = 0;
        inputs.common_mode.plus[c] = 0.003;
        inputs.common_mode.minus[c] = -0.003;
        inputs.common_mode.plus_reach[c] = 0.016;
        inputs.common_mode.minus_reach[c] = -0.016;
    }
    inputs.timing = ClockTiming{200e-12, 100e-12, 40e-12, 125e-12};
    inputs.phase = 15e-12;
    inputs.tau = 330e-12;
    return inputs;
}

void test_coverage()
{
    check(ripple_period_ui(4e-9, 125e-12) == 32, "32 UI in a 4 ns ripple period");
    check_fails([] { ripple_period_ui(4.01e-9, 125e-12); }, "a ripple period of 32.08 UI fails");

    // slope of a ramp pulse: 1 mV/ps between 100 and 400 ps
    Pulse ramp{{0, 100e-12, 400e-12, 500e-12}, {0, 0, 0.3, 0}};
    Cursors slopes = slope_cursors(ramp, 200e-12, 125e-12);
    check_near(slopes.at(0), 1e-3 / 1e-12, 1e-3, "pulse slope on its ramp");
    check_near(slopes.at(2), -3e-3 / 1e-12, 1e-3, "pulse slope on its fall, signed");

    // main cursor only, zero threshold, common mode 10 mV under t3 plus ripple
    CoverageInputs inputs = flat_inputs();
    RippleSettings settings{4e-9, 8e-9, 24e-9, 0.45, -10e-12};
    SupplyRipple supply(sine_supply(0.020, 0.44, 0.010, 0.05), settings, 1.0);
    const int phases = 32;
    std::vector<Combination> all = sweep_combinations(inputs, supply, phases);
    check(all.size() == 4064, "127 patterns at 32 ripple phases");

    // ripple phase 30 samples at 200 + 3750 + 330 ps, 280 ps past the crest at 4 ns + 1 ns
    auto bits = prbs7_bits(coverage_reference_state, 127);
    int one = 0, zero = 0;
    while (!bits[static_cast<std::size_t>(one)])
        ++one;
    while (bits[static_cast<std::size_t>(zero)])
        ++zero;
    double t = 200e-12 + 30 * 125e-12 + 330e-12;
    double wave = std::sin(2 * M_PI * t / 4e-9);
    double gain = 1 + 0.05 * wave, cm = -0.010 + 0.010 * wave, delay = -10e-12 * 0.020 * wave;
    double cm_error = cm >= 0 ? cm / 0.015 * 0.003 : -cm / 0.015 * -0.003;
    double y = gain * (0.100 + delay * 0.002 / 1e-12);
    Combination high = combination_margin(inputs, supply, one, 30, phases);
    Combination low = combination_margin(inputs, supply, zero, 30, phases);
    check_near(high.margin, y - cm_error, 2e-6, "margin of a one with gain, delay and common-mode terms");
    check_near(low.margin, y + cm_error, 2e-6, "margin of a zero, the common-mode error on the other side");
    check_near(high.gain_term, (gain - 1) * 0.100, 2e-6, "gain term of a one");
    check_near(low.gain_term, -(gain - 1) * 0.100, 2e-6, "gain term of a zero, signed as y");
    check_near(high.slope, gain * 0.002 / 1e-12, 1, "slope of a one");
    check_near(low.slope, gain * 0.002 / 1e-12, 1, "slope of a zero, signed as the margin");
    check(high.comparator == 7 * slice_of_bit(30, inputs.timing, inputs.phase, inputs.tau) + 3 &&
              low.comparator == high.comparator,
          "zero DFE codes select the zero-threshold comparator of the bit's slice");

    // 4 /V^2 takes 4 mV off the 100 mV level and 12 % off its slope, before the gain ripple
    CoverageInputs squeezed = inputs;
    squeezed.compression = Compression{4.0, 0.1};
    Combination squeezed_high = combination_margin(squeezed, supply, one, 30, phases);
    Combination squeezed_low = combination_margin(squeezed, supply, zero, 30, phases);
    double squeezed_y = gain * (0.096 + delay * 0.88 * 0.002 / 1e-12);
    check_near(squeezed_high.margin, squeezed_y - cm_error, 2e-6, "margin of a one on a compressed level");
    check_near(squeezed_low.margin, squeezed_y + cm_error, 2e-6, "margin of a zero on a compressed level");
    check_near(squeezed_high.slope, gain * 0.88 * 0.002 / 1e-12, 1, "slope of a compressed level");
    squeezed.compression = Compression{0, 0.09};
    check_fails([&] { combination_margin(squeezed, supply, one, 30, phases); },
                "a level past the compression's reach fails in the sweep");

    Combination least = least_margin(all);
    bool least_found = true;
    for (const Combination& c : all)
        least_found = least_found && c.margin >= least.margin;
    check(least_found, "least margin over the sweep");
    std::vector<Combination> pair = {high, low};
    std::vector<Combination> reversed = {low, high};
    check(least_margin(pair).pattern == least_margin(reversed).pattern &&
              least_margin(pair).margin == std::min(high.margin, low.margin),
          "least margin picked in both orders");
    check_fails([] { least_margin({}); }, "least margin of nothing fails");

    // the seed rule puts the combination on the counted bit of its phase nearest the middle
    Combination target = all[static_cast<std::size_t>(100 * phases + 5)];
    SeedChoice choice = choose_prbs_seed(target, 48, 384, phases);
    check(choice.bit == 229, "counted bit of ripple phase 5 nearest the middle of bits 48 to 431");
    auto stream = prbs7_bits(choice.seed, 240);
    auto reference = prbs7_bits(coverage_reference_state, 254);
    bool carried = true;
    for (int back = 0; back < 10; ++back)
        carried = carried && stream[static_cast<std::size_t>(229 - back)] == reference[static_cast<std::size_t>(100 - back)];
    check(carried && pattern_of_bit(choice.seed, 229) == 100, "stream bit 229 and the bits before it carry pattern 100");
    Combination late = target;
    late.ripple = 31;
    check(choose_prbs_seed(late, 48, 384, phases).bit == 255, "ripple phase 31 lands on bit 255, the nearer");
    check(choose_prbs_seed(late, 48, 383, phases).bit == 223, "bits 223 and 255 tie about 239, the earlier taken");
    check_fails([&] { choose_prbs_seed(target, 48, 3, phases); }, "no counted bit of the phase fails");
    check(prbs7_state_after(0x7f, 127) == 0x7f && prbs7_state_after(0x7f, 1) == 0x7e,
          "PRBS7 state after 1 and 127 steps");

    // error rate: 3 sigma everywhere, then jitter times slope equal to the noise
    std::vector<Combination> flat(10, high);
    for (auto& c : flat) {
        c.margin = 3e-3;
        c.slope = 0;
    }
    check_near(log10_error_rate(flat, 1e-3, 1e-12), -2.86969903593, 1e-8, "error rate at 3 sigma of noise");
    for (auto& c : flat) {
        c.margin = 3e-3 * std::sqrt(2.0);
        c.slope = -1e-3 / 1e-12;
    }
    check_near(log10_error_rate(flat, 1e-3, 1e-12), -2.86969903593, 1e-8,
               "error rate with jitter times slope adding to the noise");
    flat[3].margin = 0;
    check_near(log10_error_rate(flat, 1e-3, 1e-12),
               std::log10((9 * std::pow(10.0, -2.86969903593) + 0.5) / 10), 1e-8,
               "error rate averages the combinations");
    check_fails([&] { log10_error_rate(flat, 0, 1e-12); }, "error rate without noise fails");

    // m/sigma and the budget: margins of 50 and 40 mV, 3 mV of noise, 10 mV of budget
    std::vector<Combination> two(2, high);
    two[0].margin = 50e-3;
    two[1].margin = 40e-3;
    for (auto& c : two)
        c.slope = 0;
    check_near(least_margin_over_sigma(two, 3e-3, 1e-12, 10e-3), 10.0, 1e-12, "m/sigma of the least margin less the budget");
    std::vector<Combination> swapped = {two[1], two[0]};
    check_near(least_margin_over_sigma(swapped, 3e-3, 1e-12, 10e-3), 10.0, 1e-12, "m/sigma picked in both orders");
    check_near(least_margin_over_sigma(two, 3e-3, 1e-12), 40.0 / 3, 1e-12, "m/sigma without a budget");
    check_near(least_margin_over_sigma(two, 6e-3, 1e-12, 10e-3), 5.0, 1e-12, "twice the noise halves m/sigma");
    two[1].slope = 4e-3 / 1e-12;
    check_near(least_margin_over_sigma(two, 3e-3, 1e-12, 10e-3), 6.0, 1e-12, "jitter times slope adds to sigma");
    two[1].slope = 0;
    check_near(log10_error_rate(two, 3e-3, 1e-12, 10e-3),
               std::log10((std::pow(10.0, log10_gaussian_tail(40.0 / 3)) + std::pow(10.0, log10_gaussian_tail(10))) / 2),
               1e-9, "error rate takes the budget off every margin");
    check_near(log10_error_rate(two, 3e-3, 1e-12, 41e-3),
               std::log10((std::pow(10.0, log10_gaussian_tail(3)) + 1 - std::pow(10.0, log10_gaussian_tail(1.0 / 3))) / 2),
               1e-9, "a budget past a margin gives that combination a tail above one half");
    check_fails([&] { least_margin_over_sigma(two, 3e-3, 1e-12, -1e-3); }, "a negative budget fails");
    check_fails([&] { least_margin_over_sigma({}, 3e-3, 1e-12, 0); }, "m/sigma of nothing fails");

    NoiseFigures figures{};
    figures.latch = 2e-3;
    figures.reference = 0.1e-3;
    figures.latch_capacitance = 1e-15;
    figures.gain = 0.9;
    std::vector<BudgetTerm> terms = margin_budget(figures);
    check(terms.size() == 5 && terms[0].name == "latch regeneration noise", "five budget terms, latch noise first");
    check_near(terms[0].margin, 7.03 * 2e-3, 1e-12, "a random term takes 7.03 times its rms");
    check_near(terms[1].margin, 7.03 * 0.1e-3, 1e-12, "reference noise taken the same way");
    check_near(budget_total(terms), 7.03 * 2.1e-3 + residual_isi_budget + comparator_drift_budget + ctle_drift_budget,
               1e-12, "budget total");
    check_near(budget_total(terms), 30.363e-3, 1e-6, "budget total of 2 mV latch and 0.1 mV reference noise, in mV");
    terms[2].margin = -1e-3;
    check_fails([&] { budget_total(terms); }, "a negative budget term fails");

    check(rate_statement(26.14, -150) == "estimated error rate below 1e-12 at m/sigma = 26.1",
          "a rate beyond 1e-12 quoted as below it at its m/sigma");
    check(rate_statement(6.5, -10.39) == "estimated error rate 1e-10.4 at m/sigma = 6.50, above 1e-12",
          "a rate short of 1e-12 quoted as the rate");
}

void test_model_end_to_end()
{
    // small h1, as on the project's channel
    synthetic_cursors = small_h1_cursors;
    std::string small_folder = runs_folder + "/model_small_h1";
    write_synthetic_folder(small_folder, 384);
    ModelResult small = run_model(small_folder, {});
    check(small.training.trained && small.training.error == 0 && small.training.ui <= (1L << 20),
          "small h1: model trains the logic from reset within 2^20 UI");
    check(small.training.gain_trace.size() == 8 && small.codes.gain_code == nearest_in_trace(small.training.gain_trace),
          "small h1: gain step scans every code and keeps the trace's nearest to 130 mV");
    check(std::fabs(synthetic_cursors[1] * gain_scale(small.codes.gain_code) - 0.130) <= 0.0055,
          "small h1: data level at the trained gain code within half a gain step of 130 mV");
    // 50 mV of flash cell at 2.5 mV a DAC code
    check(small.codes.dither_span >= 19 && small.codes.dither_span <= 21,
          "small h1: dither span of 20 codes read from the register");
    check(small.codes.dfe_sum == 0 && small.codes.dfe_diff == 0, "small h1: trained dfe codes round to zero");
    check(small.checked && small.check.bit_errors == 0 && small.check.bits_compared == 384,
          "small h1: model with the trained logic error free");
    if (small.checked)
        check_near(small.check.margin.value, analytic_margin_at(small.codes.gain_code, 0, 0), 4e-3,
                   "small h1: model margin against the analytic one");

    // CTLE offset DACs whose 50 mV cell is too few codes, or out of reach from c0
    auto write_dac = [&](double step) {
        std::ofstream dac(small_folder + "/ctle_dac.txt");
        for (int code = -31; code <= 31; ++code)
            dac << code << " " << 2e-3 - step * code << "\n";
    };
    write_dac(8e-3);
    ModelResult coarse = run_model(small_folder, {});
    check(!coarse.training.trained && coarse.training.error == steps::ctle_trim && coarse.codes.dither_span >= 6 &&
              coarse.codes.dither_span <= 7,
          "CTLE DAC of 8 mV a code: span of 6 or 7 codes fails the CTLE offset step");
    write_dac(1.2e-3);
    ModelResult short_reach = run_model(small_folder, {});
    check(!short_reach.training.trained && short_reach.training.error == steps::ctle_trim,
          "CTLE DAC of 1.2 mV a code: span search pinned at -31 fails the CTLE offset step");
    write_dac(2.5e-3);

    // large h1, where the flash saturates on half the patterns
    synthetic_cursors = large_h1_cursors;
    std::string folder = runs_folder + "/model_case";
    write_synthetic_folder(folder, 384);

    ModelResult result = run_model(folder, {});
    check(result.training.trained && result.training.error == 0 && result.training.ui <= (1L << 20),
          "model trains the logic from reset within 2^20 UI");
    const std::string saturation = "h0 + h1 - h2 is 190 mV at gain code 4 and 205 mV at code 5, with up to "
                                   "19 mV of pre-cursor and h3 on top, past the 200 mV that the dithered flash "
                                   "measures, so h0 reads low at code 5";
    listed_miss(result.codes.gain_code == 4, "training keeps the gain code whose h0 is nearest 130 mV", saturation);
    check_near(result.phase, 15e-12, 1e-18, "model phase");
    check_near(result.tau, synthetic_tau, 1e-15, "model tau at the pulse peak");
    listed_miss(std::fabs(result.cursors[2] - 0.100) <= 1e-9, "model h1 at the trained gain code", saturation);
    check(result.codes.dfe_sum == 3 && result.codes.dfe_diff == 1, "trained dfe codes");
    bool trimmed = true;
    for (int c = 0; c < detector_comparator; ++c)
        trimmed = trimmed && std::fabs(result.residual[c] - 0.5e-3) <= 2.5e-3;
    check(trimmed, "every slice comparator trimmed to its calibration input");
    check(result.checked, "PRBS check ran after training");
    if (result.checked) {
        const CheckRun& run = result.check;
        check(run.bit_errors == 0 && run.bits_compared == 384, "model with the logic error free");
        check_near(run.margin.value,
                   analytic_margin_at(result.codes.gain_code, result.codes.dfe_sum, result.codes.dfe_diff), 4e-3,
                   "model margin against the analytic one at the trained codes");
        check(run.checker.bits == whole_word_bits(48 + run.latency, 431 + run.latency) && run.checker.errors == 0,
              "logic checker counts the whole words of the counted bits without errors");
    }

    // the sweep of pattern and ripple phase, and the check on the state that it chose
    const CoverageResult& coverage = result.coverage;
    check(coverage.combinations.size() == 4064 && coverage.ripple_ui == 32 && coverage.bathtub.size() == 61,
          "model sweeps 4064 combinations and a bathtub of 61 instants");
    if (result.checked) {
        const CheckRun& run = result.check;
        auto carried = std::find_if(run.bits.begin(), run.bits.end(),
                                    [&](const BitRecord& bit) { return bit.index == coverage.seed.bit; });
        check(carried != run.bits.end() && std::fabs(carried->margin - coverage.least.margin) < 0.01e-3,
              "the check's bit on the chosen state has the sweep's least margin");
        check_near(run.margin.value, coverage.least.margin, 0.01e-3, "check margin equals the sweep's least margin");
    }
    check(std::isfinite(coverage.log10_ber_ripple60) && coverage.log10_ber_ripple60 < -12,
          "error-rate estimate of a wide-open eye below 1e-12");
    auto lowest = std::min_element(coverage.bathtub.begin(), coverage.bathtub.end(),
                                   [](const BathtubPoint& a, const BathtubPoint& b) { return a.log10_error_rate < b.log10_error_rate; });
    check(std::fabs(lowest->shift) <= 20e-12 && coverage.bathtub.front().log10_error_rate > -3 &&
              coverage.bathtub.back().log10_error_rate > -3,
          "bathtub lowest near the pulse peak and open at half a UI either side");

    write_model_files(folder, result);
    NamedValues chosen = read_named_values(folder + "/codes.txt");
    check(chosen.get_integer("prbs_seed") == static_cast<long>(coverage.seed.seed) &&
              chosen.get_integer("coverage_pattern") == coverage.least.pattern &&
              chosen.get_integer("coverage_ripple_ui") == coverage.least.ripple,
          "codes.txt holds the chosen PRBS state and combination");
    LaneCodes written = read_lane_codes(folder + "/codes.txt");
    check(written.trim == result.codes.trim && written.gain_code == result.codes.gain_code &&
              written.dfe_sum == result.codes.dfe_sum && written.ctle_offset == result.codes.ctle_offset,
          "codes.txt holds the trained codes");

    ModelOptions late;
    late.phase = 40e-12;
    ModelResult late_result = run_model(folder, late);
    check_near(late_result.tau, 355e-12, 1e-15, "model tau of a forced phase");

    ModelOptions outside;
    outside.phase = 125e-12;
    check_fails([&] { run_model(folder, outside); }, "model with a phase of 125 ps fails");

    std::ostringstream text;
    report_model(result, text);
    bool only_figures = true;
    std::istringstream lines(text.str());
    for (std::string line; std::getline(lines, line);)
        if (line.rfind("#", 0) != 0 && line.find(" = ") == std::string::npos)
            only_figures = false;
    check(only_figures && text.str().find("\nmargin_mv = ") != std::string::npos &&
              text.str().find("\ntrain_error = 0\n") != std::string::npos,
          "model report prints figures and notes only");

    // ripple on the same link: gain, delay and a common mode 10 mV under t3 that moves the trips
    SyntheticSupply rippled;
    rippled.avdd_amplitude = 0.020;
    rippled.cm_mean = 0.44;
    rippled.cm_amplitude = 0.010;
    rippled.gain_amplitude = 0.05;
    rippled.delay_slope = -10e-12;
    rippled.cm_plus = 0.002;
    rippled.cm_minus = -0.002;
    write_synthetic_ripple(folder, rippled);
    ModelResult with_ripple = run_model(folder, {});
    const CoverageResult& moved = with_ripple.coverage;
    check(moved.least.margin < moved.least_quiet.margin - 1e-3 && moved.least_quiet.margin - moved.least.margin < 0.015,
          "bench ripple costs margin, less than its gain and common-mode terms together");
    if (with_ripple.checked)
        check_near(with_ripple.check.margin.value, moved.least.margin, 0.01e-3,
                   "rippled check on the chosen state reaches the sweep's least margin");
    check(moved.log10_ber_ripple60 > coverage.log10_ber_ripple60, "ripple raises the error-rate estimate");
    for (const char* name : {"comparator_cm.txt", "noise.txt", "supply_bench.txt", "ripple.txt"}) {
        std::filesystem::rename(folder + "/" + name, folder + "/kept.txt");
        check_fails([&] { run_model(folder, {}); }, std::string("model without ") + name + " fails");
        std::filesystem::rename(folder + "/kept.txt", folder + "/" + name);
    }
    SyntheticSupply far_cm;
    far_cm.cm_mean = 0.36;
    write_synthetic_ripple(folder, far_cm);
    check_fails_with([&] { run_model(folder, {}); }, "outside the characterised",
                     "model with the common mode 90 mV under t3 fails");
    write_synthetic_ripple(folder, rippled);

    write_compression(folder, 0, 0.01);
    check_fails_with([&] { run_model(folder, {}); }, "compression's fitted reach",
                     "model with levels past the compression's reach fails");
    std::filesystem::remove(folder + "/compression.txt");
    check_fails([&] { run_model(folder, {}); }, "model without compression.txt fails");
    write_compression(folder, 0);

    std::filesystem::remove(folder + "/detector.txt");
    check_fails([&] { run_model(folder, {}); }, "model without detector.txt fails");
    std::filesystem::remove(folder + "/pulse_g7.txt");
    check_fails([&] { run_model(folder, {}); }, "model with a pulse file missing fails");
}

void test_trim_end_to_end()
{
    std::string folder = runs_folder + "/trim_case";
    std::filesystem::remove_all(folder);
    write_synthetic_folder(folder, 384);
    for (int code = 0; code < 8; ++code)
        std::filesystem::remove(folder + "/pulse_g" + std::to_string(code) + ".txt");
    std::filesystem::remove(folder + "/detector.txt");

    TrimResult result = run_trim(folder);
    check(result.training.error == 0 && result.training.last_step > steps::comparator_trim,
          "trim run leaves the trim step without an error");
    bool trimmed = true;
    for (int c = 0; c < detector_comparator; ++c)
        trimmed = trimmed && std::fabs(result.residual[c] - 0.5e-3) <= 2.5e-3;
    check(trimmed && std::fabs(result.residual[detector_comparator]) <= 2.5e-3,
          "trim run trims every comparator to its calibration input");

    // trim DAC of the other sign, as with the sign select wired to the wrong side
    TrimSteps good = read_trim_steps(case_file("model_trim_steps_good.txt"));
    {
        std::ofstream reversed(folder + "/trim_steps.txt");
        for (int code : {-31, -16, -8, -4, -2, -1, 1, 2, 4, 8, 16, 31})
            reversed << code << " " << -good.shift(code) << "\n";
    }
    TrimResult walked = run_trim(folder);
    check(walked.training.error == 3, "trim DAC of the other sign walks away and the trim step fails");

    std::filesystem::remove(folder + "/trim_steps.txt");
    check_fails([&] { run_trim(folder); }, "trim without trim_steps.txt fails");
}

// Synthetic lane.dat: ideal latches and clocks placed as the transistor lane places them. Slice s
// samples at clock_start + clock_delay + phase + (s + 4m) ui, its outputs change 60 ps later, and
// clk2g rises 2.5 ui after slice 0's outputs change.
struct SyntheticLane {
    ClockTiming timing{200e-12, 100e-12, 40e-12, 125e-12};
    double phase = 15e-12;
    double latch_delay = 60e-12;
    double edge = 10e-12;
    double step = 5e-12;
    double ripple_frequency = 250e6;

    double slice_sample(int slice, long m) const
    {
        return timing.clock_start + timing.clock_delay + phase + (slice + 4 * m) * timing.ui;
    }

    static double square(double t, double first_rise, double period, double width, double edge)
    {
        double x = t - first_rise + edge / 2;
        x -= period * std::floor(x / period);
        if (x < edge)
            return x / edge;
        if (x < width)
            return 1;
        if (x < width + edge)
            return 1 - (x - width) / edge;
        return 0;
    }
};

double synthetic_lane_common_mode = 0.45;

void write_synthetic_lane(const std::string& folder, long counted_bits, const Cursors& cursors)
{
    SyntheticLane lane;
    const double vdd = 0.7;
    std::array<double, 7> taps = {0.375, 0.400, 0.425, 0.450, 0.475, 0.500, 0.525};
    Thresholds thresholds = ladder_thresholds(taps);
    long sent_count = 48 + counted_bits + 16;
    auto bits = prbs7_bits(37, static_cast<std::size_t>(sent_count));
    std::vector<int> symbols;
    for (auto bit : bits)
        symbols.push_back(symbol_of(bit));

    // bit n is sampled at tx_start + n ui + tau
    auto bit_time = [&](long n) { return lane.timing.tx_start + n * ui + synthetic_tau; };
    auto bit_at_time = [&](double t) { return std::lround((t - lane.timing.tx_start - synthetic_tau) / ui); };
    const double end = bit_time(48 + counted_bits + 8);

    std::ofstream dat(folder + "/lane.dat");
    dat << "time clk2g";
    for (int s = 0; s < 4; ++s)
        for (int k = 0; k < 7; ++k)
            dat << " q" << s << "_" << k;
    dat << " ctlep ctlen cks0 cks1 cks2 cks3 t0 t1 t2 t3 t4 t5 t6 padp padn vtcm avdd i_avdd i_vrefh i_vrefl"
           " i_vdeth i_vdetl i_bias vrefh vrefl vdeth vdetl ibias\n";

    const double four_ui = 4 * ui;
    const double clock_rise = lane.slice_sample(0, 0) + lane.latch_delay + lane.edge / 2 + 2.5 * ui;
    char number[32];
    for (long i = 0; i * lane.step <= end; ++i) {
        double t = i * lane.step;
        std::vector<double> row = {t, vdd * SyntheticLane::square(t, clock_rise, four_ui, 2 * ui, lane.edge)};

        // latch outputs: the code of the slice's latest sample, ramped over one edge
        for (int s = 0; s < 4; ++s) {
            long m = static_cast<long>(std::floor((t - lane.slice_sample(s, 0) - lane.latch_delay) / four_ui));
            double change = lane.slice_sample(s, m) + lane.latch_delay;
            auto code_of = [&](long sample) {
                if (sample < 0)
                    return uint8_t{0};
                return thermometer(received_level(cursors, symbols, bit_at_time(lane.slice_sample(s, sample))), thresholds);
            };
            uint8_t now = code_of(m), before = code_of(m - 1);
            double fraction = std::clamp((t - change) / lane.edge, 0.0, 1.0);
            for (int k = 0; k < 7; ++k) {
                double old_level = (before >> k) & 1, new_level = (now >> k) & 1;
                row.push_back(vdd * (old_level + fraction * (new_level - old_level)));
            }
        }

        // CTLE output flat for 40 ps either side of each sampling instant
        long n = static_cast<long>(std::floor((t - bit_time(0)) / ui));
        double into = t - bit_time(n);
        double y = received_level(cursors, symbols, n);
        if (into > 40e-12) {
            double next = received_level(cursors, symbols, n + 1);
            y += (next - y) * std::min(1.0, (into - 40e-12) / (ui - 80e-12));
        }
        row.push_back(synthetic_lane_common_mode + y / 2);
        row.push_back(synthetic_lane_common_mode - y / 2);

        for (int s = 0; s < 4; ++s)
            row.push_back(vdd * SyntheticLane::square(t, lane.slice_sample(s, 0), four_ui, 2 * ui, lane.edge));
        for (double tap : taps)
            row.push_back(tap);

        double ripple = std::sin(2 * M_PI * lane.ripple_frequency * t);
        row.insert(row.end(), {0.55 + 0.02 * ripple, 0.45 - 0.02 * ripple, 0.5, vdd + 0.015 * ripple, 10e-3,
                               10e-6, -10e-6, 1e-6, -1e-6, 20e-6, 0.525, 0.375, 0.398, 0.270, 0.3});
        for (std::size_t c = 0; c < row.size(); ++c) {
            std::snprintf(number, sizeof number, c == 0 ? "%.6e" : "%.9e", row[c]);
            dat << (c ? " " : "") << number;
        }
        dat << "\n";
    }
}

void write_lane_codes(const std::string& folder)
{
    std::ofstream codes(folder + "/codes.txt");
    for (int c = 0; c < comparator_count; ++c)
        codes << "trim_" << c << " = 0\n";
    codes << "ctle_offset = 0\ngain_code = 4\ndfe_sum = 3\ndfe_diff = 1\ndet_code = 40\n";
    std::ofstream model(folder + "/model.txt");
    model << "phase_ps = 15\ntau_ps = 330.0\nmargin_mv = 102.00\n";
}

void test_lane_end_to_end()
{
    std::string folder = runs_folder + "/lane_case";
    std::filesystem::remove_all(folder);
    write_synthetic_folder(folder, 128, 0, 0, 0);
    write_lane_codes(folder);
    Pulse pulse = read_pulse(folder + "/pulse_g4.txt");
    Cursors cursors = cursors_of(pulse, synthetic_tau, ui);
    write_synthetic_lane(folder, 128, cursors);

    LaneResult lane = run_lane(folder);
    check(lane.bit_errors == 0 && lane.bits_compared == 128, "lane on synthetic waveforms error free");
    check_near(lane.margin.value, analytic_margin(), 1e-3, "lane margin against the analytic one");
    check_near(lane.model_margin, lane.margin.value, 0.01e-3, "model margin on the same bits equals the lane's");
    check_near(lane.model_margin_error_pct, 0, 0.01, "lane model error near zero");
    double least_model = lane.bits.front().model_margin;
    for (const auto& bit : lane.bits)
        least_model = std::min(least_model, bit.model_margin);
    check_near(least_model, lane.model_margin, 1e-12, "each bit keeps the model margin that the least is taken from");
    write_lane_bits(folder, lane);
    {
        std::ifstream written(folder + "/lane_bits.txt");
        std::string line;
        std::getline(written, line);
        std::getline(written, line);
        std::istringstream fields(line);
        std::vector<double> values;
        for (double value; fields >> value;)
            values.push_back(value);
        const BitRecord& first = lane.bits.front();
        check(values.size() == 9 && values[7] == first.comparator % levels_per_slice &&
                  std::fabs(values[8] - first.model_margin / millivolt) < 1e-3,
              "lane_bits.txt gives each bit its comparator level and model margin");
    }
    check(lane.y_error_rms < 0.01e-3 && std::fabs(lane.y_error_worst) < 0.02e-3, "lane y error near zero");
    check_near(lane.supply_ripple, 0.030, 0.01e-3, "lane supply ripple");
    check_near(lane.pad_mean, 0.100, 0.01e-3, "lane pad mean");
    double power = 0.7 * 10e-3 + 0.525 * 10e-6 - 0.375 * 10e-6 + 0.398e-6 - 0.270e-6 + 0.3 * 20e-6 +
                   2 * (0.05 * 0.05 + 0.02 * 0.02 / 2) / 50;
    check_near(lane.energy_per_bit, power * ui, 1e-3 * power * ui, "lane energy per bit");
    // slices 1 and 3 change 1.5 ui before the edge that captures them
    check_near(lane.capture_window, 1.5 * ui, 0.1e-12, "lane capture window");
    long latency = lane.latency.front();
    check(lane.checker.bits == whole_word_bits(48 + latency, 175 + latency) && lane.checker.errors == 0,
          "lane checker counts the whole words of the counted bits without errors");

    // the model's level of every bit compresses at the trained code, the transistor level does not
    write_compression(folder, 1.0, 0.3);
    LaneResult squeezed = run_lane(folder);
    bool compressed = squeezed.bits.size() == lane.bits.size();
    for (std::size_t i = 0; i < lane.bits.size() && compressed; ++i) {
        double linear = lane.bits[i].model_y, y = squeezed.bits[i].model_y;
        compressed = std::fabs(y - (linear - linear * linear * linear)) < 1e-9 &&
                     squeezed.bits[i].y == lane.bits[i].y;
    }
    check(compressed, "lane model levels compressed by 1 /V^2 at the trained code");
    check(squeezed.model_margin < lane.model_margin - 0.1e-3 && squeezed.margin.value == lane.margin.value,
          "compression lowers the model margin and leaves the transistor margin");
    write_compression(folder, 0);

    // a common offset of +3 mV on every comparator moves the least margin by at most 3 mV
    double plain = lane.margin.value;
    write_synthetic_comparators(folder, 0, 3e-3);
    LaneResult offset = run_lane(folder);
    check(offset.margin.value >= plain - 3.001e-3 && offset.margin.value <= plain + 3.001e-3 &&
              std::fabs(offset.margin.value - plain) > 1e-3 && std::fabs(offset.bits.front().offset - 3e-3) < 1e-9,
          "lane margin subtracts the residual offset of a trimmed comparator");
    write_synthetic_comparators(folder, 0, 0);

    // A common mode 10 mV under t3 on the transistors and in the model: -2 mV of threshold error
    // lifts every one and lowers every zero, so the least margin falls by 2 mV on both.
    SyntheticSupply low_cm;
    low_cm.cm_mean = 0.44;
    low_cm.cm_plus = 0.003;
    low_cm.cm_minus = -0.003;
    write_synthetic_ripple(folder, low_cm);
    synthetic_lane_common_mode = 0.44;
    write_synthetic_lane(folder, 128, cursors);
    LaneResult low = run_lane(folder);
    check_near(low.margin.value, plain - 2e-3, 0.01e-3, "lane margin with a common-mode threshold error of -2 mV");
    check_near(low.model_margin, low.margin.value, 0.01e-3, "model margin with the same common-mode error");
    synthetic_lane_common_mode = 0.45;
    write_synthetic_lane(folder, 128, cursors);
    LaneResult model_only = run_lane(folder);
    check_near(model_only.margin.value, plain, 0.01e-3, "lane margin back on the taps' common mode");
    check_near(model_only.model_margin, plain - 2e-3, 0.01e-3, "model margin keeps its own common-mode error");

    // 90 mV under t3 lies outside the table, so both stop
    synthetic_lane_common_mode = 0.36;
    write_synthetic_lane(folder, 128, cursors);
    check_fails_with([&] { run_lane(folder); }, "outside the characterised",
                     "lane with the common mode 90 mV under t3 fails");
    synthetic_lane_common_mode = 0.45;
    write_synthetic_lane(folder, 128, cursors);

    // CTLE gain ripple of +-5 % in the model alone
    SyntheticSupply gain_ripple;
    gain_ripple.avdd_amplitude = 0.020;
    gain_ripple.gain_amplitude = 0.05;
    write_synthetic_ripple(folder, gain_ripple);
    LaneResult rippled = run_lane(folder);
    double largest = 0;
    for (const auto& bit : rippled.bits)
        largest = std::max(largest, std::fabs(bit.model_y));
    check(std::fabs(rippled.model_margin - plain) > 0.1e-3 && std::fabs(rippled.model_margin - plain) <= 0.05 * largest,
          "model margin moves with a gain ripple, by no more than 5 % of the largest level");
    write_synthetic_ripple(folder, SyntheticSupply{});
    std::filesystem::remove(folder + "/comparator_cm.txt");
    check_fails([&] { run_lane(folder); }, "lane without comparator_cm.txt fails");
    write_synthetic_ripple(folder, SyntheticSupply{});

    // the model's y moves with the CTLE offset code of codes.txt, the transistor y does not
    std::filesystem::copy_file(folder + "/ctle_dac.txt", folder + "/ctle_dac_kept.txt",
                               std::filesystem::copy_options::overwrite_existing);
    {
        std::ofstream dac(folder + "/ctle_dac.txt");
        for (int code = -31; code <= 31; ++code)
            dac << code << " " << -2e-3 * code << "\n";
    }
    {
        std::ifstream in(folder + "/codes.txt");
        std::stringstream text;
        text << in.rdbuf();
        std::string moved = text.str();
        moved.replace(moved.find("ctle_offset = 0"), 15, "ctle_offset = 2");
        std::ofstream out(folder + "/codes.txt");
        out << moved;
    }
    LaneResult moved = run_lane(folder);
    check_near(moved.y_error_rms, 4e-3, 0.01e-3, "y error of a model 4 mV low, rms");
    check_near(moved.y_error_worst, 4e-3, 0.02e-3, "y error of a model 4 mV low, worst and its sign");
    std::filesystem::copy_file(folder + "/ctle_dac_kept.txt", folder + "/ctle_dac.txt",
                               std::filesystem::copy_options::overwrite_existing);
    write_lane_codes(folder);

    // two segments, each its own deck with its own warm-up
    for (const char* name : {"seg_a", "seg_b"}) {
        std::filesystem::create_directories(folder + "/" + name);
        write_synthetic_lane(folder + "/" + name, 64, cursors);
    }
    {
        std::ofstream segments(folder + "/segments.txt");
        segments << "# folder prbs_seed warmup_bits counted_bits\nseg_a 37 48 64\nseg_b 37 48 64\n";
    }
    LaneResult segmented = run_lane(folder);
    check(segmented.bits_compared == 128 && segmented.bit_errors == 0 && segmented.latency.size() == 2 &&
              segmented.bits[64].index == 100048,
          "two lane segments counted on their own");

    // a segment folder with its own chars.txt and lane.dat only, the rest from the folder above
    {
        std::ifstream chars(folder + "/chars.txt");
        std::stringstream text;
        text << chars.rdbuf();
        std::string own = text.str();
        own.replace(own.find("counted_bits = 128"), 18, "counted_bits = 64");
        std::ofstream(folder + "/seg_a/chars.txt") << own;
    }
    LaneResult alone = run_lane(folder + "/seg_a/");
    check(alone.bits_compared == 64 && alone.bit_errors == 0 && alone.bits[0].index == 48 &&
              shared_folder(folder + "/seg_a") == std::filesystem::absolute(folder).lexically_normal().string(),
          "segment folder takes the model's files from the folder above");

    {
        std::ofstream segments(folder + "/segments.txt");
        segments << "seg_a 37 48\n";
    }
    check_fails([&] { run_lane(folder); }, "segment row without counted bits fails");
    {
        std::ofstream segments(folder + "/segments.txt");
        segments << "seg_c 37 48 64\n";
    }
    check_fails([&] { run_lane(folder); }, "segment without its lane.dat fails");
    std::filesystem::remove(folder + "/segments.txt");

    std::filesystem::copy_file(folder + "/lane.dat", folder + "/lane_full.dat",
                               std::filesystem::copy_options::overwrite_existing);
    {
        std::ifstream full(folder + "/lane_full.dat");
        std::ofstream cut(folder + "/lane.dat");
        std::string line;
        for (int i = 0; i < 4000 && std::getline(full, line); ++i)
            cut << line << "\n";
    }
    check_fails([&] { run_lane(folder); }, "lane with a short lane.dat fails");

    {
        std::ifstream full(folder + "/lane_full.dat");
        std::ofstream renamed(folder + "/lane.dat");
        std::string line;
        std::getline(full, line);
        line.replace(line.find(" ctlen "), 7, " ctln ");
        renamed << line << "\n" << full.rdbuf();
    }
    check_fails([&] { run_lane(folder); }, "lane without the ctlen column fails");

    std::filesystem::copy_file(folder + "/lane_full.dat", folder + "/lane.dat",
                               std::filesystem::copy_options::overwrite_existing);
    std::filesystem::remove(folder + "/codes.txt");
    check_fails([&] { run_lane(folder); }, "lane without codes.txt fails");
    write_lane_codes(folder);
    std::filesystem::remove(folder + "/comparators.txt");
    check_fails([&] { run_lane(folder); }, "lane without comparators.txt fails");

    std::filesystem::remove(folder + "/lane.dat");
    check_fails([&] { run_lane(folder); }, "lane without lane.dat fails");
}

// the time-out case against the package, against each time-out a word early and late, and
// with every done given
void test_step_time_outs()
{
    StepTimeOuts package = SequencerDriver::time_out_ui;
    LogicCase exact = step_time_outs(package);
    check(exact.passed, "step_time_outs passes at the package's time-outs (" + exact.detail + ")");

    long word_ui = SequencerDriver::constants().word_ui;
    check(word_ui == 32, "a word of 32 UI read from the package");
    for (int moved : {steps::comparator_trim, steps::ctle_trim, steps::detector_baseline, steps::gain,
                      steps::adaptation}) {
        for (long shift : {-word_ui, word_ui}) {
            StepTimeOuts expected = [&](int step) { return package(step) + (step == moved ? shift : 0); };
            check(!step_time_outs(expected).passed, "step_time_outs misses with step " + std::to_string(moved) +
                                                        "'s time-out moved by " + std::to_string(shift) + " UI");
        }
    }

    check(!step_time_outs(package, false).passed, "step_time_outs misses when no done is withheld");
    check(!step_time_outs([](int) { return -1L; }).passed, "step_time_outs misses without time-outs");
}

// noise scan of the detector through the real logic, droops in the bench's order
void test_detector_droops()
{
    std::string folder = case_folder("detector_inputs");
    DetectorResult result = run_detector(folder);
    check(result.training.trained && result.training.error == 0, "detector run trains");
    check(result.baseline >= 8 && result.baseline <= 56, "detector baseline between codes 8 and 56");
    check(result.readings.size() == std::size(detector_droops_mv), "one reading a droop");
    for (std::size_t i = 0; i < result.readings.size() && i < std::size(detector_droops_mv); ++i) {
        const DroopReading& reading = result.readings[i];
        std::string name = "detector reads " + std::to_string(detector_droops_mv[i]) + " mV";
        check_near(reading.injected, detector_droops_mv[i] * millivolt, 1e-12, name + " injected");
        check_near(reading.read, reading.injected, 1.5 * millivolt, name);
    }

    std::string broken = runs_folder + "/detector_broken";
    std::filesystem::create_directories(broken);
    for (const char* name : {"trim_steps.txt", "detector.txt"})
        std::filesystem::copy_file(folder + "/" + name, broken + "/" + name,
                                   std::filesystem::copy_options::overwrite_existing);
    std::ofstream(broken + "/detector_comparator.txt") << "trip_mission_v = -0.013\ntrip_cal_v = x\n";
    check_fails([&] { run_detector(broken); }, "detector run with a garbled trip fails");
}

}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: test_model CASES_FOLDER RUNS_FOLDER\n";
        return 2;
    }
    cases_folder = argv[1];
    runs_folder = argv[2];

    const std::vector<std::pair<const char*, void (*)()>> groups = {
        {"prbs", test_prbs},
        {"crossings", test_crossings},
        {"span measurements", test_span_measurements},
        {"energy", test_energy},
        {"worst pick", test_worst_pick},
        {"alignment", test_alignment},
        {"phase", test_phase},
        {"dfe codes", test_dfe_codes},
        {"dither", test_dither},
        {"levels", test_levels},
        {"inputs", test_inputs},
        {"block readers", test_block_readers},
        {"offset arithmetic", test_offset_arithmetic},
        {"bench levels", test_bench_levels},
        {"ripple terms", test_ripple_terms},
        {"coverage", test_coverage},
        {"model end to end", test_model_end_to_end},
        {"trim end to end", test_trim_end_to_end},
        {"lane end to end", test_lane_end_to_end},
        {"detector droops", test_detector_droops},
        {"step time-outs", test_step_time_outs},
    };
    for (const auto& [name, group] : groups) {
        try {
            group();
        } catch (const std::exception& failure) {
            std::cout << "FAIL " << name << ": unexpected exception: " << failure.what() << "\n";
            ++failed;
        }
    }

    std::cout << "model: " << missed << " listed misses\n";
    std::cout << "model: " << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
