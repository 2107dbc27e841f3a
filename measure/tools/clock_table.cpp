// ----------------------------------------------------------------------------
// clock_table.cpp  sampling instant of every code, supply sensitivity, duty
// ----------------------------------------------------------------------------
#include "bits.hpp"
#include "block_runs.hpp"
#include "clocking.hpp"
#include "edge_jitter.hpp"
#include "options.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using measure::Edge;

std::vector<double> difference(const measure::Table& table, const std::string& plus, const std::string& minus) {
    const auto& a = table.column(plus);
    const auto& b = table.column(minus);
    std::vector<double> d(a.size());
    for (std::size_t i = 0; i < a.size(); ++i) d[i] = a[i] - b[i];
    return d;
}

// First zero crossing of a clock that starts from a balanced rest: the first
// time it passes half its settled swing, less the settled delay from its zero
// crossing to that level.
double first_crossing(const std::vector<double>& time, const std::vector<double>& d, double after,
                      double settled_crossing, double period) {
    double high = -1e9;
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] > settled_crossing - period && time[i] <= settled_crossing + period) high = std::max(high, d[i]);
    const auto halves = measure::crossings(time, d, 0.5 * high, Edge::rising, settled_crossing);
    if (halves.empty()) throw std::runtime_error("no settled half-swing crossing");
    const double rise = halves.front() - settled_crossing;
    if (!(rise > 0.0) || rise > 0.5 * period) throw std::runtime_error("settled clock has no clean rising edge");
    const auto starts = measure::crossings(time, d, 0.5 * high, Edge::rising, after);
    if (starts.empty()) throw std::runtime_error("clock never reaches half its swing");
    return starts.front() - rise;
}

// Decisions of one slicer against the probe's input crossings, for clock
// edges in [from, to).
std::vector<measure::DecisionSample> decisions(const std::vector<double>& time, const std::vector<double>& q,
                                               const std::vector<double>& clock_edges,
                                               const std::vector<double>& rising, const std::vector<double>& falling,
                                               double threshold, double period, double from, double to) {
    std::vector<measure::DecisionSample> samples;
    for (std::size_t k = 0; k + 1 < clock_edges.size(); ++k) {
        const double edge = clock_edges[k];
        if (edge < from || edge >= to) continue;
        double nearest = 1e9;
        bool up = false;
        for (double x : rising)
            if (std::fabs(x - edge) < std::fabs(nearest)) {
                nearest = x - edge;
                up = true;
            }
        for (double x : falling)
            if (std::fabs(x - edge) < std::fabs(nearest)) {
                nearest = x - edge;
                up = false;
            }
        if (std::fabs(nearest) >= 0.5 * period) continue;
        const bool one = measure::interpolate(time, q, clock_edges[k + 1]) > threshold;
        samples.push_back({nearest, up ? one : !one});
    }
    return samples;
}

struct Edges {
    double even = 0.0;
    double odd = 0.0;
};

}  // namespace

