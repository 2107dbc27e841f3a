// ----------------------------------------------------------------------------
// block_runs.cpp  model inputs from the short block runs
// ----------------------------------------------------------------------------
#include "block_runs.hpp"

#include "clocking.hpp"
#include "fourier.hpp"
#include "options.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace measure {

namespace {

constexpr double pi = 3.14159265358979323846;

bool listed(const std::vector<int>& codes, int code) {
    return std::find(codes.begin(), codes.end(), code) != codes.end();
}

}  // namespace

// ----------------------------------------------------------------------------
// Periodic sources
// ----------------------------------------------------------------------------

PeriodicSeries periodic_series(const std::vector<double>& time, const std::vector<double>& v, double from,
                               double period, int harmonics) {
    if (!(period > 0.0)) throw std::runtime_error("periodic_series: period must be positive");
    if (harmonics < 1) throw std::runtime_error("periodic_series: need at least one harmonic");

    PeriodicSeries series;
    series.period = period;
    series.mean = window_mean(time, v, from, from + period);
    for (int order = 1; order <= harmonics; ++order) {
        const double freq = order / period;
        const auto tone = fourier_component(time, v, freq, from, from + period);
        if (tone.periods != order)
            throw std::runtime_error("periodic_series: window holds " + std::to_string(tone.periods)
                                     + " periods of harmonic " + std::to_string(order));
        // phase referred to the start of the period instead of t = 0
        const double phase = std::remainder(tone.phase + 2.0 * pi * freq * from, 2.0 * pi);
        series.harmonics.push_back({order, tone.amplitude, phase});
    }
    return series;
}

double series_value(const PeriodicSeries& series, double t) {
    double value = series.mean;
    for (const auto& harmonic : series.harmonics)
        value += harmonic.amplitude * std::cos(2.0 * pi * harmonic.order * t / series.period + harmonic.phase);
    return value;
}

// ----------------------------------------------------------------------------
// Code schedule
// ----------------------------------------------------------------------------

std::vector<Window> code_schedule(const ScheduleSetup& setup) {
    const double period = setup.period;
    if (!(period > 0.0) || setup.codes < 2) throw std::runtime_error("code_schedule: bad period or code count");
    if (!(setup.lead > 0.0) || setup.lead >= period) throw std::runtime_error("code_schedule: lead must lie inside a period");
    if (setup.step_periods < 1 || setup.long_periods < 1)
        throw std::runtime_error("code_schedule: a code needs at least one period");
    for (int code : setup.ripple_codes)
        if (code < 0 || code >= setup.codes) throw std::runtime_error("code_schedule: ripple code out of range");
    if (!(setup.ripple_period > 0.0) || setup.ripple_settle < 0.0 || setup.ripple_delay < 0.0
        || setup.ripple_delay >= setup.ripple_lead)
        throw std::runtime_error("code_schedule: bad ripple period, settling or delay");

    // phase advance of a code change, codes counted upwards around the circle
    const auto advance = [&](int from, int to) {
        const int steps = ((to - from) % setup.codes + setup.codes) % setup.codes;
        return steps * period / setup.codes;
    };
    const auto periods = [&](int code) { return listed(setup.long_codes, code) ? setup.long_periods : setup.step_periods; };

    std::vector<Window> windows;
    const double target = setup.even_phase + setup.lead;
    const double first = setup.settle + wrap_positive(target - setup.settle, period);
    windows.push_back({"settle", 0, 0.0, first});

    int previous = 0;
    double t = first;
    const auto add = [&](const std::string& kind, int code, double length) {
        windows.push_back({kind, code, t, t + length});
        t += length;
        previous = code;
    };
    for (int code = 1; code < setup.codes; ++code) add("step", code, periods(code) * period + advance(previous, code));

    for (std::size_t i = 0; i < setup.ripple_codes.size(); ++i) {
        const int code = setup.ripple_codes[i];
        add("ripple_settle", code, (i == 0 ? setup.ripple_lead : setup.ripple_settle) + advance(previous, code));
        add("ripple", code, setup.ripple_period);
    }
    return windows;
}

void write_windows(const std::string& path, const std::vector<Window>& windows) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "# kind code start_s end_s\n";
    char buffer[160];
    for (const auto& window : windows) {
        std::snprintf(buffer, sizeof buffer, "%s %d %.9g %.9g\n", window.kind.c_str(), window.code, window.start,
                      window.end);
        out << buffer;
    }
    if (!out) throw std::runtime_error("write to " + path + " failed");
}

std::vector<Window> read_windows(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open");
    std::vector<Window> windows;
    std::string line;
    std::size_t number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (line.empty() || line[0] == '#') continue;
        std::istringstream stream(line);
        Window window;
        std::string extra;
        if (!(stream >> window.kind >> window.code >> window.start >> window.end) || (stream >> extra))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": garbled window '" + line + "'");
        if (!(window.end > window.start))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": window ends before it starts");
        windows.push_back(window);
    }
    if (windows.empty()) throw std::runtime_error(path + ": no windows");
    return windows;
}

