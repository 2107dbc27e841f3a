// ----------------------------------------------------------------------------
// test_edge_jitter.cpp  clock edges against an ideal period grid
// ----------------------------------------------------------------------------
#include "edge_jitter.hpp"

#include "sampled_wave.hpp"
#include "scratch_folder.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

using Catch::Matchers::WithinAbs;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double period = 200e-12;

// edges of a 5 GHz clock whose delay follows delay(t)
std::vector<double> clock_edges(double start, int count, const std::function<double(double)>& delay) {
    std::vector<double> edges;
    for (int i = 0; i < count; ++i) {
        const double ideal = start + i * period;
        edges.push_back(ideal + delay(ideal));
    }
    return edges;
}

using test_signals::sampled;

}  // namespace

// ----------------------------------------------------------------------------
// Grid jitter
// ----------------------------------------------------------------------------

// At 1.25 GHz every fourth edge sits on a crest and every fourth on a trough,
// so the edges show exactly twice the 2 ps amplitude.
TEST_CASE("sampled_crests_give_twice_the_amplitude", "[edge_jitter]") {
    const double freq = 1.25e9;
    const auto edges = clock_edges(0.0, 12, [&](double t) { return 2e-12 * std::sin(2 * pi * freq * t); });
    const auto jitter = measure::grid_jitter(edges, period, freq);
    CHECK(jitter.edges == 12);
    CHECK_THAT(jitter.peak_to_peak * 1e12, WithinAbs(4.0, 0.01));
    CHECK_THAT(jitter.fitted_peak_to_peak * 1e12, WithinAbs(4.0, 0.05));
}

// One 510 MHz period holds about ten edges, which miss the crests, so the
// sampled figure reads a little under the fitted one.
TEST_CASE("one_ripple_period_at_510_mhz", "[edge_jitter]") {
    const double freq = 510e6;
    const auto edges = clock_edges(1.4e-9, 10, [&](double t) { return 1.5e-12 * std::cos(2 * pi * freq * t + 0.3); });
    const auto jitter = measure::grid_jitter(edges, period, freq);
    CHECK_THAT(jitter.fitted_peak_to_peak * 1e12, WithinAbs(3.0, 0.03));
    CHECK(jitter.peak_to_peak * 1e12 > 2.8);
    CHECK(jitter.peak_to_peak * 1e12 <= 3.0 + 1e-9);
}

// A clock still drifting by 0.1 ps a period after a code step: the fitted
// line takes the drift, which is reported on its own, and the 1.5 ps of
// ripple on top of it is kept whole.
TEST_CASE("linear_drift_is_taken_by_the_line", "[edge_jitter]") {
    const double freq = 510e6;
    const auto drifting = clock_edges(0.0, 10, [](double t) { return 0.1e-12 * t / period; });
    const auto still = measure::grid_jitter(drifting, period, freq);
    CHECK_THAT(still.peak_to_peak * 1e12, WithinAbs(0.0, 1e-6));
    CHECK_THAT(still.drift * 1e12, WithinAbs(0.9, 1e-6));

    const auto rippled = clock_edges(0.0, 10, [&](double t) {
        return 0.1e-12 * t / period + 0.75e-12 * std::sin(2 * pi * freq * t + 0.2);
    });
    const auto both = measure::grid_jitter(rippled, period, freq);
    CHECK_THAT(both.fitted_peak_to_peak * 1e12, WithinAbs(1.5, 0.02));
    CHECK_THAT(both.drift * 1e12, WithinAbs(0.9, 0.02));
    const auto alone = measure::grid_jitter(clock_edges(0.0, 10, [&](double t) {
        return 0.75e-12 * std::sin(2 * pi * freq * t + 0.2);
    }), period, freq);
    CHECK_THAT(both.peak_to_peak * 1e12, WithinAbs(alone.peak_to_peak * 1e12, 0.02));
    CHECK(alone.peak_to_peak * 1e12 > 1.4);
}

// A drift of the other sign is reported with its own sign.
TEST_CASE("drift_keeps_its_sign", "[edge_jitter]") {
    const auto edges = clock_edges(0.0, 10, [](double t) { return -0.1e-12 * t / period; });
    CHECK_THAT(measure::grid_jitter(edges, period, 510e6).drift * 1e12, WithinAbs(-0.9, 1e-6));
}

