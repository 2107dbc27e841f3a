// ----------------------------------------------------------------------------
// energy.cpp  supply power and energy per bit
// ----------------------------------------------------------------------------
#include "energy.hpp"

#include "waveform.hpp"
#include "options.hpp"

#include <algorithm>
#include <cstdio>
#include <stdexcept>
#include <string>

namespace measure {

namespace {


}  // namespace

double mean_product(const std::vector<double>& time, const std::vector<double>& voltage,
                    const std::vector<double>& current, double from, double to) {
    if (time.size() != voltage.size() || time.size() != current.size() || time.size() < 2)
        throw std::runtime_error("power: bad waveform vectors");
    if (!(to > from)) throw std::runtime_error("power: window end must follow its start");
    if (from < time.front() || to > time.back())
        throw std::runtime_error("power: window [" + text_of(from) + ", " + text_of(to)
                                 + "] s is not covered by the waveform [" + text_of(time.front()) + ", "
                                 + text_of(time.back()) + "] s");

    // window ends, then every table point inside
    std::vector<double> points{from};
    for (auto it = std::upper_bound(time.begin(), time.end(), from); it != time.end() && *it < to; ++it)
        points.push_back(*it);
    points.push_back(to);

    const auto product = [&](double at) { return interpolate(time, voltage, at) * interpolate(time, current, at); };
    double integral = 0.0;
    double previous = product(points.front());
    for (std::size_t i = 1; i < points.size(); ++i) {
        const double value = product(points[i]);
        integral += 0.5 * (previous + value) * (points[i] - points[i - 1]);
        previous = value;
    }
    return integral / (to - from);
}

double supply_power(const std::vector<double>& time, const std::vector<double>& voltage,
                    const std::vector<double>& current, double from, double to) {
    return -mean_product(time, voltage, current, from, to);
}

double meter_power(const std::vector<double>& time, const std::vector<double>& voltage,
                   const std::vector<double>& current, double from, double to) {
    return mean_product(time, voltage, current, from, to);
}

double energy_per_bit(double power, double bit_rate) {
    if (!(bit_rate > 0.0)) throw std::runtime_error("energy: bit rate must be positive");
    return power / bit_rate;
}

}  // namespace measure
