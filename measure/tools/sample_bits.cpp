// ----------------------------------------------------------------------------
// sample_bits.cpp  samples parallel data words at clock edges
// ----------------------------------------------------------------------------
#include "bits.hpp"
#include "options.hpp"
#include "waveform.hpp"

#include <cstdio>
#include <fstream>
#include <iostream>
#include <stdexcept>

int main(int argc, char** argv) {
    return measure::run_tool("sample_bits", [&] {
        const measure::Options options(argc, argv, {"wave", "clock", "edge", "data", "threshold", "from", "out"});
        const auto table = measure::read_table(options.text("wave"));
        const auto edge = measure::parse_edge(options.text("edge"));
        const auto data = measure::split_list(options.text("data"), ',');
        for (const auto& name : data)
            if (name.empty()) throw std::runtime_error("--data holds an empty column name");
        const double threshold = options.number("threshold");
        const double from = options.number("from", table.scale().front());

        const auto bits = measure::sample_words(table, options.text("clock"), edge, data, threshold, from);
        const std::size_t words = bits.size() / data.size();

        // one word a line, d0 first
        std::string text;
        for (std::size_t i = 0; i < bits.size(); ++i) {
            text += bits[i] ? '1' : '0';
            if ((i + 1) % data.size() == 0) text += '\n';
        }
        if (options.has("out")) {
            std::ofstream file(options.text("out"));
            if (!(file << text)) throw std::runtime_error(options.text("out") + ": cannot write");
        } else {
            std::cout << text << std::flush;
        }
        std::fprintf(stderr, "words = %zu\n", words);
    });
}