TEST_CASE("residuals_are_centred_on_the_grid", "[edge_jitter]") {
    const std::vector<double> edges{10e-12, 211e-12, 409e-12, 610e-12};
    const auto residuals = measure::grid_residuals(edges, period);
    REQUIRE(residuals.size() == 4);
    CHECK_THAT(residuals[0] * 1e12, WithinAbs(0.0, 1e-9));
    CHECK_THAT(residuals[1] * 1e12, WithinAbs(1.0, 1e-9));
    CHECK_THAT(residuals[2] * 1e12, WithinAbs(-1.0, 1e-9));
    CHECK_THAT(residuals[3] * 1e12, WithinAbs(0.0, 1e-9));
}

TEST_CASE("missing_or_extra_edge_fails", "[edge_jitter]") {
    auto edges = clock_edges(0.0, 10, [](double) { return 0.0; });
    auto missing = edges;
    missing.erase(missing.begin() + 4);
    CHECK_THROWS_AS(measure::grid_jitter(missing, period, 510e6), std::exception);
    auto extra = edges;
    extra.insert(extra.begin() + 4, edges[3] + 50e-12);
    CHECK_THROWS_AS(measure::grid_jitter(extra, period, 510e6), std::exception);
    CHECK_THROWS_AS(measure::grid_jitter({0.0, 200e-12, 400e-12, 600e-12, 800e-12}, period, 510e6), std::exception);
    CHECK_THROWS_AS(measure::grid_jitter(edges, period, 0.0), std::exception);
    CHECK_THROWS_AS(measure::grid_jitter(edges, 0.0, 510e6), std::exception);
}

// ----------------------------------------------------------------------------
// Crossings
// ----------------------------------------------------------------------------

// A 5 GHz clock with 20 ps linear edges, rising through mid-rail at 100 ps
// and every period after it; the falling edges must not be taken.
TEST_CASE("rising_crossings_only", "[edge_jitter]") {
    const auto clock = [](double t) {
        const double x = std::fmod(t + 100e-12, period);
        if (x < 10e-12) return 0.35 + 0.035 * x / 1e-12;
        if (x < 90e-12) return 0.7;
        if (x < 110e-12) return 0.7 - 0.035 * (x - 90e-12) / 1e-12;
        if (x < 190e-12) return 0.0;
        return 0.035 * (x - 190e-12) / 1e-12;
    };
    const auto wave = sampled(clock, 1.2e-9);
    const std::vector<double> half(wave.time.size(), 0.35);
    const auto edges = measure::rising_crossings(wave.time, wave.v, half, 50e-12, 1.15e-9);
    REQUIRE(edges.size() == 6);
    for (std::size_t i = 0; i < edges.size(); ++i) CHECK_THAT(edges[i] * 1e12, WithinAbs(100.0 + 200.0 * i, 1e-6));
}

// A threshold 20 mV higher on a 35 mV/ps edge is crossed 0.571 ps later.
TEST_CASE("threshold_follows_the_supply", "[edge_jitter]") {
    const auto ramp = [](double t) { return 0.035 * (t - 100e-12) / 1e-12 + 0.35; };
    const auto wave = sampled(ramp, 200e-12);
    std::vector<double> threshold;
    for (double t : wave.time) threshold.push_back(t < 90e-12 ? 0.35 : 0.37);
    const auto edges = measure::rising_crossings(wave.time, wave.v, threshold, 0.0, 200e-12);
    REQUIRE(edges.size() == 1);
    CHECK_THAT(edges[0] * 1e12, WithinAbs(100.0 + 20.0 / 35.0, 0.01));
}

TEST_CASE("crossings_of_bad_vectors_fail", "[edge_jitter]") {
    CHECK_THROWS_AS(measure::rising_crossings({0.0, 1.0}, {0.0, 1.0}, {0.5}, 0.0, 1.0), std::exception);
    CHECK_THROWS_AS(measure::rising_crossings({0.0, 1.0}, {0.0, 1.0}, {0.5, 0.5}, 1.0, 0.5), std::exception);
}

// ----------------------------------------------------------------------------
// Supply ring
// ----------------------------------------------------------------------------

TEST_CASE("sliding_mean_of_a_line_is_its_centre", "[edge_jitter]") {
    const auto wave = sampled([](double t) { return 0.2 + 3e8 * t; }, 2e-9);
    const auto means = measure::sliding_mean(wave.time, wave.v, {0.5e-9, 1.0e-9}, 200e-12);
    CHECK_THAT(means[0], WithinAbs(0.35, 1e-9));
    CHECK_THAT(means[1], WithinAbs(0.5, 1e-9));
    CHECK_THROWS_AS(measure::sliding_mean(wave.time, wave.v, {0.05e-9}, 200e-12), std::exception);
}

