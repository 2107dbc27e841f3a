// ----------------------------------------------------------------------------
// test_energy.cpp  supply power and energy per bit
// ----------------------------------------------------------------------------
#include "energy.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <algorithm>
#include <cmath>
#include <exception>
#include <functional>
#include <vector>

using Catch::Matchers::WithinAbs;

namespace {

constexpr double pi = 3.14159265358979323846;

struct Supply {
    std::vector<double> time;
    std::vector<double> voltage;
    std::vector<double> current;
};

// 1 ps grid with every third step 2 ps
Supply sampled(const std::function<double(double)>& voltage, const std::function<double(double)>& current,
               double end) {
    Supply supply;
    double t = 0.0;
    for (std::size_t n = 0; t <= end; ++n) {
        supply.time.push_back(t);
        supply.voltage.push_back(voltage(t));
        supply.current.push_back(current(t));
        t += n % 3 == 2 ? 2e-12 : 1e-12;
    }
    return supply;
}

}  // namespace

TEST_CASE("delivering_source_gives_positive_power", "[energy]") {
    // ngspice reads -10 mA through a 0.7 V source that feeds a 70 ohm load
    const auto supply = sampled([](double) { return 0.7; }, [](double) { return -0.01; }, 5e-9);
    CHECK_THAT(measure::supply_power(supply.time, supply.voltage, supply.current, 1e-9, 4e-9) * 1e3,
               WithinAbs(7.0, 1e-9));
    CHECK_THAT(measure::meter_power(supply.time, supply.voltage, supply.current, 1e-9, 4e-9) * 1e3,
               WithinAbs(-7.0, 1e-9));
}

TEST_CASE("meter_current_gives_positive_power", "[energy]") {
    const auto supply = sampled([](double) { return 0.7; }, [](double) { return 0.01; }, 5e-9);
    CHECK_THAT(measure::meter_power(supply.time, supply.voltage, supply.current, 1e-9, 4e-9) * 1e3,
               WithinAbs(7.0, 1e-9));
    CHECK_THAT(measure::supply_power(supply.time, supply.voltage, supply.current, 1e-9, 4e-9) * 1e3,
               WithinAbs(-7.0, 1e-9));
}

// Ripple in phase on voltage and current adds 20 mV x 4 mA / 2 = 40 uW to
// the product of the means.
TEST_CASE("power_is_the_mean_of_the_product", "[energy]") {
    const double omega = 2 * pi * 510e6;
    const auto supply = sampled([&](double t) { return 0.7 + 0.02 * std::cos(omega * t); },
                                [&](double t) { return -(0.01 + 0.004 * std::cos(omega * t)); }, 12e-9);
    const double power = measure::supply_power(supply.time, supply.voltage, supply.current, 1e-9, 1e-9 + 5 / 510e6);
    CHECK_THAT(power * 1e3, WithinAbs(7.04, 1e-4));
}

TEST_CASE("window_ends_between_points", "[energy]") {
    // 10 mA before 5 ns and 30 mA after, with a 1 ps edge
    const auto supply = sampled([](double) { return 0.7; },
                                [](double t) { return -0.01 - 0.02 * std::clamp((t - 5e-9) / 1e-12, 0.0, 1.0); },
                                10e-9);
    const double power = measure::supply_power(supply.time, supply.voltage, supply.current, 2.5003e-9, 7.5003e-9);
    CHECK_THAT(power * 1e3, WithinAbs(0.7 * 20.0, 0.01));
    const double early = measure::supply_power(supply.time, supply.voltage, supply.current, 0.5e-9, 4.5e-9);
    CHECK_THAT(early * 1e3, WithinAbs(7.0, 1e-9));
}

TEST_CASE("energy_per_bit_at_10_gbps", "[energy]") {
    CHECK_THAT(measure::energy_per_bit(14e-3, 10e9) * 1e12, WithinAbs(1.4, 1e-12));
    CHECK_THROWS_AS(measure::energy_per_bit(14e-3, 0.0), std::exception);
}

TEST_CASE("bad_input_fails", "[energy]") {
    const auto supply = sampled([](double) { return 0.7; }, [](double) { return -0.01; }, 5e-9);
    CHECK_THROWS_AS(measure::supply_power(supply.time, supply.voltage, supply.current, 1e-9, 6e-9), std::exception);
    CHECK_THROWS_AS(measure::supply_power(supply.time, supply.voltage, supply.current, 3e-9, 2e-9), std::exception);
    CHECK_THROWS_AS(measure::supply_power(supply.time, supply.voltage, {0.0, 1.0}, 1e-9, 2e-9), std::exception);
}
