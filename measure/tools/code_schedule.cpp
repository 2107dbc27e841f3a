// ----------------------------------------------------------------------------
// code_schedule.cpp  code and supply sources of the stepping run
// ----------------------------------------------------------------------------
#include "block_runs.hpp"
#include "options.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

std::vector<int> code_list(const std::string& text) {
    std::vector<int> codes;
    for (const auto& field : measure::split_list(text, ','))
        codes.push_back(static_cast<int>(measure::parse_integer(field, "code list")));
    return codes;
}

// A PWL source that holds each window's value from its start, with ramps.
void write_pwl(std::ostream& out, const std::string& name, const std::string& node,
               const std::vector<measure::Window>& windows, const std::vector<std::string>& values, double ramp) {
    out << name << " " << node << " 0 pwl(0 " << values.front();
    int count = 1;
    for (std::size_t i = 1; i < windows.size(); ++i) {
        if (values[i] == values[i - 1]) continue;
        char times[64];
        std::snprintf(times, sizeof times, "%.9g", windows[i].start);
        out << (count % 3 == 0 ? "\n+ " : " ") << times << " " << values[i - 1];
        std::snprintf(times, sizeof times, "%.9g", windows[i].start + ramp);
        out << " " << times << " " << values[i];
        ++count;
    }
    out << ")\n";
}

}  // namespace

int main(int argc, char** argv) {
    return measure::run_tool("code_schedule", [&] {
        const measure::Options options(argc, argv, {"period", "settle", "even-phase", "lead", "step-periods", "long-periods", "long-codes",
                                                    "ripple-codes", "ripple-hz", "ripple-mvpp", "ripple-lead",
                                                    "ripple-settle", "ripple-delay", "ramp", "sources", "windows"});
        measure::ScheduleSetup setup;
        setup.period = options.number("period", setup.period);
        setup.settle = options.number("settle", setup.settle);
        setup.even_phase = options.number("even-phase");
        setup.lead = options.number("lead", setup.lead);
        setup.step_periods = static_cast<int>(options.integer("step-periods", setup.step_periods));
        setup.long_periods = static_cast<int>(options.integer("long-periods", setup.long_periods));
        setup.long_codes = code_list(options.text("long-codes"));
        setup.ripple_codes = code_list(options.text("ripple-codes"));
        setup.ripple_period = 1 / options.number("ripple-hz", 510e6);
        setup.ripple_lead = options.number("ripple-lead", setup.ripple_lead);
        setup.ripple_settle = options.number("ripple-settle", setup.ripple_settle);
        setup.ripple_delay = options.number("ripple-delay", setup.ripple_delay);
        const double ripple_mvpp = options.number("ripple-mvpp");
        const double ramp = options.number("ramp", 20e-12);
        if (!(ripple_mvpp > 0.0)) throw std::runtime_error("--ripple-mvpp must be positive");
        const auto windows = measure::code_schedule(setup);

        std::ofstream out(options.text("sources"));
        if (!out) throw std::runtime_error("cannot write " + options.text("sources"));
        for (int bit = 0; bit < 6; ++bit) {
            std::vector<std::string> levels;
            for (const auto& window : windows) levels.push_back((window.code >> bit) & 1 ? "{vddrx}" : "0");
            write_pwl(out, "Vs_pi" + std::to_string(bit), "s_pi" + std::to_string(bit), windows, levels, ramp);
        }

        // The ripple starts after the code change, whose decoder and unit
        // switches need the simulator's short steps to themselves at ff.
        const auto ripple_start = std::find_if(windows.begin(), windows.end(),
                                               [](const measure::Window& window) { return window.kind == "ripple_settle"; });
        if (ripple_start == windows.end()) throw std::runtime_error("the schedule has no ripple codes");
        char supply[160];
        std::snprintf(supply, sizeof supply, "Vrx vddrx_die 0 sin({vddrx} %.6g %.9g %.9g 0 0)\n", ripple_mvpp / 2000,
                      1 / setup.ripple_period, ripple_start->start + setup.ripple_delay);
        out << supply;
        char stop[96];
        std::snprintf(stop, sizeof stop, ".param t_stop=%.9g\n", windows.back().end);
        out << stop;
        if (!out) throw std::runtime_error("write to " + options.text("sources") + " failed");

        measure::write_windows(options.text("windows"), windows);
        measure::print_figure("stepping_run_ns", windows.back().end * 1e9);
    });
}
