// ----------------------------------------------------------------------------
// ripple.cpp  supply ripple at one frequency, peak-to-peak
// ----------------------------------------------------------------------------
#include "fourier.hpp"
#include "options.hpp"
#include "waveform.hpp"

int main(int argc, char** argv) {
    return measure::run_tool("ripple", [&] {
        const measure::Options options(argc, argv, {"wave", "signal", "minus", "freq", "from", "to"});
        const auto table = measure::read_table(options.text("wave"));
        auto v = table.column(options.text("signal"));
        if (options.has("minus")) {
            const auto& minus = table.column(options.text("minus"));
            for (std::size_t i = 0; i < v.size(); ++i) v[i] -= minus[i];
        }
        const double freq = options.number("freq");
        const double from = options.number("from");
        const double to = options.number("to");

        // raw reading over the same whole periods
        const auto tone = measure::fourier_component(table.scale(), v, freq, from, to);
        const double raw = measure::peak_to_peak(table.scale(), v, tone.from, tone.to);
        measure::print_figure("ripple_mvpp", 2.0 * tone.amplitude * 1e3);
        measure::print_figure("ripple_raw_mvpp", raw * 1e3);
        measure::print_figure("periods", tone.periods);
    });
}
