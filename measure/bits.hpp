// ----------------------------------------------------------------------------
// bits.hpp  PRBS sources, bit sampling and bit comparison
// ----------------------------------------------------------------------------
#pragma once

#include "waveform.hpp"

#include <cstddef>
#include <cstdint>
#include <string>
#include <vector>

namespace measure {

// ----------------------------------------------------------------------------
// PRBS
// ----------------------------------------------------------------------------

// Fibonacci LFSR of x^n + x^k + 1 for order n = 7 (k = 6), 9 (k = 5),
// 11 (k = 9) or 31 (k = 28). The state holds the last n bits with the newest
// in bit 0, so seed bit j is b[-1-j]. Each step emits b[i] = b[i-n] xor b[i-k]
// and shifts it in; the first bit returned is b[0]. The seed must be non-zero
// and fit in n bits.
std::vector<int> prbs(int order, std::uint32_t seed, std::size_t count);

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

struct Comparison {
    std::size_t errors = 0;
    std::size_t bits = 0;
    std::size_t shift = 0;
};

// Drops the first `settle` received bits and compares the rest with
// sent[shift ...] for the shift with the fewest errors (the smallest such
// shift on a tie). Inverted data counts as errors. The sent stream must be at
// least as long as the compared part of the received one.
Comparison compare_aligned(const std::vector<int>& sent, const std::vector<int>& received, std::size_t settle);

// A file of '0' and '1' characters; whitespace is ignored.
std::vector<int> read_bits(const std::string& path);

// ----------------------------------------------------------------------------
// Sampling
// ----------------------------------------------------------------------------

enum class Edge { rising, falling };

Edge parse_edge(const std::string& text);

// Times at which v crosses the threshold in the given direction, at or after
// `from`, by linear interpolation between points.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& v,
                              double threshold, Edge edge, double from);

// At each clock edge, the data columns in the given order, 1 above the
// threshold. Returns the bits of every word one after another.
std::vector<int> sample_words(const Table& table, const std::string& clock, Edge edge,
                              const std::vector<std::string>& data, double threshold, double from);

}  // namespace measure
