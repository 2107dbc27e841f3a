// ----------------------------------------------------------------------------
// test_clocking.cpp  clock phases, period capture and phase choice
// ----------------------------------------------------------------------------
#include "clocking.hpp"

#include "scratch_folder.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <map>
#include <string>
#include <vector>

using Catch::Matchers::WithinAbs;

namespace {

std::string linear_sweep(double step_ps) {
    std::string text = "some ngspice chatter\n";
    for (int code = 0; code < 64; ++code) {
        char line[64];
        std::snprintf(line, sizeof line, "edge %d %.9e\n", code, (1000.0 + code * step_ps) * 1e-12);
        text += line;
    }
    return text;
}

}  // namespace

// wrap

TEST_CASE("wraps_into_one_period", "[clocking]") {
    CHECK_THAT(measure::wrap_positive(-30.0, 200.0), WithinAbs(170.0, 1e-12));
    CHECK_THAT(measure::wrap_positive(430.0, 200.0), WithinAbs(30.0, 1e-12));
    CHECK_THAT(measure::wrap_centred(70.0, 100.0), WithinAbs(-30.0, 1e-12));
    CHECK_THAT(measure::wrap_centred(-70.0, 100.0), WithinAbs(30.0, 1e-12));
    CHECK_THROWS_AS(measure::wrap_positive(1.0, 0.0), std::exception);
}

// edge phase

TEST_CASE("mean_phase_of_edges_across_the_wrap", "[clocking]") {
    // edges at 195 ps and 205 ps past whole periods average to 0, not 100 ps
    const std::vector<double> edges{1195e-12, 1405e-12, 1595e-12, 1805e-12};
    const auto phase = measure::edge_phase(edges, 0.0, 200e-12);
    CHECK(std::fabs(measure::wrap_centred(phase.mean, 200e-12)) < 1e-15);
    CHECK_THAT(phase.spread, WithinAbs(5e-12, 1e-15));
    CHECK(phase.edges == 4);
}

TEST_CASE("mean_phase_follows_the_origin", "[clocking]") {
    const std::vector<double> edges{1030e-12, 1230e-12, 1430e-12};
    CHECK_THAT(measure::edge_phase(edges, 0.0, 200e-12).mean, WithinAbs(30e-12, 1e-15));
    CHECK_THAT(measure::edge_phase(edges, 20e-12, 200e-12).mean, WithinAbs(10e-12, 1e-15));
    CHECK_THAT(measure::edge_phase(edges, 50e-12, 200e-12).mean, WithinAbs(180e-12, 1e-15));
}

TEST_CASE("edges_spread_over_the_period_fail", "[clocking]") {
    const std::vector<double> edges{0.0, 50e-12, 100e-12, 150e-12};
    CHECK_THROWS_AS(measure::edge_phase(edges, 0.0, 200e-12), std::exception);
    CHECK_THROWS_AS(measure::edge_phase({}, 0.0, 200e-12), std::exception);
}

// period capture

TEST_CASE("one_period_of_a_ramp_is_resampled_and_closed", "[clocking]") {
    std::vector<double> time;
    std::vector<double> y;
    for (int i = 0; i <= 1000; ++i) {
        time.push_back(i * 1e-12);
        y.push_back(2.0 * i);
    }
    const auto points = measure::one_period(time, y, 100e-12, 200e-12, 2e-12);
    REQUIRE(points.size() == 101);
    CHECK_THAT(points[0].first, WithinAbs(0.0, 1e-18));
    CHECK_THAT(points[0].second, WithinAbs(200.0, 1e-9));
    CHECK_THAT(points[50].first, WithinAbs(100e-12, 1e-18));
    CHECK_THAT(points[50].second, WithinAbs(400.0, 1e-9));
    CHECK_THAT(points.back().second, WithinAbs(points.front().second, 1e-12));
    CHECK_THROWS_AS(measure::one_period(time, y, 900e-12, 200e-12, 2e-12), std::exception);
}

