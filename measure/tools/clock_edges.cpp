// ----------------------------------------------------------------------------
// clock_edges.cpp  mean phase of a clock's rising edges
// ----------------------------------------------------------------------------
#include "bits.hpp"
#include "clocking.hpp"
#include "options.hpp"
#include "waveform.hpp"

#include <stdexcept>

int main(int argc, char** argv) {
    return measure::run_tool("clock_edges", [&] {
        const measure::Options options(argc, argv, {"wave", "signal", "threshold", "from", "to", "period", "origin"});
        const auto table = measure::read_table(options.text("wave"));
        const auto& v = table.column(options.text("signal"));
        auto edges = measure::crossings(table.scale(), v, options.number("threshold"), measure::Edge::rising,
                                        options.number("from"));
        if (options.has("to")) {
            const double to = options.number("to");
            std::vector<double> kept;
            for (double t : edges)
                if (t <= to) kept.push_back(t);
            edges = kept;
        }
        if (edges.size() < 3) throw std::runtime_error("fewer than three rising edges in the window");
        const double period = options.number("period");
        const auto phase = measure::edge_phase(edges, options.number("origin"), period);
        measure::print_figure("phase_ps", phase.mean * 1e12);
        measure::print_figure("spread_ps", phase.spread * 1e12);
        measure::print_figure("edges", static_cast<double>(phase.edges));
    });
}
