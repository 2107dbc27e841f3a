// ----------------------------------------------------------------------------
// lane_sources.cpp  PRBS bench sources of the lane deck
// ----------------------------------------------------------------------------
#include "bits.hpp"
#include "options.hpp"
#include "pwl_source.hpp"

#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

int main(int argc, char** argv) {
    return measure::run_tool("lane_sources", [&] {
        const measure::Options options(argc, argv, {"words", "t0", "ui", "vhigh", "out", "sent",
                                                    "data-delay", "edge", "seed", "neighbour-delay"});
        const long words = options.integer("words");
        const double t0 = options.number("t0");
        const double ui = options.number("ui");
        const double high = options.number("vhigh");
        const double data_delay = options.number("data-delay", 30e-12);
        const double edge = options.number("edge", 20e-12);
        const long seed = options.integer("seed", 0x7f);
        const double neighbour_delay = options.number("neighbour-delay", 0.0);
        if (words < 2) throw std::runtime_error("--words must be at least 2");
        if (!(ui > 0.0) || !(edge > 0.0) || edge >= ui) throw std::runtime_error("need 0 < --edge < --ui");
        if (!(high > 0.0)) throw std::runtime_error("--vhigh must be positive");

        const std::size_t bits = static_cast<std::size_t>(words) * 8;
        const auto victim = measure::prbs(7, static_cast<std::uint32_t>(seed), bits);
        const auto left = measure::neighbour_pwl(9, 0x1ff, bits, t0, ui, neighbour_delay, edge, high);
        const auto right = measure::neighbour_pwl(11, 0x5a5, bits, t0, ui, neighbour_delay, edge, high);

        std::ofstream out(options.text("out"));
        if (!out) throw std::runtime_error("cannot write " + options.text("out"));

        // victim words: bit j of word k is victim[8k + j], d0 goes out first
        const double word = 8.0 * ui;
        for (int lane = 0; lane < 8; ++lane) {
            std::vector<int> values;
            for (long k = 0; k < words; ++k) values.push_back(victim[static_cast<std::size_t>(k * 8 + lane)]);
            measure::write_pwl(out, "s_d" + std::to_string(lane), "s_d" + std::to_string(lane),
                               measure::nrz_pwl(values, t0 + data_delay + word, word, edge, high));
        }

        // neighbours, serial at the full rate behind the bench's 50 ohm
        measure::write_pwl(out, "s_left", "s_left", left);
        measure::write_pwl(out, "s_right", "s_right", right);
        if (!out) throw std::runtime_error("write to " + options.text("out") + " failed");

        std::ofstream sent(options.text("sent"));
        if (!sent) throw std::runtime_error("cannot write " + options.text("sent"));
        for (std::size_t i = 0; i < bits; ++i) sent << victim[i] << ((i + 1) % 64 == 0 ? "\n" : "");
        sent << "\n";
        measure::print_figure("sent_bits", static_cast<double>(bits));
    });
}
