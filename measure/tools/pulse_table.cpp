// ----------------------------------------------------------------------------
// pulse_table.cpp  lone-one pulse responses at the victim's receive pad
// ----------------------------------------------------------------------------
#include "block_runs.hpp"
#include "options.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

std::vector<double> pad_against_ref(const measure::Table& table) {
    const auto& pad = table.column("v(rxpad)");
    const auto& ref = table.column("v(ref)");
    std::vector<double> d(pad.size());
    for (std::size_t i = 0; i < pad.size(); ++i) d[i] = pad[i] - ref[i];
    return d;
}

}  // namespace

int main(int argc, char** argv) {
    return measure::run_tool("pulse_table", [&] {
        const measure::Options options(argc, argv, {"victim-wave", "victim-ref", "victim-baseline",
                                                    "neighbour-wave", "left-ref", "right-ref", "neighbour-baseline",
                                                    "baseline-period", "before", "after", "step", "out"});
        const double period = options.number("baseline-period", 800e-12);
        const double before = options.number("before", 100e-12);
        const double after = options.number("after", 1900e-12);
        const double step = options.number("step", 1e-12);

        const auto victim_table = measure::read_table(options.text("victim-wave"));
        const auto neighbour_table = measure::read_table(options.text("neighbour-wave"));
        const auto victim_v = pad_against_ref(victim_table);
        const auto neighbour_v = pad_against_ref(neighbour_table);

        const double victim_baseline = options.number("victim-baseline");
        const double neighbour_baseline = options.number("neighbour-baseline");
        const auto victim = measure::pulse_response(victim_table.scale(), victim_v, victim_baseline, period,
                                                    options.number("victim-ref"), before, after, step);
        const auto left = measure::pulse_response(neighbour_table.scale(), neighbour_v, neighbour_baseline, period,
                                                  options.number("left-ref"), before, after, step);
        const auto right = measure::pulse_response(neighbour_table.scale(), neighbour_v, neighbour_baseline, period,
                                                   options.number("right-ref"), before, after, step);

        std::ofstream out(options.text("out"));
        if (!out) throw std::runtime_error("cannot write " + options.text("out"));
        out << "# change of (pad - ref) at the victim's receive pad for a lone one, from t_ref of its launch\n";
        out << "# t_ps victim_mv left_mv right_mv\n";
        double peak = 0.0;
        double peak_time = 0.0;
        double left_peak = 0.0;
        double right_peak = 0.0;
        double victim_sum = 0.0;
        for (std::size_t i = 0; i < victim.size(); ++i) {
            char line[128];
            std::snprintf(line, sizeof line, "%8.1f %10.5f %10.5f %10.5f\n", victim[i].first * 1e12,
                          victim[i].second * 1e3, left[i].second * 1e3, right[i].second * 1e3);
            out << line;
            if (victim[i].second > peak) {
                peak = victim[i].second;
                peak_time = victim[i].first;
            }
            left_peak = std::max(left_peak, std::fabs(left[i].second));
            right_peak = std::max(right_peak, std::fabs(right[i].second));
            victim_sum += victim[i].second * step;
        }
        if (!out) throw std::runtime_error("write to " + options.text("out") + " failed");
        if (!(peak > 0.0)) throw std::runtime_error("the victim's lone one gives no positive pulse");

        // zero-crossing offsets and a flat edge at the window's end would both
        // show a pulse that did not fit; the tail must have died away
        const double tail = std::fabs(victim.back().second);
        if (tail > 0.02 * peak)
            throw std::runtime_error("the victim pulse has not decayed by the end of its window ("
                                     + measure::text_of(tail * 1e3) + " mV)");

        measure::print_figure("data_latency_ps", peak_time * 1e12);
        measure::print_figure("pulse_peak_mv", peak * 1e3);
        measure::print_figure("pulse_area_mv_ui", victim_sum * 1e3 / 100e-12);
        measure::print_figure("left_peak_mv", left_peak * 1e3);
        measure::print_figure("right_peak_mv", right_peak * 1e3);
        measure::print_figure("zeros_mv", measure::window_mean(victim_table.scale(), victim_v, victim_baseline,
                                                               victim_baseline + period) * 1e3);
        measure::print_figure("pulse_tail_mv", tail * 1e3);
    });
}
