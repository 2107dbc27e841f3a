// ----------------------------------------------------------------------------
// interp_steps.cpp  phase and step of every interpolator code
// ----------------------------------------------------------------------------
#include "interp_steps.hpp"
#include "options.hpp"
#include "waveform.hpp"

#include <stdexcept>
#include <string>

int main(int argc, char** argv) {
    return measure::run_tool("interp_steps", [&] {
        const measure::Options options(argc, argv, {"wave", "windows", "reference", "period"});
        const long windows = options.integer("windows");
        const double reference = options.number("reference");
        const double period = options.number("period", 200e-12);
        if (windows < 3) throw std::runtime_error("--windows must be at least 3");

        // the clock and the mark are judged at half the receive supply
        const auto wave = measure::read_table(options.text("wave"));
        const double threshold = 0.5 * wave.column("v(vrx)").front();
        const auto edges = measure::window_edges(wave, "v(clk)", "v(s_mark)", threshold, static_cast<int>(windows),
                                                 period);
        const auto steps = measure::interp_steps(edges, reference, period);

        measure::print_figure("step_max_ps", steps.step_max * 1e12);
        measure::print_figure("step_min_ps", steps.step_min * 1e12);
        measure::print_figure("reversals", steps.reversals);
        measure::print_figure("wrap_repeat_ps", steps.repeat_error * 1e12);
        measure::print_figure("phase_code0_ps", steps.phase.front() * 1e12);
        measure::print_figure("phase_ps_wrap", steps.phase.back() * 1e12);
        for (std::size_t code = 0; code + 1 < steps.phase.size(); ++code)
            measure::print_figure("phase_ps_" + std::to_string(code), steps.phase[code] * 1e12);
    });
}
