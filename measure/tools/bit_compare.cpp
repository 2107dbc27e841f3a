// ----------------------------------------------------------------------------
// bit_compare.cpp  counts bit errors of a received stream
// ----------------------------------------------------------------------------
#include "bits.hpp"
#include "options.hpp"

#include <stdexcept>

int main(int argc, char** argv) {
    return measure::run_tool("bit_compare", [&] {
        const measure::Options options(argc, argv, {"sent", "received", "settle"});
        const auto sent = measure::read_bits(options.text("sent"));
        const auto received = measure::read_bits(options.text("received"));
        const long settle = options.integer("settle");
        if (settle < 0) throw std::runtime_error("--settle must not be negative");

        const auto result = measure::compare_aligned(sent, received, static_cast<std::size_t>(settle));
        measure::print_figure("bit_errors", static_cast<double>(result.errors));
        measure::print_figure("bits", static_cast<double>(result.bits));
        measure::print_figure("shift", static_cast<double>(result.shift));
    });
}
