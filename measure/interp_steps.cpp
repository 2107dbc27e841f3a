// ----------------------------------------------------------------------------
// interp_steps.cpp  interpolator phase steps from a code sweep
// ----------------------------------------------------------------------------
#include "interp_steps.hpp"

#include "bits.hpp"
#include "clocking.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace measure {

std::vector<double> window_edges(const Table& wave, const std::string& clock, const std::string& mark,
                                 double threshold, int windows, double period) {
    if (windows < 2) throw std::runtime_error("window_edges: need at least two windows");
    if (!(period > 0.0)) throw std::runtime_error("window_edges: period must be positive");
    const auto& time = wave.scale();
    auto ends = crossings(time, wave.column(mark), threshold, Edge::rising, time.front());
    const auto falls = crossings(time, wave.column(mark), threshold, Edge::falling, time.front());
    ends.insert(ends.end(), falls.begin(), falls.end());
    std::sort(ends.begin(), ends.end());
    if (ends.size() < static_cast<std::size_t>(windows))
        throw std::runtime_error("window_edges: " + mark + " ends " + std::to_string(ends.size()) + " windows, not "
                                 + std::to_string(windows));

    const auto rises = crossings(time, wave.column(clock), threshold, Edge::rising, time.front());
    std::vector<double> edges;
    for (int k = 0; k < windows; ++k) {
        const double from = ends[static_cast<std::size_t>(k)] - period;
        const auto edge = std::lower_bound(rises.begin(), rises.end(), from);
        if (edge == rises.end())
            throw std::runtime_error("window_edges: no rising " + clock + " edge after window " + std::to_string(k));
        edges.push_back(*edge);
    }
    return edges;
}

InterpSteps interp_steps(const std::vector<double>& edges, double reference, double period) {
    if (edges.size() < 3) throw std::runtime_error("interp_steps: need two codes and the repeat of the first");
    InterpSteps steps;
    for (const double edge : edges) steps.phase.push_back(wrap_positive(edge - reference, period));
    for (std::size_t k = 0; k + 1 < steps.phase.size(); ++k)
        steps.step.push_back(wrap_centred(steps.phase[k + 1] - steps.phase[k], period));

    steps.step_max = *std::max_element(steps.step.begin(), steps.step.end());
    steps.step_min = *std::min_element(steps.step.begin(), steps.step.end());
    steps.reversals = static_cast<int>(std::count_if(steps.step.begin(), steps.step.end(),
                                                     [](double step) { return step <= 0.0; }));
    steps.repeat_error = std::fabs(wrap_centred(steps.phase.back() - steps.phase.front(), period));
    return steps;
}

}  // namespace measure
