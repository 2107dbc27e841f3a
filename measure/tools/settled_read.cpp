// ----------------------------------------------------------------------------
// settled_read.cpp  settled value of three reads taken after a change
// ----------------------------------------------------------------------------
// settled_read --reads A,B,C [--max-ratio R] prints "settled = value" and
// "extrapolated = 1" where the reads decay geometrically, else 0 (see
// settling.hpp). R is 0.75 unless given.
#include "options.hpp"
#include "settling.hpp"

#include <stdexcept>
#include <string>
#include <vector>

int main(int argc, char** argv) {
    return measure::run_tool("settled_read", [&] {
        const measure::Options options(argc, argv, {"reads", "max-ratio"});
        const auto texts = measure::split_list(options.text("reads"), ',');
        if (texts.size() != 3) throw std::runtime_error("--reads needs three numbers, got '" + options.text("reads") + "'");
        std::vector<double> reads;
        for (const auto& text : texts) reads.push_back(measure::parse_number(text, "read"));

        const auto settled = measure::settled_read(reads[0], reads[1], reads[2], options.number("max-ratio", 0.75));
        measure::print_figure("settled", settled.value);
        measure::print_figure("extrapolated", settled.extrapolated ? 1.0 : 0.0);
    });
}
