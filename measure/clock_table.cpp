// ----------------------------------------------------------------------------
// clock_table.cpp  sampling instants and clock figures for the model
// ----------------------------------------------------------------------------
#include "clock_table.hpp"

#include "bits.hpp"
#include "clocking.hpp"
#include "edge_jitter.hpp"
#include "options.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>

namespace measure {

namespace {

std::vector<double> difference(const Table& table, const std::string& plus, const std::string& minus) {
    const auto& a = table.column(plus);
    const auto& b = table.column(minus);
    std::vector<double> d(a.size());
    for (std::size_t i = 0; i < a.size(); ++i) d[i] = a[i] - b[i];
    return d;
}

}  // namespace

// ----------------------------------------------------------------------------
// Edges
// ----------------------------------------------------------------------------

double first_crossing(const std::vector<double>& time, const std::vector<double>& d, double after,
                      double settled_crossing, double period) {
    double high = -1e9;
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] > settled_crossing - period && time[i] <= settled_crossing + period) high = std::max(high, d[i]);
    const auto halves = crossings(time, d, 0.5 * high, Edge::rising, settled_crossing);
    if (halves.empty()) throw std::runtime_error("no settled half-swing crossing");
    const double rise = halves.front() - settled_crossing;
    if (!(rise > 0.0) || rise > 0.5 * period) throw std::runtime_error("settled clock has no clean rising edge");
    const auto starts = crossings(time, d, 0.5 * high, Edge::rising, after);
    if (starts.empty()) throw std::runtime_error("clock never reaches half its swing");
    return starts.front() - rise;
}

std::vector<DecisionSample> slicer_decisions(const std::vector<double>& time, const std::vector<double>& q,
                                             const std::vector<double>& clock_edges,
                                             const std::vector<double>& rising, const std::vector<double>& falling,
                                             double threshold, double period, double from, double to) {
    std::vector<DecisionSample> samples;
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
        const bool one = interpolate(time, q, clock_edges[k + 1]) > threshold;
        samples.push_back({nearest, up ? one : !one});
    }
    return samples;
}

// ----------------------------------------------------------------------------
// Whole clock path
// ----------------------------------------------------------------------------

WholePath whole_path(const Table& whole, const WholeSetup& setup) {
    if (!(setup.supply_step > 0.0)) throw std::runtime_error("the supply step must be positive");
    const double period = setup.period;
    const auto tap = difference(whole, "v(ia8p)", "v(ia8n)");
    const auto edges = crossings(whole.scale(), tap, 0.0, Edge::rising, setup.origin);
    const double nominal = last_edge(edges, setup.nominal_end - period, setup.nominal_end);
    const double plus = last_edge(edges, setup.plus_end - period, setup.plus_end);
    const double minus = last_edge(edges, setup.minus_end - period, setup.minus_end);

    WholePath path;
    path.phase = wrap_positive(nominal - setup.origin, period);
    path.latency = unwrap_latency(
        path.phase, first_crossing(whole.scale(), tap, setup.origin, nominal, period) - setup.origin, period);
    path.upstream_ps_per_mv = wrap_centred(minus - plus, period) / (2.0 * setup.supply_step) * 1e9;
    return path;
}

// ----------------------------------------------------------------------------
// Code sweep
// ----------------------------------------------------------------------------

CodeSweep code_sweep(const std::map<int, CodeEdges>& edges, double period) {
    const int codes = static_cast<int>(edges.size());
    if (codes < 2 || edges.begin()->first != 0 || edges.rbegin()->first != codes - 1)
        throw std::runtime_error("the sweep does not hold codes 0 to " + std::to_string(codes - 1) + " once each");

    CodeSweep sweep;
    sweep.step_min = 1e9;
    for (const auto& [code, here] : edges) {
        const auto& next = edges.at((code + 1) % codes);
        const double move = wrap_centred(next.even - here.even - period / codes, period) + period / codes;
        sweep.step_max = std::max(sweep.step_max, move);
        sweep.step_min = std::min(sweep.step_min, move);
        if (move <= 0.0) ++sweep.reversals;
        sweep.duty_error = std::max(sweep.duty_error, std::fabs(wrap_centred(here.odd - here.even - period / 2, period)));
    }
    return sweep;
}