int main(int argc, char** argv) {
    return measure::run_tool("clock_table", [&] {
        const measure::Options options(argc, argv, {
            "whole", "whole-nominal-end", "whole-plus-end", "whole-minus-end", "reduced", "windows",
            "spine-start", "origin", "period", "threshold", "supply-step", "allowance", "ripple-mvpp",
            "ripple-hz", "table", "scalars"});
        const double period = options.number("period", 200e-12);
        const double origin = options.number("origin");
        const double threshold = options.number("threshold");
        const double step = options.number("supply-step");
        const double allowance = options.number("allowance", 40e-12);
        const double ripple = options.number("ripple-mvpp");
        const double ripple_hz = options.number("ripple-hz", 510e6);
        if (!(step > 0.0)) throw std::runtime_error("--supply-step must be positive");
        if (!(ripple > 0.0) || !(ripple_hz > 0.0)) throw std::runtime_error("--ripple-mvpp and --ripple-hz must be positive");

        // ----------------------------------------------------------------------------
        // Whole clock path: far tap against the bench clock
        // ----------------------------------------------------------------------------
        const auto whole = measure::read_table(options.text("whole"));
        const auto tap = difference(whole, "v(ia8p)", "v(ia8n)");
        const auto tap_edges = measure::crossings(whole.scale(), tap, 0.0, Edge::rising, origin);
        const double nominal_end = options.number("whole-nominal-end");
        const double tap_nominal = measure::last_edge(tap_edges, nominal_end - period, nominal_end);
        const double tap_plus = measure::last_edge(tap_edges, options.number("whole-plus-end") - period,
                                                   options.number("whole-plus-end"));
        const double tap_minus = measure::last_edge(tap_edges, options.number("whole-minus-end") - period,
                                                    options.number("whole-minus-end"));
        const double tap_phase = measure::wrap_positive(tap_nominal - origin, period);
        const double tap_latency = measure::unwrap_latency(
            tap_phase, first_crossing(whole.scale(), tap, origin, tap_nominal, period) - origin, period);
        // ps/mV, positive when the delay grows as the supply falls
        const double upstream = measure::wrap_centred(tap_minus - tap_plus, period) / (2.0 * step) * 1e9;

        // ----------------------------------------------------------------------------
        // Stepping run: lane clock against its own far-tap pins
        // ----------------------------------------------------------------------------
        const auto reduced = measure::read_table(options.text("reduced"));
        const auto& time = reduced.scale();
        const auto windows = measure::read_windows(options.text("windows"));
        const auto pin = difference(reduced, "v(ip)", "v(in)");
        const auto pin_edges = measure::crossings(time, pin, 0.0, Edge::rising, 0.0);
        const auto even_edges = measure::crossings(time, reduced.column("v(clk)"), threshold, Edge::rising, 0.0);
        const auto odd_edges = measure::crossings(time, reduced.column("v(clkb)"), threshold, Edge::rising, 0.0);

        if (windows.front().kind != "settle" || windows.front().code != 0)
            throw std::runtime_error("the schedule must start with code 0 settling");
        const double settle_end = windows.front().end;
        const double pin_reference = measure::last_edge(pin_edges, settle_end - period, settle_end);
        const auto ripple_start = std::find_if(windows.begin(), windows.end(),
                                               [](const measure::Window& window) { return window.kind == "ripple_settle"; });
        if (ripple_start == windows.end()) throw std::runtime_error("the schedule has no ripple windows");
        const double sweep_end = ripple_start->start;

        std::vector<Edges> judged;
        for (const auto& window : windows)
            judged.push_back({measure::last_edge(even_edges, window.start, window.end + allowance),
                              measure::last_edge(odd_edges, window.start, window.end + allowance)});

        // ----------------------------------------------------------------------------
        // Slicer sampling delay from the probe, before the ripple starts
        // ----------------------------------------------------------------------------
        const auto input = difference(reduced, "v(prep)", "v(pren)");
        const auto up = measure::crossings(time, input, 0.0, Edge::rising, 0.0);
        const auto down = measure::crossings(time, input, 0.0, Edge::falling, 0.0);
        const auto even_boundary = measure::decision_boundary(
            decisions(time, reduced.column("v(even)"), even_edges, up, down, threshold, period, settle_end, sweep_end));
        const auto odd_boundary = measure::decision_boundary(
            decisions(time, reduced.column("v(odd)"), odd_edges, up, down, threshold, period, settle_end, sweep_end));
        for (const auto* boundary : {&even_boundary, &odd_boundary})
            if (boundary->misplaced * 50 > boundary->samples || boundary->gap > 5e-12)
                throw std::runtime_error("slicer decisions give no clear sampling instant ("
                                         + std::to_string(boundary->misplaced) + " of "
                                         + std::to_string(boundary->samples) + " misplaced, gap "
                                         + measure::text_of(boundary->gap * 1e12) + " ps)");

        // ----------------------------------------------------------------------------
        // Sampling instants of every code, absolute from the bench clock
        // ----------------------------------------------------------------------------
        std::map<int, Edges> table;
        for (std::size_t i = 0; i < windows.size(); ++i)
            if (windows[i].kind == "settle" || windows[i].kind == "step") table[windows[i].code] = judged[i];
        const int codes = static_cast<int>(table.size());
        if (codes != 64 || table.begin()->first != 0 || table.rbegin()->first != 63)
            throw std::runtime_error("the schedule does not cover codes 0 to 63 once each");

        const auto instant = [&](double edge, double delay) {
            return measure::wrap_positive(tap_phase + (edge - pin_reference) + delay, period);
        };
        std::ofstream out(options.text("table"));
        if (!out) throw std::runtime_error("cannot write " + options.text("table"));
        out << "# sampling instants from the bench transmit clock, slicer delay included\n";
        out << "# code even_ps odd_ps\n";
        double step_max = 0.0;
        double step_min = 1e9;
        double duty_sweep = 0.0;
        int reversals = 0;
        for (const auto& [code, edges] : table) {
            char line[96];
            std::snprintf(line, sizeof line, "%2d %9.4f %9.4f\n", code,
                          instant(edges.even, even_boundary.at) * 1e12, instant(edges.odd, odd_boundary.at) * 1e12);
            out << line;
            const auto& next = table.at((code + 1) % codes);
            const double move = measure::wrap_centred(next.even - edges.even - period / codes, period) + period / codes;
            step_max = std::max(step_max, move);
            step_min = std::min(step_min, move);
            if (move <= 0.0) ++reversals;
            duty_sweep = std::max(duty_sweep, std::fabs(measure::wrap_centred(edges.odd - edges.even - period / 2, period)));
        }
        if (!out) throw std::runtime_error("write to " + options.text("table") + " failed");

        // latency from the bench clock to the slicer clock at code 0, whole periods included
        const double pin_first = first_crossing(time, pin, options.number("spine-start"), pin_reference, period);
        const double lane_first = measure::last_edge(even_edges, pin_first, pin_first + 2 * period);
        const double lane_latency = measure::unwrap_latency(
            measure::wrap_positive(table.at(0).even - pin_reference, period), lane_first - pin_first, period);

        // ----------------------------------------------------------------------------
        // Supply sensitivity and duty-cycle error at the ripple codes
        // ----------------------------------------------------------------------------
        // The spine follows the die supply as it did in the whole run's steps,
        // so the ripple acts on the whole path. Each slicer clock is timed
        // where it rises through half the die supply, and its edges over one
        // ripple period are fitted with a line and a sinusoid at the ripple
        // frequency, as the ripple bench judges them. The sensitivity is the
        // sinusoid's peak to peak over the ripple's.
        std::vector<double> half_supply;
        for (const double supply : reduced.column("v(vddrx_die)")) half_supply.push_back(0.5 * supply);
        double sensitivity = 0.0;
        double duty = 0.0;
        double repeat = 0.0;
        bool repeated = false;
        std::map<int, double> ripple_jitter;
        for (const auto& window : windows) {
            if (window.kind != "ripple") continue;
            const auto even = measure::rising_crossings(time, reduced.column("v(clk)"), half_supply, window.start, window.end);
            const auto odd = measure::rising_crossings(time, reduced.column("v(clkb)"), half_supply, window.start, window.end);
            double jitter = 0.0;
            for (const auto* edges : {&even, &odd}) {
                const double pp = measure::grid_jitter(*edges, period, ripple_hz).fitted_peak_to_peak;
                jitter = std::max(jitter, pp);
                sensitivity = std::max(sensitivity, pp * 1e12 / ripple);
            }
            ripple_jitter[window.code] = jitter;
            for (const double edge : even) {
                const auto next = std::upper_bound(odd.begin(), odd.end(), edge);
                if (next != odd.end() && *next - edge < period)
                    duty = std::max(duty, std::fabs(*next - edge - period / 2));
            }

            // code 0 after the sweep, its ripple averaged out over the window
            if (window.code == 0 && !repeated) {
                double sum = 0.0;
                for (const double edge : even) sum += measure::wrap_centred(edge - table.at(0).even, period);
                repeat = sum / static_cast<double>(even.size());
                repeated = true;
            }
        }
        if (ripple_jitter.empty()) throw std::runtime_error("the schedule has no ripple windows");

        std::ofstream scalars(options.text("scalars"));
        if (!scalars) throw std::runtime_error("cannot write " + options.text("scalars"));
        char line[128];
        std::snprintf(line, sizeof line, "sensitivity_ps_per_mv = %.5f\n", sensitivity);
        scalars << line;
        std::snprintf(line, sizeof line, "duty_error_ps = %.4f\n", duty * 1e12);
        scalars << line;
        std::snprintf(line, sizeof line, "ripple_mvpp = %.4g\n", ripple);
        scalars << line;
        if (!scalars) throw std::runtime_error("write to " + options.text("scalars") + " failed");

        measure::print_figure("clock_latency_code0_ps", (tap_latency + lane_latency + even_boundary.at) * 1e12);
        measure::print_figure("tap_latency_ps", tap_latency * 1e12);
        measure::print_figure("slicer_delay_even_ps", even_boundary.at * 1e12);
        measure::print_figure("slicer_delay_odd_ps", odd_boundary.at * 1e12);
        measure::print_figure("slicer_decisions", static_cast<double>(even_boundary.samples + odd_boundary.samples));
        measure::print_figure("slicer_misplaced", static_cast<double>(even_boundary.misplaced + odd_boundary.misplaced));
        measure::print_figure("slicer_gap_even_ps", even_boundary.gap * 1e12);
        measure::print_figure("slicer_gap_odd_ps", odd_boundary.gap * 1e12);
        measure::print_figure("sensitivity_ps_per_mv", sensitivity);
        measure::print_figure("sensitivity_upstream_ps_per_mv", upstream);
        measure::print_figure("duty_error_ps", duty * 1e12);
        measure::print_figure("duty_error_sweep_ps", duty_sweep * 1e12);
        measure::print_figure("code_step_max_ps", step_max * 1e12);
        measure::print_figure("code_step_min_ps", step_min * 1e12);
        measure::print_figure("code_reversals", reversals);
        for (const auto& [code, jitter] : ripple_jitter)
            measure::print_figure("ripple_jitter_pp_ps_code" + std::to_string(code), jitter * 1e12);
        if (repeated) measure::print_figure("repeat_error_ps", repeat * 1e12);
    });
}
