#include "logic_driver.hpp"
#include "text_input.hpp"

#include "Vrx_logic.h"
#include "verilated.h"

struct LogicDriver::Ports {
    VerilatedContext context;
    Vrx_logic logic{&context, "rx_logic"};
};

LogicDriver::LogicDriver() : ports(std::make_unique<Ports>())
{
    auto& logic = ports->logic;
    logic.clk_2g = 0;
    logic.rst_n = 0;
    logic.therm0 = logic.therm1 = logic.therm2 = logic.therm3 = 0;
    logic.det_out = 0;
    logic.reg_addr = 0;
    logic.reg_wdata = 0;
    logic.reg_we = 0;
    logic.mode = 0;
    logic.eval();
}

LogicDriver::~LogicDriver()
{
    ports->logic.final();
}

void LogicDriver::set_clock(bool level)
{
    auto& logic = ports->logic;
    bool word_clock_before = logic.clk_word;
    uint32_t data_before = logic.data;
    bool valid_before = logic.data_valid;

    logic.clk_2g = level;
    logic.eval();
    clock_level = level;

    // A word is taken as a downstream flop on clk_word would take it, just before the rise. The
    // checker's counters are read after the same rise, so they include that word.
    if (!word_clock_before && logic.clk_word) {
        ++rises;
        if (recording && valid_before) {
            words.push_back(data_before);
            counts_after_word.push_back(read_checker());
        }
    }
}

// Verilated flops start at zero, and the reset synchronisers drive their domains' resets only
// through an edge. rst_n is therefore released first and the clock run until both synchronisers
// are high, so that the falling edge below clears every flop as an asynchronous reset does.
void LogicDriver::reset()
{
    auto& logic = ports->logic;
    logic.rst_n = 1;
    logic.eval();
    for (int edge = 0; edge < 64; ++edge)
        set_clock(!clock_level);
    logic.rst_n = 0;
    logic.eval();
    for (int i = 0; i < 8; ++i)
        set_clock(!clock_level);
    logic.rst_n = 1;
    logic.eval();
    released_at = rises;
    words.clear();
    counts_after_word.clear();
}

void LogicDriver::set_reset(bool asserted)
{
    ports->logic.rst_n = !asserted;
    ports->logic.eval();
}

void LogicDriver::start_recording()
{
    recording = true;
    words.clear();
    counts_after_word.clear();
}

void LogicDriver::begin_write(unsigned address, unsigned value)
{
    auto& logic = ports->logic;
    logic.reg_addr = address & 0x3fu;
    logic.reg_wdata = value & 0xffffu;
    logic.reg_we = 1;
    logic.eval();
}

void LogicDriver::end_write()
{
    ports->logic.reg_we = 0;
    ports->logic.eval();
}

unsigned LogicDriver::read_register(unsigned address)
{
    auto& logic = ports->logic;
    unsigned kept = logic.reg_addr;
    logic.reg_addr = address & 0x3fu;
    logic.eval();
    unsigned value = logic.reg_rdata;
    logic.reg_addr = kept;
    logic.eval();
    return value;
}

LogicOutputs LogicDriver::outputs() const
{
    const auto& logic = ports->logic;
    LogicOutputs out{};
    for (int c = 0; c < 29; ++c) {
        unsigned code = 0;
        for (int b = 0; b < 6; ++b) {
            int bit = 6 * c + b;
            code |= ((logic.trim_code[bit / 32] >> (bit % 32)) & 1u) << b;
        }
        out.trim[c] = (code & 0x20u) ? -static_cast<int>(code & 0x1fu) : static_cast<int>(code & 0x1fu);
    }
    out.gain_code = logic.ctle_gain & 7;
    out.cal_en = logic.cal_en;
    out.cal_input = logic.cal_input;
    out.det_code = logic.det_code & 0x3f;
    unsigned offset = logic.ctle_offset & 0x3fu;
    out.ctle_offset = (offset & 0x20u) ? -static_cast<int>(offset & 0x1fu) : static_cast<int>(offset & 0x1fu);
    out.fast_charge = logic.fast_charge;
    out.idle_request = logic.idle_request;
    out.trained = logic.trained;
    out.error = logic.error & 0xf;
    return out;
}