// measured codes and choice

TEST_CASE("reads_edges_and_rejects_bad_lines", "[clocking]") {
    const test_files::ScratchFolder scratch("test_clocking");
    const auto edges = measure::read_edges(scratch.write("sweep_ok.txt", linear_sweep(3.125)), 64);
    REQUIRE(edges.size() == 64);
    CHECK_THAT(edges.at(63) - edges.at(0), WithinAbs(63 * 3.125e-12, 1e-15));

    REQUIRE(measure::read_edges(scratch.write("sweep_two.txt", "edge 0 1e-9\nedge 17 1.05e-9\n"), 64).size() == 2);
    CHECK_THROWS_AS(measure::read_edges(scratch.write("sweep_noref.txt", "edge 5 1e-9\n"), 64), std::exception);
    CHECK_THROWS_AS(measure::read_edges(scratch.write("sweep_bad.txt", "edge 0 1e-9\nedge 3 x\n"), 64), std::exception);
    CHECK_THROWS_AS(measure::read_edges(scratch.write("sweep_range.txt", "edge 0 1e-9\nedge 64 1e-9\n"), 64),
                    std::exception);
    CHECK_THROWS_AS(measure::read_edges(scratch.write("sweep_twice.txt", linear_sweep(3.125) + "edge 2 1e-9\n"), 64),
                    std::exception);
    CHECK_THROWS_AS(measure::read_edges(scratch.path("no_such_sweep.txt"), 64), std::exception);
}

TEST_CASE("chooses_the_code_nearest_the_eye_centre", "[clocking]") {
    const test_files::ScratchFolder scratch("test_clocking");
    // 3.125 ps a code; code 0 samples 40 ps after the origin, the eye centre
    // sits 65 ps after it, so code 8 (25 ps later) is exact, and so is code 40
    // one UI later; the lower code wins the tie.
    const auto edges = measure::read_edges(scratch.write("sweep_choice.txt", linear_sweep(3.125)), 64);
    const auto choice = measure::choose_code(edges, 0.0, 40e-12, 65e-12, 100e-12, 200e-12, 3.125e-12, 64);
    CHECK(choice.code == 8);
    CHECK_THAT(choice.error, WithinAbs(0.0, 1e-15));
    CHECK(choice.next == 8);

    // an eye centre earlier than the code-0 edge wraps round the UI
    const auto early = measure::choose_code(edges, 0.0, 40e-12, 15e-12 + 100e-12 * 7, 100e-12, 200e-12,
                                            3.125e-12, 64);
    CHECK(early.code == 24);
    CHECK_THAT(early.errors.at(0), WithinAbs(25e-12, 1e-15));
}

TEST_CASE("next_code_steps_towards_the_centre_from_either_side", "[clocking]") {
    // only codes 0 and 4 measured; the centre lies 10 codes past code 0
    std::map<int, double> edges{{0, 1000e-12}, {4, 1012.5e-12}};
    const auto late = measure::choose_code(edges, 0.0, 40e-12, 71.25e-12, 100e-12, 200e-12, 3.125e-12, 64);
    CHECK(late.code == 4);
    CHECK_THAT(late.error, WithinAbs(-18.75e-12, 1e-15));
    CHECK(late.next == 10);

    // centre 2 codes below code 0: the step wraps to code 62
    std::map<int, double> only{{0, 1000e-12}};
    const auto wrapped = measure::choose_code(only, 0.0, 40e-12, 33.75e-12, 100e-12, 200e-12, 3.125e-12, 64);
    CHECK_THAT(wrapped.error, WithinAbs(6.25e-12, 1e-15));
    CHECK(wrapped.next == 62);
    CHECK_THROWS_AS(measure::choose_code(std::map<int, double>{{3, 1e-9}}, 0.0, 0.0, 0.0, 100e-12, 200e-12,
                                      3.125e-12, 64), std::exception);
}
