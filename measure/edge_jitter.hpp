// ----------------------------------------------------------------------------
// edge_jitter.hpp  clock edges against an ideal period grid
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace measure {

// Judged window of one interpolator code, from "window CODE FROM TO" lines.
// Windows must not overlap, and no code may appear twice.
struct CodeWindow {
    int code = 0;
    double from = 0.0;
    double to = 0.0;
};
std::vector<CodeWindow> read_code_windows(const std::string& path);

// Distance of each edge from a grid of the given period placed at the
// edges' mean. Edge i belongs to grid point i, so every edge must follow the
// one before it by between half and one and a half periods.
std::vector<double> grid_residuals(const std::vector<double>& edges, double period);

// The ideal grid is a line through the edges, fitted together with a
// sinusoid at freq, so a clock still drifting slowly after a code step shows
// its drift apart from its jitter. Needs at least six edges.
struct GridJitter {
    double peak_to_peak = 0.0;         // greatest minus least distance from the fitted line
    double fitted_peak_to_peak = 0.0;  // twice the amplitude of the fitted sinusoid
    double drift = 0.0;                // fitted line against the nominal period, first edge to last
    std::size_t edges = 0;
};
GridJitter grid_jitter(const std::vector<double>& edges, double period, double freq);

// Rising crossings of v through a threshold that moves with time (one value
// for each time point), inside [from, to].
std::vector<double> rising_crossings(const std::vector<double>& time, const std::vector<double>& v,
                                     const std::vector<double>& threshold, double from, double to);

// v averaged over a sliding span centred on each of the given times.
std::vector<double> sliding_mean(const std::vector<double>& time, const std::vector<double>& v,
                                 const std::vector<double>& at, double span);

// Largest distance, over [judge_from, judge_to], of v averaged over span from
// the offset and tone at freq fitted to the same average over
// [fit_from, fit_to]. An average over one clock period removes the clock's
// own supply current, so what is left early on is the package's ring.
double ring_deviation(const std::vector<double>& time, const std::vector<double>& v, double freq, double span,
                      double fit_from, double fit_to, double judge_from, double judge_to);

// Code with the largest value; the lower code wins a tie.
struct Worst {
    int code = 0;
    double value = 0.0;
};
Worst worst_code(const std::map<int, double>& values);

}  // namespace measure
