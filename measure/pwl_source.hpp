// ----------------------------------------------------------------------------
// pwl_source.hpp  NRZ bit patterns as ngspice PWL sources
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <cstdint>
#include <ostream>
#include <string>
#include <vector>

namespace measure {

struct PwlPoint {
    double time = 0.0;
    double value = 0.0;
};

// Value 0 is held from time 0. The edge from value i-1 to value i starts at
// first_change + (i - 1) * period and lasts `edge`; equal neighbours give no
// points. After the first point the points come in pairs, one a change.
std::vector<PwlPoint> nrz_pwl(const std::vector<int>& values, double first_change, double period, double edge,
                              double high);

// A full-rate PRBS neighbour whose bit i starts its edge at
// t0 + i * ui + delay, for 0 <= delay < ui. The bits are those of the
// undelayed source, from the same start state.
std::vector<PwlPoint> neighbour_pwl(int order, std::uint32_t seed, std::size_t bits, double t0, double ui,
                                    double delay, double edge, double high);

// "V<name> <node> 0 pwl(...)" with three changes a line.
void write_pwl(std::ostream& out, const std::string& name, const std::string& node, const std::vector<PwlPoint>& points);

}  // namespace measure
