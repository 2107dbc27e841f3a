// ----------------------------------------------------------------------------
// clock_table.cpp  sampling instant of every code, supply sensitivity, duty
// ----------------------------------------------------------------------------
#include "block_runs.hpp"
#include "clock_table.hpp"
#include "options.hpp"
#include "waveform.hpp"

#include <stdexcept>
#include <string>

int main(int argc, char** argv) {
    return measure::run_tool("clock_table", [&] {
        const measure::Options options(argc, argv, {
            "whole", "whole-nominal-end", "whole-plus-end", "whole-minus-end", "reduced", "windows",
            "spine-start", "origin", "period", "threshold", "supply-step", "allowance", "ripple-mvpp",
            "ripple-hz", "table", "scalars"});
        measure::ClockSetup setup;
        setup.whole.period = options.number("period", 200e-12);
        setup.whole.origin = options.number("origin");
        setup.threshold = options.number("threshold");
        setup.whole.supply_step = options.number("supply-step");
        setup.allowance = options.number("allowance", 40e-12);
        setup.ripple_mvpp = options.number("ripple-mvpp");
        setup.ripple_hz = options.number("ripple-hz", 510e6);
        if (!(setup.whole.supply_step > 0.0)) throw std::runtime_error("--supply-step must be positive");
        if (!(setup.ripple_mvpp > 0.0) || !(setup.ripple_hz > 0.0))
            throw std::runtime_error("--ripple-mvpp and --ripple-hz must be positive");
        setup.whole.nominal_end = options.number("whole-nominal-end");
        setup.whole.plus_end = options.number("whole-plus-end");
        setup.whole.minus_end = options.number("whole-minus-end");
        setup.spine_start = options.number("spine-start");

        const auto table = measure::clock_table(measure::read_table(options.text("whole")),
                                                measure::read_table(options.text("reduced")),
                                                measure::read_windows(options.text("windows")), setup);
        measure::write_instants(options.text("table"), table);
        measure::write_clock_scalars(options.text("scalars"), table, setup.ripple_mvpp);

        measure::print_figure("clock_latency_code0_ps", table.latency_code0 * 1e12);
        measure::print_figure("tap_latency_ps", table.whole.latency * 1e12);
        measure::print_figure("slicer_delay_even_ps", table.even_boundary.at * 1e12);
        measure::print_figure("slicer_delay_odd_ps", table.odd_boundary.at * 1e12);
        measure::print_figure("slicer_decisions",
                              static_cast<double>(table.even_boundary.samples + table.odd_boundary.samples));
        measure::print_figure("slicer_misplaced",
                              static_cast<double>(table.even_boundary.misplaced + table.odd_boundary.misplaced));
        measure::print_figure("slicer_gap_even_ps", table.even_boundary.gap * 1e12);
        measure::print_figure("slicer_gap_odd_ps", table.odd_boundary.gap * 1e12);
        measure::print_figure("sensitivity_ps_per_mv", table.ripple.sensitivity_ps_per_mv);
        measure::print_figure("sensitivity_upstream_ps_per_mv", table.whole.upstream_ps_per_mv);
        measure::print_figure("duty_error_ps", table.ripple.duty_error * 1e12);
        measure::print_figure("duty_error_sweep_ps", table.sweep.duty_error * 1e12);
        measure::print_figure("code_step_max_ps", table.sweep.step_max * 1e12);
        measure::print_figure("code_step_min_ps", table.sweep.step_min * 1e12);
        measure::print_figure("code_reversals", table.sweep.reversals);
        for (const auto& [code, jitter] : table.ripple.jitter)
            measure::print_figure("ripple_jitter_pp_ps_code" + std::to_string(code), jitter * 1e12);
        if (table.ripple.repeated) measure::print_figure("repeat_error_ps", table.ripple.repeat_error * 1e12);
    });
}
