// ----------------------------------------------------------------------------
// fourier.cpp  single-frequency component over whole periods
// ----------------------------------------------------------------------------
#include "fourier.hpp"

#include "waveform.hpp"
#include "options.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <stdexcept>
#include <string>

namespace measure {

namespace {


constexpr double pi = 3.14159265358979323846;

void check_window(const std::vector<double>& time, const std::vector<double>& v, double from, double to) {
    if (time.size() != v.size() || time.size() < 2) throw std::runtime_error("fourier: bad waveform vectors");
    if (!(to > from)) throw std::runtime_error("fourier: window end must follow its start");
    if (from < time.front() || to > time.back())
        throw std::runtime_error("fourier: window [" + text_of(from) + ", " + text_of(to)
                                 + "] s is not covered by the waveform [" + text_of(time.front()) + ", "
                                 + text_of(time.back()) + "] s");
}

// time points of [from, to]: the ends, then every table point strictly inside
std::vector<double> window_points(const std::vector<double>& time, double from, double to) {
    std::vector<double> points{from};
    const auto first = std::upper_bound(time.begin(), time.end(), from);
    for (auto it = first; it != time.end() && *it < to; ++it) points.push_back(*it);
    points.push_back(to);
    return points;
}

}  // namespace

Tone fourier_component(const std::vector<double>& time, const std::vector<double>& v, double freq, double from,
                       double to) {
    check_window(time, v, from, to);
    if (!(freq > 0.0)) throw std::runtime_error("fourier: frequency must be positive");

    // Allow for rounding so that a window of exactly N periods keeps all N.
    Tone tone;
    tone.periods = static_cast<int>(std::floor((to - from) * freq * (1.0 + 1e-12)));
    if (tone.periods < 1)
        throw std::runtime_error("fourier: window of " + text_of(to - from) + " s holds no whole period at "
                                 + text_of(freq) + " Hz");
    tone.from = from;
    tone.to = std::min(from + tone.periods / freq, to);

    const double omega = 2.0 * pi * freq;
    const auto points = window_points(time, tone.from, tone.to);
    std::complex<double> sum = 0.0;
    std::complex<double> previous = interpolate(time, v, points.front()) * std::polar(1.0, -omega * points.front());
    for (std::size_t i = 1; i < points.size(); ++i) {
        const std::complex<double> current = interpolate(time, v, points[i]) * std::polar(1.0, -omega * points[i]);
        sum += 0.5 * (previous + current) * (points[i] - points[i - 1]);
        previous = current;
    }

    const double span = tone.to - tone.from;
    tone.amplitude = 2.0 * std::abs(sum) / span;
    tone.phase = std::arg(sum);
    return tone;
}

double peak_to_peak(const std::vector<double>& time, const std::vector<double>& v, double from, double to) {
    check_window(time, v, from, to);
    double least = interpolate(time, v, from);
    double greatest = least;
    for (const double at : window_points(time, from, to)) {
        const double value = interpolate(time, v, at);
        least = std::min(least, value);
        greatest = std::max(greatest, value);
    }
    return greatest - least;
}

}  // namespace measure
