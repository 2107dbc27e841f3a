// ----------------------------------------------------------------------------
// mismatch_alters.cpp  delvtrand alter script for one mismatch seed
// ----------------------------------------------------------------------------
#include "mismatch.hpp"
#include "options.hpp"

#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

int main(int argc, char** argv) {
    return measure::run_tool("mismatch_alters", [&] {
        const measure::Options options(argc, argv, {"netlist", "cell", "instance", "seed", "sigma-mv", "out", "first-index"});
        std::ifstream file(options.text("netlist"));
        if (!file) throw std::runtime_error("cannot read " + options.text("netlist"));
        std::stringstream netlist;
        netlist << file.rdbuf();

        const auto devices = measure::transistors_of(netlist.str(), options.text("cell"));
        const auto instances = options.texts("instance");
        if (instances.empty()) throw std::runtime_error("option --instance is missing");
        const long seed = options.integer("seed");
        if (seed < 0) throw std::runtime_error("--seed must not be negative");
        const double sigma = options.number("sigma-mv") * 1e-3;
        if (sigma < 0) throw std::runtime_error("--sigma-mv must not be negative");

        std::ofstream out(options.text("out"));
        if (!out) throw std::runtime_error("cannot write " + options.text("out"));
        out << "*ng_script\n";
        // A run that alters several cells under one seed gives each call its
        // own range of the seed's numbers, so no two devices share a draw.
        const long first = options.integer("first-index", 0);
        if (first < 0) throw std::runtime_error("--first-index must not be negative");
        std::uint64_t index = static_cast<std::uint64_t>(first);
        for (const auto& instance : instances) {
            for (const auto& device : devices) {
                const double shift = measure::threshold_shift(sigma, device.fins, seed, index++);
                char value[32];
                std::snprintf(value, sizeof value, "%.6e", shift);
                out << "alter @n." << instance << "." << device.path << "[delvtrand] = " << value << "\n";
            }
        }
        if (!out) throw std::runtime_error("cannot write " + options.text("out"));
        measure::print_figure("transistors", static_cast<double>(index - first));
        measure::print_figure("next_index", static_cast<double>(index));
    });
}
