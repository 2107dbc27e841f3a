// ----------------------------------------------------------------------------
// period_pwl.cpp  one settled period as a repeating PWL source
// ----------------------------------------------------------------------------
#include "clocking.hpp"
#include "options.hpp"
#include "waveform.hpp"

#include <cstdio>
#include <fstream>
#include <stdexcept>

int main(int argc, char** argv) {
    return measure::run_tool("period_pwl", [&] {
        const measure::Options options(argc, argv, {"wave", "from", "period", "step", "signal", "out"});
        const auto table = measure::read_table(options.text("wave"));
        const double from = options.number("from");
        const double period = options.number("period");
        const double step = options.number("step", 2e-12);

        std::ofstream out(options.text("out"));
        if (!out) throw std::runtime_error("cannot write " + options.text("out"));
        for (const auto& pair : options.texts("signal")) {
            const auto split = pair.rfind('=');
            if (split == std::string::npos || split == 0 || split + 1 == pair.size())
                throw std::runtime_error("--signal takes COLUMN=NODE, got '" + pair + "'");
            const std::string column = pair.substr(0, split);
            const std::string node = pair.substr(split + 1);
            const auto points = measure::one_period(table.scale(), table.column(column), from, period, step);

            out << "V" << node << " " << node << " 0 pwl(";
            char buffer[64];
            for (std::size_t i = 0; i < points.size(); ++i) {
                std::snprintf(buffer, sizeof buffer, "%s%.6g %.6g", i ? " " : "", points[i].first, points[i].second);
                if (i && i % 6 == 0) out << "\n+";
                out << buffer;
            }
            out << ") r=0\n";
        }
        if (!out) throw std::runtime_error("write to " + options.text("out") + " failed");
    });
}
