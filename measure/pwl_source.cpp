// ----------------------------------------------------------------------------
// pwl_source.cpp  NRZ bit patterns as ngspice PWL sources
// ----------------------------------------------------------------------------
#include "pwl_source.hpp"

#include "bits.hpp"
#include "options.hpp"

#include <cstdio>
#include <stdexcept>

namespace measure {

std::vector<PwlPoint> nrz_pwl(const std::vector<int>& values, double first_change, double period, double edge,
                              double high) {
    if (values.empty()) throw std::runtime_error("pwl: no values");
    if (!(period > 0.0) || !(edge > 0.0) || edge >= period) throw std::runtime_error("pwl: need 0 < edge < period");
    if (!(first_change > 0.0)) throw std::runtime_error("pwl: the first change must come after time 0");

    std::vector<PwlPoint> points{{0.0, values.front() ? high : 0.0}};
    for (std::size_t i = 1; i < values.size(); ++i) {
        if (values[i] == values[i - 1]) continue;
        const double start = first_change + static_cast<double>(i - 1) * period;
        points.push_back({start, values[i - 1] ? high : 0.0});
        points.push_back({start + edge, values[i] ? high : 0.0});
    }
    return points;
}

std::vector<PwlPoint> neighbour_pwl(int order, std::uint32_t seed, std::size_t bits, double t0, double ui,
                                    double delay, double edge, double high) {
    if (!(delay >= 0.0 && delay < ui))
        throw std::runtime_error("neighbour delay " + text_of(delay) + " s must lie in [0, ui)");
    return nrz_pwl(prbs(order, seed, bits), t0 + ui + delay, ui, edge, high);
}

void write_pwl(std::ostream& out, const std::string& name, const std::string& node, const std::vector<PwlPoint>& points) {
    if (points.empty() || points.size() % 2 == 0) throw std::runtime_error("pwl " + name + ": garbled point list");
    char buffer[96];
    out << "V" << name << " " << node << " 0 pwl(";
    std::snprintf(buffer, sizeof buffer, "0 %.6g", points.front().value);
    out << buffer;
    int count = 1;
    for (std::size_t i = 1; i + 1 < points.size(); i += 2) {
        std::snprintf(buffer, sizeof buffer, " %.6g %.6g %.6g %.6g", points[i].time, points[i].value,
                      points[i + 1].time, points[i + 1].value);
        if (count % 3 == 0) out << "\n+";
        out << buffer;
        ++count;
    }
    out << ")\n";
}

}  // namespace measure
