// ----------------------------------------------------------------------------
// choose_code.cpp  interpolator code nearest the eye centre
// ----------------------------------------------------------------------------
#include "clocking.hpp"
#include "options.hpp"

int main(int argc, char** argv) {
    return measure::run_tool("choose_code", [&] {
        const measure::Options options(argc, argv, {"sweep", "clock-phase", "eye-centre", "ui", "origin", "period"});
        const double ui = options.number("ui");
        const double period = options.number("period", 2.0 * ui);
        const auto edges = measure::read_sweep(options.text("sweep"), 64);
        const auto choice = measure::choose_code(edges, options.number("origin", 0.0) * 1e-12,
                                                 options.number("clock-phase") * 1e-12,
                                                 options.number("eye-centre") * 1e-12, ui, period);
        measure::print_figure("pi_code", choice.code);
        measure::print_figure("predicted_error_ps", choice.error * 1e12);
        for (std::size_t code = 0; code < edges.size(); ++code)
            measure::print_figure("sweep_delay_ps_" + std::to_string(code),
                                  measure::wrap_positive(edges[code] - edges[0], period) * 1e12);
    });
}
