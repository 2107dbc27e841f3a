// ----------------------------------------------------------------------------
// choose_code.cpp  interpolator code nearest the eye centre
// ----------------------------------------------------------------------------
#include "clocking.hpp"
#include "options.hpp"

int main(int argc, char** argv) {
    return measure::run_tool("choose_code", [&] {
        const measure::Options options(argc, argv, {"edges", "clock-phase", "eye-centre", "ui", "origin", "period",
                                                    "step", "codes"});
        const double ui = options.number("ui");
        const double period = options.number("period", 2.0 * ui);
        const int codes = static_cast<int>(options.integer("codes", 64));
        const auto edges = measure::read_edges(options.text("edges"), codes);
        const auto choice = measure::choose_code(edges, options.number("origin", 0.0) * 1e-12,
                                                 options.number("clock-phase") * 1e-12,
                                                 options.number("eye-centre") * 1e-12, ui, period,
                                                 options.number("step", period / codes), codes);
        measure::print_figure("pi_code", choice.code);
        measure::print_figure("predicted_error_ps", choice.error * 1e12);
        measure::print_figure("next_code", choice.next);
        measure::print_figure("codes_measured", static_cast<double>(edges.size()));
    });
}
