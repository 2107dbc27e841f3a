// ----------------------------------------------------------------------------
// test_pwl_source.cpp  NRZ PWL sources and the neighbours' delay
// ----------------------------------------------------------------------------
#include "bits.hpp"
#include "pwl_source.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <exception>
#include <sstream>
#include <vector>
#include <string>

using Catch::Matchers::WithinAbs;

namespace {

constexpr double t0   = 1e-9;
constexpr double ui   = 100e-12;
constexpr double edge = 20e-12;
constexpr double high = 0.7;

}  // namespace

// PRBS9 from all ones sends five zeros and then a one, so its first edge
// rises at t0 + 5 ui.
TEST_CASE("neighbour_first_edge_moves_by_the_delay", "[pwl_source]") {
    const auto bits = measure::prbs(9, 0x1ff, 6);
    REQUIRE(bits == std::vector<int>{0, 0, 0, 0, 0, 1});

    const auto plain = measure::neighbour_pwl(9, 0x1ff, 400, t0, ui, 0.0, edge, high);
    const auto late = measure::neighbour_pwl(9, 0x1ff, 400, t0, ui, 37.5e-12, edge, high);
    REQUIRE(plain.size() >= 3);
    CHECK_THAT(plain[1].time, WithinAbs(t0 + 5 * ui, 1e-18));
    CHECK_THAT(late[1].time, WithinAbs(t0 + 5 * ui + 37.5e-12, 1e-18));
    CHECK(late[1].value == 0.0);
    CHECK_THAT(late[2].time, WithinAbs(t0 + 5 * ui + 37.5e-12 + edge, 1e-18));
    CHECK(late[2].value == high);
}

TEST_CASE("delayed_neighbour_sends_the_same_bits", "[pwl_source]") {
    const double delay = 62.5e-12;
    const auto plain = measure::neighbour_pwl(11, 0x5a5, 2047, t0, ui, 0.0, edge, high);
    const auto late = measure::neighbour_pwl(11, 0x5a5, 2047, t0, ui, delay, edge, high);
    REQUIRE(plain.size() == late.size());
    CHECK(late.front().time == 0.0);
    CHECK(late.front().value == plain.front().value);
    for (std::size_t i = 1; i < plain.size(); ++i) {
        CHECK_THAT(late[i].time - plain[i].time, WithinAbs(delay, 1e-18));
        CHECK(late[i].value == plain[i].value);
    }
}

TEST_CASE("pwl_text_of_a_known_pattern", "[pwl_source]") {
    std::ostringstream out;
    measure::write_pwl(out, "s_left", "s_left", measure::nrz_pwl({1, 1, 0, 1}, 1e-9, ui, edge, high));
    CHECK(out.str() == "Vs_left s_left 0 pwl(0 0.7 1.1e-09 0.7 1.12e-09 0 1.2e-09 0 1.22e-09 0.7)\n");
}

TEST_CASE("neighbour_delay_out_of_range_or_garbled_input_fails", "[pwl_source]") {
    CHECK_THROWS_AS(measure::neighbour_pwl(9, 0x1ff, 100, t0, ui, -1e-12, edge, high), std::exception);
    CHECK_THROWS_AS(measure::neighbour_pwl(9, 0x1ff, 100, t0, ui, ui, edge, high), std::exception);
    CHECK_THROWS_AS(measure::nrz_pwl({}, 1e-9, ui, edge, high), std::exception);
    CHECK_THROWS_AS(measure::nrz_pwl({0, 1}, 1e-9, ui, ui, high), std::exception);
    std::ostringstream out;
    CHECK_THROWS_AS(measure::write_pwl(out, "s", "s", {{0, 0}, {1e-9, 0}}), std::exception);
}
