// ----------------------------------------------------------------------------
// clocking.cpp  clock phases, period capture and phase choice
// ----------------------------------------------------------------------------
#include "clocking.hpp"

#include "waveform.hpp"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace measure {

namespace {
constexpr double pi = 3.14159265358979323846;
}

double wrap_positive(double x, double period) {
    if (!(period > 0.0)) throw std::runtime_error("wrap: period must be positive");
    double y = std::fmod(x, period);
    if (y < 0.0) y += period;
    if (y >= period) y -= period;
    return y;
}

double wrap_centred(double x, double period) {
    double y = wrap_positive(x + 0.5 * period, period) - 0.5 * period;
    return y;
}

Phase edge_phase(const std::vector<double>& edges, double origin, double period) {
    if (edges.empty()) throw std::runtime_error("edge_phase: no edges");
    double sum_cos = 0.0;
    double sum_sin = 0.0;
    for (double t : edges) {
        const double angle = 2.0 * pi * wrap_positive(t - origin, period) / period;
        sum_cos += std::cos(angle);
        sum_sin += std::sin(angle);
    }
    if (std::hypot(sum_cos, sum_sin) < 0.5 * static_cast<double>(edges.size()))
        throw std::runtime_error("edge_phase: edges are spread over the period, no mean phase");

    Phase phase;
    phase.mean = wrap_positive(std::atan2(sum_sin, sum_cos) / (2.0 * pi) * period, period);
    phase.edges = edges.size();
    for (double t : edges) {
        const double distance = std::fabs(wrap_centred(t - origin - phase.mean, period));
        if (distance > phase.spread) phase.spread = distance;
    }
    return phase;
}

std::vector<std::pair<double, double>> one_period(const std::vector<double>& time, const std::vector<double>& y,
                                                  double from, double period, double step) {
    if (!(step > 0.0) || !(period > step)) throw std::runtime_error("one_period: need 0 < step < period");
    if (from < time.front() || from + period > time.back())
        throw std::runtime_error("one_period: the period is not covered by the waveform");
    std::vector<std::pair<double, double>> points;
    const int count = static_cast<int>(std::lround(period / step));
    for (int i = 0; i <= count; ++i) {
        const double t = period * static_cast<double>(i) / count;
        points.emplace_back(t, interpolate(time, y, from + t));
    }
    // Close the period on its first value, so the repeated source has no step.
    points.back().second = points.front().second;
    return points;
}

std::map<int, double> read_edges(const std::string& path, int codes) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open");
    std::map<int, double> edges;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream stream(line);
        std::string word;
        if (!(stream >> word) || word != "edge") continue;
        double code = 0.0;
        double time = 0.0;
        if (!(stream >> code >> time))
            throw std::runtime_error(path + ": garbled edge line '" + line + "'");
        const int index = static_cast<int>(std::lround(code));
        if (std::fabs(code - index) > 1e-9 || index < 0 || index >= codes)
            throw std::runtime_error(path + ": code out of range in '" + line + "'");
        if (!edges.emplace(index, time).second)
            throw std::runtime_error(path + ": code " + std::to_string(index) + " appears twice");
    }
    if (!edges.count(0)) throw std::runtime_error(path + ": no edge for the reference code 0");
    return edges;
}

Choice choose_code(const std::map<int, double>& edges, double origin, double phase0, double eye_centre,
                   double ui, double period, double step, int codes) {
    if (!edges.count(0)) throw std::runtime_error("choose_code: code 0 was not measured");
    if (!(step > 0.0)) throw std::runtime_error("choose_code: step must be positive");
    Choice choice;
    bool first = true;
    for (const auto& [code, time] : edges) {
        const double edge = origin + phase0 + wrap_positive(time - edges.at(0), period);
        const double error = wrap_centred(edge - eye_centre, ui);
        choice.errors[code] = error;
        // errors within a femtosecond tie, and the lower code wins
        if (first || std::fabs(error) < std::fabs(choice.error) - 1e-15) {
            choice.code = code;
            choice.error = error;
            first = false;
        }
    }
    const int move = static_cast<int>(std::lround(-choice.error / step));
    choice.next = ((choice.code + move) % codes + codes) % codes;
    return choice;
}

}  // namespace measure