// ----------------------------------------------------------------------------
// Supply ripple
// ----------------------------------------------------------------------------

RippleFigures ripple_figures(const Table& reduced, const std::vector<Window>& windows, double code0_even,
                             double period, double ripple_hz, double ripple_mvpp) {
    if (!(ripple_mvpp > 0.0) || !(ripple_hz > 0.0))
        throw std::runtime_error("the ripple's size and frequency must be positive");
    const auto& time = reduced.scale();
    std::vector<double> half_supply;
    for (const double supply : reduced.column("v(vddrx_die)")) half_supply.push_back(0.5 * supply);

    RippleFigures figures;
    for (const auto& window : windows) {
        if (window.kind != "ripple") continue;
        const auto even = rising_crossings(time, reduced.column("v(clk)"), half_supply, window.start, window.end);
        const auto odd = rising_crossings(time, reduced.column("v(clkb)"), half_supply, window.start, window.end);
        double jitter = 0.0;
        for (const auto* edges : {&even, &odd}) {
            const double pp = grid_jitter(*edges, period, ripple_hz).fitted_peak_to_peak;
            jitter = std::max(jitter, pp);
            figures.sensitivity_ps_per_mv = std::max(figures.sensitivity_ps_per_mv, pp * 1e12 / ripple_mvpp);
        }
        figures.jitter[window.code] = jitter;
        for (const double edge : even) {
            const auto next = std::upper_bound(odd.begin(), odd.end(), edge);
            if (next != odd.end() && *next - edge < period)
                figures.duty_error = std::max(figures.duty_error, std::fabs(*next - edge - period / 2));
        }

        // code 0 after the sweep, its ripple averaged out over the window
        if (window.code == 0 && !figures.repeated) {
            double sum = 0.0;
            for (const double edge : even) sum += wrap_centred(edge - code0_even, period);
            figures.repeat_error = sum / static_cast<double>(even.size());
            figures.repeated = true;
        }
    }
    if (figures.jitter.empty()) throw std::runtime_error("the schedule has no ripple windows");
    return figures;
}

// ----------------------------------------------------------------------------
// Whole table
// ----------------------------------------------------------------------------

