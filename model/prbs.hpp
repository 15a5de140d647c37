#pragma once

#include <cstdint>
#include <vector>

// PRBS7, x^7 + x^6 + 1, b(n) = b(n-6) xor b(n-7). Bit i of the 7-bit seed is b(-1-i), so the
// first bit sent is b(0) = seed[5] xor seed[6], and the seed's own bits are never sent.
std::vector<uint8_t> prbs7_bits(unsigned seed, std::size_t count);

inline int symbol_of(uint8_t bit) { return bit ? 1 : -1; }
