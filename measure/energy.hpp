// ----------------------------------------------------------------------------
// energy.hpp  supply power and energy per bit
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace measure {

// Mean of v(t) i(t) over [from, to] by trapezoids on the table's own time
// points, window ends interpolated.
double mean_product(const std::vector<double>& time, const std::vector<double>& voltage,
                    const std::vector<double>& current, double from, double to);

// Power that a supply source delivers, P = -mean(v i). ngspice's current
// through a voltage source flows from its + node through the source to its
// - node, so it is negative while the source delivers power and P > 0.
double supply_power(const std::vector<double>& time, const std::vector<double>& voltage,
                    const std::vector<double>& current, double from, double to);

// Power drawn through a zero-volt meter source whose + node is on the supply
// side, P = +mean(v i), positive while the block draws power.
double meter_power(const std::vector<double>& time, const std::vector<double>& voltage,
                   const std::vector<double>& current, double from, double to);

// Energy per bit in joules from a power in watts and a bit rate in bit/s.
double energy_per_bit(double power, double bit_rate);

}  // namespace measure
