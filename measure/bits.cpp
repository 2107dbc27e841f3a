// ----------------------------------------------------------------------------
// bits.cpp  PRBS sources, bit sampling and bit comparison
// ----------------------------------------------------------------------------
#include "bits.hpp"

#include <cctype>
#include <fstream>
#include <limits>
#include <stdexcept>

namespace measure {

// ----------------------------------------------------------------------------
// PRBS
// ----------------------------------------------------------------------------

std::vector<int> prbs(int order, std::uint32_t seed, std::size_t count) {
    int tap = 0;
    switch (order) {
        case 7:  tap = 6;  break;
        case 9:  tap = 5;  break;
        case 11: tap = 9;  break;
        case 31: tap = 28; break;
        default: throw std::runtime_error("prbs: no polynomial for order " + std::to_string(order));
    }
    const std::uint32_t mask = (std::uint32_t{1} << order) - 1;
    if (seed == 0 || (seed & ~mask) != 0)
        throw std::runtime_error("prbs: seed " + std::to_string(seed) + " is zero or wider than "
                                 + std::to_string(order) + " bits");

    std::vector<int> bits;
    bits.reserve(count);
    std::uint32_t state = seed;
    for (std::size_t i = 0; i < count; ++i) {
        const std::uint32_t bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1u;
        state = ((state << 1) | bit) & mask;
        bits.push_back(static_cast<int>(bit));
    }
    return bits;
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

Comparison compare_aligned(const std::vector<int>& sent, const std::vector<int>& received, std::size_t settle) {
    if (settle >= received.size())
        throw std::runtime_error("compare: " + std::to_string(received.size()) + " received bits leave none after "
                                 + std::to_string(settle) + " settling bits");
    const std::size_t count = received.size() - settle;
    if (count > sent.size())
        throw std::runtime_error("compare: " + std::to_string(count) + " bits to compare but only "
                                 + std::to_string(sent.size()) + " sent");

    Comparison best;
    best.bits = count;
    best.errors = std::numeric_limits<std::size_t>::max();
    for (std::size_t shift = 0; shift + count <= sent.size(); ++shift) {
        std::size_t errors = 0;
        for (std::size_t i = 0; i < count && errors < best.errors; ++i)
            if (received[settle + i] != sent[shift + i]) ++errors;
        if (errors < best.errors) {
            best.errors = errors;
            best.shift = shift;
        }
    }
    return best;
}

std::vector<int> read_bits(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open");

    std::vector<int> bits;
    char c = 0;
    std::size_t position = 0;
    while (file.get(c)) {
        ++position;
        if (c == '0' || c == '1') bits.push_back(c - '0');
        else if (!std::isspace(static_cast<unsigned char>(c)))
            throw std::runtime_error(path + ": character " + std::to_string(position) + " ('" + std::string(1, c)
                                     + "') is not 0 or 1");
    }
    if (bits.empty()) throw std::runtime_error(path + ": no bits");
    return bits;
}

// ----------------------------------------------------------------------------
// Sampling
// ----------------------------------------------------------------------------

Edge parse_edge(const std::string& text) {
    if (text == "rising") return Edge::rising;
    if (text == "falling") return Edge::falling;
    throw std::runtime_error("edge '" + text + "' is neither rising nor falling");
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& v,
                              double threshold, Edge edge, double from) {
    if (time.size() != v.size() || time.size() < 2) throw std::runtime_error("crossings: bad vectors");
    if (from > time.back()) throw std::runtime_error("crossings: start time lies after the end of the table");

    std::vector<double> found;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const bool up = v[i - 1] < threshold && v[i] >= threshold;
        const bool down = v[i - 1] >= threshold && v[i] < threshold;
        if (!(edge == Edge::rising ? up : down)) continue;
        const double at = time[i - 1] + (threshold - v[i - 1]) / (v[i] - v[i - 1]) * (time[i] - time[i - 1]);
        if (at >= from) found.push_back(at);
    }
    return found;
}

std::vector<int> sample_words(const Table& table, const std::string& clock, Edge edge,
                              const std::vector<std::string>& data, double threshold, double from) {
    if (data.empty()) throw std::runtime_error("sample: no data columns");
    const auto& time = table.scale();
    const auto edges = crossings(time, table.column(clock), threshold, edge, from);
    if (edges.empty()) throw std::runtime_error("sample: clock '" + clock + "' has no such edge in the window");

    std::vector<const std::vector<double>*> columns;
    for (const auto& name : data) columns.push_back(&table.column(name));

    std::vector<int> bits;
    bits.reserve(edges.size() * data.size());
    for (const double at : edges)
        for (const auto* column : columns) bits.push_back(interpolate(time, *column, at) > threshold ? 1 : 0);
    return bits;
}

}  // namespace measure
