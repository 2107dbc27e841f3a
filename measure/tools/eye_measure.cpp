// ----------------------------------------------------------------------------
// eye_measure.cpp  eye of a waveform against the sent bits
// ----------------------------------------------------------------------------
#include "bits.hpp"
#include "eye.hpp"
#include "options.hpp"
#include "waveform.hpp"

#include <climits>
#include <stdexcept>

int main(int argc, char** argv) {
    return measure::run_tool("eye_measure", [&] {
        const measure::Options options(
            argc, argv, {"wave", "signal", "minus", "bits", "ui", "t0", "from", "to", "max-offset", "phase-steps", "threshold"});
        const auto table = measure::read_table(options.text("wave"));
        auto v = table.column(options.text("signal"));
        if (options.has("minus")) {
            const auto& minus = table.column(options.text("minus"));
            for (std::size_t i = 0; i < v.size(); ++i) v[i] -= minus[i];
        }
        const auto bits = measure::read_bits(options.text("bits"));

        measure::EyeSetup setup;
        setup.ui = options.number("ui");
        setup.t0 = options.number("t0");
        setup.from = options.number("from");
        setup.to = options.number("to");
        const long max_offset = options.integer("max-offset", 0);
        const long phase_steps = options.integer("phase-steps", 200);
        if (max_offset < 0 || max_offset > 100000) throw std::runtime_error("--max-offset out of range");
        if (phase_steps < 4 || phase_steps > 100000) throw std::runtime_error("--phase-steps out of range");
        setup.max_offset = static_cast<int>(max_offset);
        setup.phase_steps = static_cast<int>(phase_steps);
        if (options.has("threshold")) setup.threshold = options.number("threshold");

        const auto eye = measure::measure_eye(table.scale(), v, bits, setup);
        measure::print_figure("eye_height_mv", eye.height * 1e3);
        measure::print_figure("eye_width_ui", eye.width_ui);
        measure::print_figure("eye_width_threshold_ui", eye.width_threshold_ui);
        measure::print_figure("eye_centre_ps", eye.centre * 1e12);
        measure::print_figure("eye_centre_abs_ps", eye.centre_time * 1e12);
        measure::print_figure("bit_offset", eye.bit_offset);
        measure::print_figure("eye_bits", static_cast<double>(eye.bits));
    });
}
