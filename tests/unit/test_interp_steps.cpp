// ----------------------------------------------------------------------------
// test_interp_steps.cpp  interpolator phase steps from a code sweep
// ----------------------------------------------------------------------------
#include "interp_steps.hpp"

#include "sampled_wave.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <algorithm>
#include <cmath>
#include <exception>
#include <map>
#include <string>
#include <vector>

using Catch::Matchers::WithinAbs;
using test_signals::sampled;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;
constexpr double period = 200 * ps;
constexpr double reference = 200 * ps;

// Clock rising through mid-rail at 30 ps + n periods, falling half a period
// later, and a mark that toggles with 20 ps ramps at the given times.
measure::Table sweep_wave(const std::vector<double>& toggles, double end) {
    const auto clock = [](double t) { return 0.35 + 0.3 * std::sin(2 * pi * (t - 30 * ps) / period); };
    const auto mark = [toggles](double t) {
        double level = 0.0;
        for (std::size_t k = 0; k < toggles.size(); ++k) {
            const double share = std::clamp((t - toggles[k]) / (20 * ps) + 0.5, 0.0, 1.0);
            level += (k % 2 == 0 ? 0.7 : -0.7) * share;
        }
        return level;
    };
    const auto wave = sampled(clock, end);
    measure::Table table;
    table.names = {"time", "v(clk)", "v(s_mark)", "v(vrx)"};
    table.columns.assign(4, {});
    for (const double t : wave.time) {
        table.columns[0].push_back(t);
        table.columns[1].push_back(clock(t));
        table.columns[2].push_back(mark(t));
        table.columns[3].push_back(0.7);
    }
    return table;
}

// read edges two periods apart plus each code's step, and the first code's
// repeat after the last
std::vector<double> sweep_edges(double first_phase_ps, const std::map<int, double>& steps_ps,
                                double repeat_offset_ps) {
    std::vector<double> edges;
    double edge = 5000 * ps + reference + first_phase_ps * ps;
    for (int code = 0; code < 64; ++code) {
        edges.push_back(edge);
        edge += 2 * period + (steps_ps.count(code) ? steps_ps.at(code) : 3.125) * ps;
    }
    edges.push_back(edge + repeat_offset_ps * ps);
    return edges;
}

}  // namespace

// ----------------------------------------------------------------------------
// Read edges
// ----------------------------------------------------------------------------

TEST_CASE("read_edge_is_the_last_rising_clock_edge_of_each_window", "[interp_steps]") {
    const auto wave = sweep_wave({1000 * ps, 1250 * ps, 1490 * ps}, 1800 * ps);
    const auto edges = measure::window_edges(wave, "v(clk)", "v(s_mark)", 0.35, 3, period);
    REQUIRE(edges.size() == 3);
    CHECK_THAT(edges[0] / ps, WithinAbs(830.0, 0.01));
    CHECK_THAT(edges[1] / ps, WithinAbs(1230.0, 0.01));
    CHECK_THAT(edges[2] / ps, WithinAbs(1430.0, 0.01));
}

TEST_CASE("missing_windows_edges_or_columns_fail", "[interp_steps]") {
    const auto wave = sweep_wave({1000 * ps, 1250 * ps, 1490 * ps}, 1800 * ps);
    CHECK_THROWS_AS(measure::window_edges(wave, "v(clk)", "v(s_mark)", 0.35, 4, period), std::exception);
    CHECK_THROWS_AS(measure::window_edges(wave, "v(clkb)", "v(s_mark)", 0.35, 3, period), std::exception);

    // the clock stops rising before the last window ends
    auto stopped = wave;
    for (std::size_t i = 0; i < stopped.rows(); ++i)
        if (stopped.columns[0][i] > 1300 * ps) stopped.columns[1][i] = 0.0;
    CHECK_THROWS_AS(measure::window_edges(stopped, "v(clk)", "v(s_mark)", 0.35, 3, period), std::exception);
}

// ----------------------------------------------------------------------------
// Steps
// ----------------------------------------------------------------------------

TEST_CASE("even_steps_and_phases_from_the_reference", "[interp_steps]") {
    const auto steps = measure::interp_steps(sweep_edges(30.0, {}, 0.0), reference, period);
    REQUIRE(steps.phase.size() == 65);
    REQUIRE(steps.step.size() == 64);
    CHECK_THAT(steps.phase[0] / ps, WithinAbs(30.0, 1e-6));
    CHECK_THAT(steps.phase[1] / ps, WithinAbs(33.125, 1e-6));
    CHECK_THAT(steps.phase[63] / ps, WithinAbs(26.875, 1e-6));
    CHECK_THAT(steps.step_max / ps, WithinAbs(3.125, 1e-6));
    CHECK_THAT(steps.step_min / ps, WithinAbs(3.125, 1e-6));
    CHECK(steps.reversals == 0);
    CHECK_THAT(steps.repeat_error / ps, WithinAbs(0.0, 1e-6));
}

TEST_CASE("largest_and_smallest_steps_in_both_orders", "[interp_steps]") {
    const auto large_first = measure::interp_steps(sweep_edges(30.0, {{10, 5.0}, {11, 1.25}}, 0.0), reference, period);
    const auto small_first = measure::interp_steps(sweep_edges(30.0, {{10, 1.25}, {11, 5.0}}, 0.0), reference, period);
    for (const auto& steps : {large_first, small_first}) {
        CHECK_THAT(steps.step_max / ps, WithinAbs(5.0, 1e-6));
        CHECK_THAT(steps.step_min / ps, WithinAbs(1.25, 1e-6));
        CHECK(steps.reversals == 0);
    }
}

TEST_CASE("a_step_backwards_is_a_reversal", "[interp_steps]") {
    const auto steps = measure::interp_steps(sweep_edges(30.0, {{20, -1.0}, {21, 7.25}}, 0.0), reference, period);
    CHECK_THAT(steps.step_max / ps, WithinAbs(7.25, 1e-6));
    CHECK_THAT(steps.step_min / ps, WithinAbs(-1.0, 1e-6));
    CHECK(steps.reversals == 1);
    CHECK_THAT(steps.step[20] / ps, WithinAbs(-1.0, 1e-6));
}

TEST_CASE("repeat_error_across_the_wrap", "[interp_steps]") {
    // code 0 read at 199.8 ps and again at 0.2 ps, 0.4 ps apart
    const auto steps = measure::interp_steps(sweep_edges(199.8, {}, 0.4), reference, period);
    CHECK_THAT(steps.phase.front() / ps, WithinAbs(199.8, 1e-6));
    CHECK_THAT(steps.phase.back() / ps, WithinAbs(0.2, 1e-6));
    CHECK_THAT(steps.repeat_error / ps, WithinAbs(0.4, 1e-6));
    CHECK_THAT(steps.step.back() / ps, WithinAbs(3.525, 1e-6));

    const auto early = measure::interp_steps(sweep_edges(30.0, {}, -0.4), reference, period);
    CHECK_THAT(early.repeat_error / ps, WithinAbs(0.4, 1e-6));
    CHECK_THAT(early.step.back() / ps, WithinAbs(2.725, 1e-6));
}

TEST_CASE("too_few_reads_fail", "[interp_steps]") {
    CHECK_THROWS_AS(measure::interp_steps({1e-9, 1.2e-9}, reference, period), std::exception);
    CHECK_THROWS_AS(measure::interp_steps({}, reference, period), std::exception);
}
