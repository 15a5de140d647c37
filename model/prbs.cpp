#include "prbs.hpp"
#include "text_input.hpp"

std::vector<uint8_t> prbs7_bits(unsigned seed, std::size_t count)
{
    if (seed == 0 || seed > 0x7f)
        throw InputError("prbs_seed must be a nonzero 7-bit value, got " + std::to_string(seed));

    std::vector<uint8_t> bits(count);
    unsigned state = seed;
    for (std::size_t n = 0; n < count; ++n) {
        unsigned bit = ((state >> 5) ^ (state >> 6)) & 1u;
        state = ((state << 1) | bit) & 0x7fu;
        bits[n] = static_cast<uint8_t>(bit);
    }
    return bits;
}
