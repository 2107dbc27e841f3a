// ----------------------------------------------------------------------------
// spine_sources.cpp  captured clock period as held-start sine sources
// ----------------------------------------------------------------------------
#include "block_runs.hpp"
#include "options.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>

namespace {

constexpr double pi = 3.14159265358979323846;

}  // namespace

// Each node gets a chain of series sources: its mean, one sine a harmonic
// starting at --start, and a step that cancels the sines' held values until
// then. The node therefore sits at its mean until --start, so a differential
// pair starts balanced, and follows the captured period after it.
int main(int argc, char** argv) {
    return measure::run_tool("spine_sources", [&] {
        const measure::Options options(argc, argv, {"wave", "from", "period", "harmonics", "start", "signal", "out"});
        const auto table = measure::read_table(options.text("wave"));
        const double from = options.number("from");
        const double period = options.number("period");
        const double start = options.number("start");
        const long harmonics = options.integer("harmonics", 7);
        if (!(start > 0.0)) throw std::runtime_error("--start must be positive");

        std::ofstream out(options.text("out"));
        if (!out) throw std::runtime_error("cannot write " + options.text("out"));
        char buffer[256];
        double worst = 0.0;
        for (const auto& pair : options.texts("signal")) {
            const auto split = pair.rfind('=');
            if (split == std::string::npos || split == 0 || split + 1 == pair.size())
                throw std::runtime_error("--signal takes COLUMN=NODE, got '" + pair + "'");
            const std::string column = pair.substr(0, split);
            const std::string node = pair.substr(split + 1);
            const auto& v = table.column(column);
            const auto series = measure::periodic_series(table.scale(), v, from, period, static_cast<int>(harmonics));

            // fit error over the captured period
            for (int i = 0; i < 200; ++i) {
                const double t = period * i / 200.0;
                worst = std::max(worst, std::fabs(measure::series_value(series, t)
                                                  - measure::interpolate(table.scale(), v, from + t)));
            }

            double held = 0.0;
            out << "* " << node << "\n";
            std::snprintf(buffer, sizeof buffer, "V%s_mean %s_s0 0 dc %.9g\n", node.c_str(), node.c_str(), series.mean);
            out << buffer;
            std::string below = node + "_s0";
            for (const auto& harmonic : series.harmonics) {
                // ngspice's sine holds amplitude * sin(phase) until its delay
                const double phase_deg = (harmonic.phase + 0.5 * pi) * 180.0 / pi;
                held += harmonic.amplitude * std::sin(harmonic.phase + 0.5 * pi);
                const std::string above = node + "_s" + std::to_string(harmonic.order);
                std::snprintf(buffer, sizeof buffer, "V%s_h%d %s %s sin(0 %.9g %.9g %.9g 0 %.6f)\n", node.c_str(),
                              harmonic.order, above.c_str(), below.c_str(), harmonic.amplitude,
                              harmonic.order / period, start, phase_deg);
                out << buffer;
                below = above;
            }
            std::snprintf(buffer, sizeof buffer, "V%s_hold %s %s pwl(0 %.9g %.9g %.9g %.9g 0)\n", node.c_str(),
                          node.c_str(), below.c_str(), -held, start, -held, start + 5e-12);
            out << buffer;
        }
        if (!out) throw std::runtime_error("write to " + options.text("out") + " failed");
        measure::print_figure("spine_fit_error_mv", worst * 1e3);
    });
}
