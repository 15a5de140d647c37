#include "commands.hpp"

#include <cmath>
#include <cstdio>

LinkSettings read_link_settings(const NamedValues& chars)
{
    LinkSettings settings{};
    settings.timing.tx_start = chars.get("tx_start_s");
    settings.timing.clock_start = chars.get("clock_start_s");
    settings.timing.clock_delay = chars.get("clock_delay_s");
    settings.timing.ui = chars.get("ui_s");
    for (int k = 0; k < 7; ++k)
        settings.taps[k] = chars.get("t" + std::to_string(k) + "_v");
    settings.vdd = chars.get("vdd_v");
    settings.termination = chars.get("r_term_ohm");
    settings.warmup_bits = chars.get_integer("warmup_bits");
    settings.counted_bits = chars.get_integer("counted_bits");
    long seed = chars.get_integer("prbs_seed");

    if (!(settings.timing.ui > 0))
        throw InputError(chars.source + ": ui_s must be positive");
    if (!(settings.vdd > 0) || !(settings.termination > 0))
        throw InputError(chars.source + ": vdd_v and r_term_ohm must be positive");
    // a warm-up of a PRBS7 period or more would let a latency one period short align as well
    if (settings.warmup_bits < 8 || settings.warmup_bits > 126 || settings.counted_bits < 1)
        throw InputError(chars.source + ": need warmup_bits from 8 to 126 and counted_bits >= 1");
    if (seed < 1 || seed > 0x7f)
        throw InputError(chars.source + ": prbs_seed must be a nonzero 7-bit value");
    settings.seed = static_cast<unsigned>(seed);
    return settings;
}

void print_figure(std::ostream& out, const std::string& name, double value, int decimals)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    out << name << " = " << text << "\n";
}