// 15.75 mV of 510 MHz with a 5 mV decay of 1 ns: 1 ns in, the ring is
// 5 exp(-1) mV, and the one-period average adds 0.17% to it.
TEST_CASE("ring_of_a_decaying_offset", "[edge_jitter]") {
    const auto supply = [](double t) {
        return 0.665 + 0.01575 * std::sin(2 * pi * 510e6 * t) + 0.005 * std::exp(-t / 1e-9);
    };
    const auto wave = sampled(supply, 12e-9);
    const double ring = measure::ring_deviation(wave.time, wave.v, 510e6, period, 9e-9, 9e-9 + 1 / 510e6, 1e-9,
                                                1e-9 + 1 / 510e6);
    CHECK_THAT(ring * 1e3, WithinAbs(5.0 * std::exp(-1.0) * 1.00167, 0.01));
}

// The clock's own 5 GHz current ripple on the supply averages out over one
// period, so a settled supply shows no ring.
TEST_CASE("settled_supply_with_clock_ripple_has_no_ring", "[edge_jitter]") {
    const auto supply = [](double t) {
        return 0.665 + 0.01575 * std::sin(2 * pi * 510e6 * t + 1.0) + 0.003 * std::cos(2 * pi * 5e9 * t);
    };
    const auto wave = sampled(supply, 12e-9);
    const double ring = measure::ring_deviation(wave.time, wave.v, 510e6, period, 9e-9, 9e-9 + 1 / 510e6, 1e-9,
                                                1e-9 + 1 / 510e6);
    CHECK(ring < 0.02e-3);
}

// ----------------------------------------------------------------------------
// Windows and the worst code
// ----------------------------------------------------------------------------

TEST_CASE("windows_are_read", "[edge_jitter]") {
    const test_files::ScratchFolder scratch("test_edge_jitter");
    const auto path = scratch.write("good", "# code from to\nwindow 0 1.4e-9 3.36e-9\nwindow 8 3.86e-9 5.82e-9\n");
    const auto windows = measure::read_code_windows(path);
    REQUIRE(windows.size() == 2);
    CHECK(windows[1].code == 8);
    CHECK_THAT(windows[1].from * 1e9, WithinAbs(3.86, 1e-9));
    CHECK_THAT(windows[1].to * 1e9, WithinAbs(5.82, 1e-9));
}

TEST_CASE("bad_windows_fail", "[edge_jitter]") {
    const test_files::ScratchFolder scratch("test_edge_jitter");
    CHECK_THROWS_AS(measure::read_code_windows(scratch.path("no_such_file")), std::exception);
    CHECK_THROWS_AS(measure::read_code_windows(scratch.write("empty", "# nothing\n")), std::exception);
    CHECK_THROWS_AS(measure::read_code_windows(scratch.write("garbled", "window 0 1.4e-9 x\n")), std::exception);
    CHECK_THROWS_AS(measure::read_code_windows(scratch.write("short", "window 0 1.4e-9\n")), std::exception);
    CHECK_THROWS_AS(measure::read_code_windows(scratch.write("word", "windows 0 1e-9 2e-9\n")), std::exception);
    CHECK_THROWS_AS(measure::read_code_windows(scratch.write("twice", "window 8 1e-9 2e-9\nwindow 8 3e-9 4e-9\n")),
                    std::exception);
    CHECK_THROWS_AS(measure::read_code_windows(scratch.write("overlap", "window 0 1e-9 3e-9\nwindow 8 2e-9 4e-9\n")),
                    std::exception);
    CHECK_THROWS_AS(measure::read_code_windows(scratch.write("range", "window 64 1e-9 2e-9\n")), std::exception);
    CHECK_THROWS_AS(measure::read_code_windows(scratch.write("reversed", "window 0 2e-9 1e-9\n")), std::exception);
}

TEST_CASE("worst_code_in_both_orders", "[edge_jitter]") {
    const auto first = measure::worst_code({{0, 3.2e-12}, {8, 1.1e-12}, {16, 2.0e-12}});
    CHECK(first.code == 0);
    CHECK_THAT(first.value * 1e12, WithinAbs(3.2, 1e-9));
    const auto last = measure::worst_code({{0, 1.1e-12}, {8, 2.0e-12}, {56, 3.2e-12}});
    CHECK(last.code == 56);
    CHECK_THAT(last.value * 1e12, WithinAbs(3.2, 1e-9));
    CHECK(measure::worst_code({{16, 2.0e-12}, {40, 2.0e-12}}).code == 16);
    CHECK_THROWS_AS(measure::worst_code({}), std::exception);
}