double last_edge(const std::vector<double>& edges, double from, double to) {
    double found = 0.0;
    bool any = false;
    for (double t : edges)
        if (t > from && t <= to) {
            found = t;
            any = true;
        }
    if (!any) throw std::runtime_error("no edge in (" + text_of(from) + ", " + text_of(to) + "] s");
    return found;
}

// ----------------------------------------------------------------------------
// Slicer sampling instant
// ----------------------------------------------------------------------------

Boundary decision_boundary(std::vector<DecisionSample> samples) {
    const auto before = std::count_if(samples.begin(), samples.end(), [](const auto& s) { return s.before; });
    if (before == 0 || before == static_cast<long>(samples.size()))
        throw std::runtime_error("decision_boundary: need crossings both before and after the sampling instant");
    std::sort(samples.begin(), samples.end(), [](const auto& a, const auto& b) { return a.offset < b.offset; });

    // split i puts samples [0, i) before the boundary and [i, n) after it
    const std::size_t n = samples.size();
    std::size_t misplaced = static_cast<std::size_t>(before);
    std::size_t best = misplaced;
    std::size_t best_split = 0;
    for (std::size_t i = 1; i <= n; ++i) {
        if (samples[i - 1].before)
            --misplaced;
        else
            ++misplaced;
        if (misplaced < best) {
            best = misplaced;
            best_split = i;
        }
    }
    if (best_split == 0 || best_split == n)
        throw std::runtime_error("decision_boundary: the best split leaves one side empty");

    Boundary boundary;
    boundary.at = 0.5 * (samples[best_split - 1].offset + samples[best_split].offset);
    boundary.gap = samples[best_split].offset - samples[best_split - 1].offset;
    boundary.misplaced = best;
    boundary.samples = n;
    return boundary;
}

// ----------------------------------------------------------------------------
// Pulses and steps
// ----------------------------------------------------------------------------

double window_mean(const std::vector<double>& time, const std::vector<double>& v, double from, double to) {
    if (!(to > from)) throw std::runtime_error("window_mean: window end must follow its start");
    if (from < time.front() || to > time.back())
        throw std::runtime_error("window_mean: window [" + text_of(from) + ", " + text_of(to)
                                 + "] s is not covered by the waveform");
    std::vector<double> points{from};
    for (auto it = std::upper_bound(time.begin(), time.end(), from); it != time.end() && *it < to; ++it)
        points.push_back(*it);
    points.push_back(to);
    double area = 0.0;
    double previous = interpolate(time, v, from);
    for (std::size_t i = 1; i < points.size(); ++i) {
        const double current = interpolate(time, v, points[i]);
        area += 0.5 * (previous + current) * (points[i] - points[i - 1]);
        previous = current;
    }
    return area / (to - from);
}

std::vector<std::pair<double, double>> pulse_response(const std::vector<double>& time,
                                                      const std::vector<double>& v, double baseline_from,
                                                      double baseline_period, double t_ref, double before,
                                                      double after, double step) {
    if (!(step > 0.0) || !(baseline_period > 0.0)) throw std::runtime_error("pulse_response: bad step or period");
    if (baseline_from < time.front() || baseline_from + baseline_period > time.back())
        throw std::runtime_error("pulse_response: baseline period is not covered by the waveform");
    if (t_ref - before < time.front() || t_ref + after > time.back())
        throw std::runtime_error("pulse_response: pulse window is not covered by the waveform");

    std::vector<std::pair<double, double>> points;
    const long count = std::lround((before + after) / step);
    for (long i = 0; i <= count; ++i) {
        const double tau = -before + i * step;
        const double t = t_ref + tau;
        const double base = interpolate(time, v, baseline_from + wrap_positive(t - baseline_from, baseline_period));
        points.emplace_back(tau, interpolate(time, v, t) - base);
    }
    return points;
}

std::vector<std::pair<double, double>> normalised_step(const std::vector<double>& time,
                                                       const std::vector<double>& y, double t_step,
                                                       double before, double after, double step) {
    if (!(before > 0.0) || !(after > 0.0) || !(step > 0.0)) throw std::runtime_error("normalised_step: bad spans");
    const double start = window_mean(time, y, t_step - before, t_step);
    const double end = window_mean(time, y, t_step + 0.9 * after, t_step + after);
    if (!(std::fabs(end - start) > 1e-12)) throw std::runtime_error("normalised_step: the response does not move");

    std::vector<std::pair<double, double>> points;
    const long count = std::lround((before + after) / step);
    for (long i = 0; i <= count; ++i) {
        const double tau = -before + i * step;
        points.emplace_back(tau, (interpolate(time, y, t_step + tau) - start) / (end - start));
    }
    return points;
}

double unwrap_latency(double phase, double estimate, double period) {
    return estimate + wrap_centred(phase - estimate, period);
}

}  // namespace measure