void LogicDriver::set_mode(unsigned mode)
{
    ports->logic.mode = mode & 3u;
    ports->logic.eval();
}

void LogicDriver::run_to_word_rise()
{
    long start = rises;
    for (int edge = 0; edge < 64 && rises == start; ++edge)
        set_clock(!clock_level);
    if (rises == start)
        throw InputError("clk_word did not rise within 32 cycles of clk_2g");
}

// the clk_word domain leaves reset on the second rise of clk_word after release
void LogicDriver::write_register(unsigned address, unsigned value)
{
    auto& logic = ports->logic;
    while (rises - released_at < 2)
        run_to_word_rise();
    run_to_word_rise();
    logic.reg_addr = address & 0x3fu;
    logic.reg_wdata = value & 0xffffu;
    logic.reg_we = 1;
    logic.eval();
    run_to_word_rise();
    logic.reg_we = 0;
    logic.eval();
}

// the register port reads combinationally, so the address is put back before the next edge
CheckerCounts LogicDriver::read_checker()
{
    auto& logic = ports->logic;
    unsigned address = logic.reg_addr;
    auto read = [&logic](unsigned register_address) {
        logic.reg_addr = register_address;
        logic.eval();
        return static_cast<unsigned long>(logic.reg_rdata);
    };
    CheckerCounts counts{};
    counts.bits = read(registers::checker_bits_low) | read(registers::checker_bits_high) << 16;
    counts.errors = read(registers::checker_errors_low) | read(registers::checker_errors_high) << 16;
    logic.reg_addr = address;
    logic.eval();
    return counts;
}

CheckerCounts LogicDriver::checker_counts_within(long first, long last) const
{
    long first_word = (first + 31) / 32;
    long last_word = (last + 1) / 32 - 1;
    if (first < 0 || last_word < first_word || last_word >= static_cast<long>(counts_after_word.size()))
        throw InputError("no whole checker word lies within decided bits " + std::to_string(first) + " to " +
                         std::to_string(last));
    CheckerCounts end = counts_after_word[static_cast<std::size_t>(last_word)];
    CheckerCounts start{0, 0};
    if (first_word > 0)
        start = counts_after_word[static_cast<std::size_t>(first_word - 1)];
    return CheckerCounts{end.bits - start.bits, end.errors - start.errors};
}

void LogicDriver::program(int sum_code, int diff_code, int gain_code)
{
    write_register(registers::dfe_sum, static_cast<unsigned>(sum_code) & 7u);
    write_register(registers::dfe_diff, static_cast<unsigned>(diff_code) & 7u);
    write_register(registers::ctle_gain, static_cast<unsigned>(gain_code) & 7u);
}

void LogicDriver::set_therm(int slice, uint8_t code)
{
    auto& logic = ports->logic;
    code &= 0x7f;
    switch (slice) {
    case 0: logic.therm0 = code; break;
    case 1: logic.therm1 = code; break;
    case 2: logic.therm2 = code; break;
    default: logic.therm3 = code; break;
    }
}

void LogicDriver::set_det_out(bool level)
{
    ports->logic.det_out = level;
}

void LogicDriver::cycle(const std::array<uint8_t, 4>& codes, bool det_out)
{
    if (clock_level)
        set_clock(false);
    set_det_out(det_out);
    set_therm(0, codes[0]);
    set_therm(1, codes[1]);
    set_clock(true);
    set_therm(2, codes[2]);
    set_therm(3, codes[3]);
    set_clock(false);
}

std::vector<uint8_t> LogicDriver::decided_bits() const
{
    std::vector<uint8_t> bits;
    bits.reserve(words.size() * 32);
    for (uint32_t word : words)
        for (int i = 0; i < 32; ++i)
            bits.push_back(static_cast<uint8_t>((word >> i) & 1u));
    return bits;
}
