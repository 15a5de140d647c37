#include "blocks.hpp"
#include "text_input.hpp"

#include <cmath>
#include <cstdlib>
#include <filesystem>

namespace {

int whole_number(double value, const std::string& where)
{
    if (value != std::floor(value) || std::fabs(value) > 1e6)
        throw InputError(where + ": " + std::to_string(value) + " is not a whole number");
    return static_cast<int>(value);
}

}

ComparatorTrips read_comparators(const std::string& path)
{
    Table table = read_table_without_header(path, {"c", "slice", "level", "trip_mission_v", "trip_cal_v",
                                                    "trim_scale_plus", "trim_scale_minus"});
    if (table.rows() != comparator_count)
        throw InputError(path + " has " + std::to_string(table.rows()) + " rows, expected " +
                         std::to_string(comparator_count));

    ComparatorTrips trips{};
    std::array<bool, comparator_count> seen{};
    for (std::size_t row = 0; row < table.rows(); ++row) {
        std::string where = path + " row " + std::to_string(row + 1);
        int c = whole_number(table.columns[0][row], where);
        int slice = whole_number(table.columns[1][row], where);
        int level = whole_number(table.columns[2][row], where);
        if (c < 0 || c >= comparator_count || seen[c])
            throw InputError(where + ": comparator " + std::to_string(c) + " is out of range or repeated");
        int expected_slice = c == detector_comparator ? slice_count : c / levels_per_slice;
        int expected_level = c == detector_comparator ? 0 : c % levels_per_slice;
        if (slice != expected_slice || level != expected_level)
            throw InputError(where + ": comparator " + std::to_string(c) + " must be slice " +
                             std::to_string(expected_slice) + " level " + std::to_string(expected_level));
        seen[c] = true;
        trips.mission[c] = table.columns[3][row];
        trips.cal[c] = table.columns[4][row];
        trips.scale_plus[c] = table.columns[5][row];
        trips.scale_minus[c] = table.columns[6][row];
        for (double scale : {trips.scale_plus[c], trips.scale_minus[c]})
            if (!(scale > trim_scale_low && scale < trim_scale_high))
                throw InputError(where + ": trim scale " + std::to_string(scale) + " lies outside 0.5..2.5");
    }
    return trips;
}

double TrimSteps::shift(int code) const
{
    if (code < -trim_limit || code > trim_limit)
        throw InputError("trim code " + std::to_string(code) + " lies outside -31..31");
    const auto& weights = code >= 0 ? positive : negative;
    unsigned magnitude = static_cast<unsigned>(std::abs(code));
    double sum = 0;
    for (int bit = 0; bit < trim_bits; ++bit)
        if (magnitude >> bit & 1u)
            sum += weights[bit];
    return sum;
}

TrimSteps read_trim_steps(const std::string& path)
{
    Table table = read_table_without_header(path, {"code", "shift_v"});
    std::map<int, double> shifts;
    for (std::size_t row = 0; row < table.rows(); ++row) {
        std::string where = path + " row " + std::to_string(row + 1);
        int code = whole_number(table.columns[0][row], where);
        if (shifts.count(code))
            throw InputError(where + " repeats code " + std::to_string(code));
        shifts[code] = table.columns[1][row];
    }

    TrimSteps steps{};
    auto shift_of = [&](int code) {
        auto found = shifts.find(code);
        if (found == shifts.end())
            throw InputError(path + " lacks code " + std::to_string(code));
        // A shift of the wrong sign is kept as measured: the trim then walks away and the
        // sequencer reports it, as it would on the transistors.
        if (!std::isfinite(found->second))
            throw InputError(path + ": the shift of code " + std::to_string(code) + " is not a number");
        return found->second;
    };
    for (int bit = 0; bit < trim_bits; ++bit) {
        steps.positive[bit] = shift_of(1 << bit);
        steps.negative[bit] = shift_of(-(1 << bit));
    }
    steps.measured_plus_31 = shift_of(trim_limit);
    steps.measured_minus_31 = shift_of(-trim_limit);
    if (shifts.size() != 2 * (trim_bits + 1))
        throw InputError(path + " holds codes other than +-1, 2, 4, 8, 16 and 31");
    return steps;
}

int signed_of_sign_magnitude(unsigned code)
{
    int magnitude = static_cast<int>(code & 0x1fu);
    return (code & 0x20u) ? -magnitude : magnitude;
}

unsigned sign_magnitude_of(int value)
{
    if (value < -trim_limit || value > trim_limit)
        throw InputError("code " + std::to_string(value) + " lies outside -31..31");
    return value < 0 ? 0x20u | static_cast<unsigned>(-value) : static_cast<unsigned>(value);
}

double CtleModel::output_offset(int gain_code, int offset_code) const
{
    if (gain_code < 0 || gain_code > 7)
        throw InputError("gain code " + std::to_string(gain_code) + " lies outside 0..7");
    if (offset_code == 0)
        return offset[gain_code];
    auto step = dac.find(offset_code);
    if (step == dac.end() || !dac.count(0))
        throw InputError("no CTLE offset DAC table for code " + std::to_string(offset_code));
    return offset[gain_code] + step->second - dac.at(0);
}

CtleModel read_ctle(const std::string& folder, bool need_dac)
{
    NamedValues named = read_named_values(folder + "/ctle.txt");
    CtleModel ctle{};
    for (int g = 0; g < 8; ++g)
        ctle.offset[g] = named.get("offset_g" + std::to_string(g) + "_v");
    ctle.shorted_offset = named.get("shorted_offset_v");

    std::string dac_path = folder + "/ctle_dac.txt";
    if (!need_dac && !std::filesystem::exists(dac_path))
        return ctle;
    Table table = read_table_without_header(dac_path, {"code", "output_v"});
    for (std::size_t row = 0; row < table.rows(); ++row) {
        std::string where = dac_path + " row " + std::to_string(row + 1);
        int code = whole_number(table.columns[0][row], where);
        if (code < -trim_limit || code > trim_limit || ctle.dac.count(code))
            throw InputError(where + ": code " + std::to_string(code) + " is out of range or repeated");
        ctle.dac[code] = table.columns[1][row];
    }
    if (ctle.dac.size() != 2 * trim_limit + 1)
        throw InputError(dac_path + " must hold every code from -31 to 31");
    return ctle;
}

DetectorModel read_detector(const std::string& path)
{
    NamedValues named = read_named_values(path);
    DetectorModel detector{named.get("divider_ratio"), named.get("tap0_v"), named.get("tap_step_v")};
    if (!(detector.divider_ratio > 0 && detector.divider_ratio < 1) || !(detector.tap_step > 0))
        throw InputError(path + ": need 0 < divider_ratio < 1 and tap_step_v > 0");
    return detector;
}
