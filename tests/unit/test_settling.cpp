// ----------------------------------------------------------------------------
// test_settling.cpp  settled value of three reads after a change
// ----------------------------------------------------------------------------
#include "settling.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cmath>
#include <limits>
#include <stdexcept>

using Catch::Matchers::WithinAbs;

namespace {

// reads of limit + amplitude * ratio^k for k = 0, 1, 2
measure::SettledRead geometric(double limit, double amplitude, double ratio) {
    return measure::settled_read(limit + amplitude, limit + amplitude * ratio, limit + amplitude * ratio * ratio, 0.75);
}

}  // namespace

// ----------------------------------------------------------------------------
// Geometric decay: the limit
// ----------------------------------------------------------------------------
TEST_CASE("a_geometric_decay_gives_its_limit", "[settling]") {
    const auto down = geometric(-2.3, 1.6, 0.4);
    CHECK(down.extrapolated);
    CHECK_THAT(down.value, WithinAbs(-2.3, 1e-12));

    const auto up = geometric(1.2, -0.9, 0.6);
    CHECK(up.extrapolated);
    CHECK_THAT(up.value, WithinAbs(1.2, 1e-12));
}

TEST_CASE("halving_reads_settle_at_zero_not_at_the_last_read", "[settling]") {
    const auto settled = measure::settled_read(1.0, 0.5, 0.25, 0.75);
    CHECK(settled.extrapolated);
    CHECK_THAT(settled.value, WithinAbs(0.0, 1e-12));
}

TEST_CASE("the_ratio_limit_is_inclusive", "[settling]") {
    // changes 0.5 then 0.375 (exact in binary): ratio 0.75, limit
    // 1.875 + 0.375 * 0.75 / 0.25 = 3.0
    const auto at = measure::settled_read(1.0, 1.5, 1.875, 0.75);
    CHECK(at.extrapolated);
    CHECK_THAT(at.value, WithinAbs(3.0, 1e-12));
    const auto above = measure::settled_read(1.0, 1.5, 1.9, 0.75);
    CHECK_FALSE(above.extrapolated);
    CHECK_THAT(above.value, WithinAbs(1.9, 1e-12));
}

TEST_CASE("a_slow_drift_keeps_the_last_read", "[settling]") {
    // a slicer clock's high-time error at one code, ratio 0.97: Aitken would
    // give +5.05 ps from reads near -0.5 ps
    const auto settled = measure::settled_read(-0.839, -0.651, -0.469, 0.75);
    CHECK_FALSE(settled.extrapolated);
    CHECK_THAT(settled.value, WithinAbs(-0.469, 1e-12));
}

TEST_CASE("reads_that_turn_round_grow_or_stand_keep_the_last_read", "[settling]") {
    const auto turn = measure::settled_read(0.3, 0.1, 0.2, 0.75);
    CHECK_FALSE(turn.extrapolated);
    CHECK_THAT(turn.value, WithinAbs(0.2, 1e-12));

    const auto grow = measure::settled_read(0.0, -0.1, -0.3, 0.75);
    CHECK_FALSE(grow.extrapolated);
    CHECK_THAT(grow.value, WithinAbs(-0.3, 1e-12));

    const auto still = measure::settled_read(1.0, 1.0, 1.0, 0.75);
    CHECK_FALSE(still.extrapolated);
    CHECK_THAT(still.value, WithinAbs(1.0, 1e-12));
}

// ----------------------------------------------------------------------------
// Bad input
// ----------------------------------------------------------------------------
TEST_CASE("a_read_that_is_not_a_number_throws", "[settling]") {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    CHECK_THROWS_AS(measure::settled_read(nan, 0.5, 0.25, 0.75), std::runtime_error);
    CHECK_THROWS_AS(measure::settled_read(1.0, inf, 0.25, 0.75), std::runtime_error);
    CHECK_THROWS_AS(measure::settled_read(1.0, 0.5, -inf, 0.75), std::runtime_error);
}

TEST_CASE("a_ratio_limit_outside_zero_to_one_throws", "[settling]") {
    CHECK_THROWS_AS(measure::settled_read(1.0, 0.5, 0.25, 0.0), std::runtime_error);
    CHECK_THROWS_AS(measure::settled_read(1.0, 0.5, 0.25, 1.0), std::runtime_error);
    CHECK_THROWS_AS(measure::settled_read(1.0, 0.5, 0.25, std::nan("")), std::runtime_error);
}