ClockTable clock_table(const Table& whole, const Table& reduced, const std::vector<Window>& windows,
                       const ClockSetup& setup) {
    const double period = setup.whole.period;
    ClockTable table;
    table.whole = whole_path(whole, setup.whole);

    // stepping run against its own far-tap pins
    const auto& time = reduced.scale();
    const auto pin = difference(reduced, "v(ip)", "v(in)");
    const auto pin_edges = crossings(time, pin, 0.0, Edge::rising, 0.0);
    const auto even_edges = crossings(time, reduced.column("v(clk)"), setup.threshold, Edge::rising, 0.0);
    const auto odd_edges = crossings(time, reduced.column("v(clkb)"), setup.threshold, Edge::rising, 0.0);

    if (windows.empty() || windows.front().kind != "settle" || windows.front().code != 0)
        throw std::runtime_error("the schedule must start with code 0 settling");
    const double settle_end = windows.front().end;
    const double pin_reference = last_edge(pin_edges, settle_end - period, settle_end);
    const auto ripple_start = std::find_if(windows.begin(), windows.end(),
                                           [](const Window& window) { return window.kind == "ripple_settle"; });
    if (ripple_start == windows.end()) throw std::runtime_error("the schedule has no ripple windows");
    const double sweep_end = ripple_start->start;

    // slicer sampling delay from the probe, before the ripple starts
    const auto input = difference(reduced, "v(prep)", "v(pren)");
    const auto up = crossings(time, input, 0.0, Edge::rising, 0.0);
    const auto down = crossings(time, input, 0.0, Edge::falling, 0.0);
    table.even_boundary = decision_boundary(slicer_decisions(time, reduced.column("v(even)"), even_edges, up, down,
                                                             setup.threshold, period, settle_end, sweep_end));
    table.odd_boundary = decision_boundary(slicer_decisions(time, reduced.column("v(odd)"), odd_edges, up, down,
                                                            setup.threshold, period, settle_end, sweep_end));
    for (const auto* boundary : {&table.even_boundary, &table.odd_boundary})
        if (boundary->misplaced * 50 > boundary->samples || boundary->gap > 5e-12)
            throw std::runtime_error("slicer decisions give no clear sampling instant ("
                                     + std::to_string(boundary->misplaced) + " of "
                                     + std::to_string(boundary->samples) + " misplaced, gap "
                                     + text_of(boundary->gap * 1e12) + " ps)");

    // judged edges of every code; every window must hold both clocks' edges
    for (const auto& window : windows) {
        const CodeEdges judged{last_edge(even_edges, window.start, window.end + setup.allowance),
                               last_edge(odd_edges, window.start, window.end + setup.allowance)};
        if (window.kind == "settle" || window.kind == "step") table.edges[window.code] = judged;
    }
    const int codes = static_cast<int>(table.edges.size());
    if (codes != 64 || table.edges.begin()->first != 0 || table.edges.rbegin()->first != 63)
        throw std::runtime_error("the schedule does not cover codes 0 to 63 once each");
    table.sweep = code_sweep(table.edges, period);

    // sampling instants, absolute from the bench clock
    for (const auto& [code, edges] : table.edges)
        table.instants[code] = {
            wrap_positive(table.whole.phase + (edges.even - pin_reference) + table.even_boundary.at, period),
            wrap_positive(table.whole.phase + (edges.odd - pin_reference) + table.odd_boundary.at, period)};

    // latency from the bench clock to the slicer clock at code 0, whole periods included
    const double pin_first = first_crossing(time, pin, setup.spine_start, pin_reference, period);
    const double lane_first = last_edge(even_edges, pin_first, pin_first + 2 * period);
    table.lane_latency = unwrap_latency(wrap_positive(table.edges.at(0).even - pin_reference, period),
                                        lane_first - pin_first, period);
    table.latency_code0 = table.whole.latency + table.lane_latency + table.even_boundary.at;

    // The spine follows the die supply as it did in the whole run's steps,
    // so the ripple acts on the whole path.
    table.ripple = ripple_figures(reduced, windows, table.edges.at(0).even, period, setup.ripple_hz, setup.ripple_mvpp);
    return table;
}

void write_instants(const std::string& path, const ClockTable& table) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "# sampling instants from the bench transmit clock, slicer delay included\n";
    out << "# code even_ps odd_ps\n";
    for (const auto& [code, instant] : table.instants) {
        char line[96];
        std::snprintf(line, sizeof line, "%2d %9.4f %9.4f\n", code, instant.even * 1e12, instant.odd * 1e12);
        out << line;
    }
    out.close();
    if (!out) throw std::runtime_error("write to " + path + " failed");
}

void write_clock_scalars(const std::string& path, const ClockTable& table, double ripple_mvpp) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    char line[128];
    std::snprintf(line, sizeof line, "sensitivity_ps_per_mv = %.5f\n", table.ripple.sensitivity_ps_per_mv);
    out << line;
    std::snprintf(line, sizeof line, "duty_error_ps = %.4f\n", table.ripple.duty_error * 1e12);
    out << line;
    std::snprintf(line, sizeof line, "ripple_mvpp = %.4g\n", ripple_mvpp);
    out << line;
    out.close();
    if (!out) throw std::runtime_error("write to " + path + " failed");
}

}  // namespace measure
