// ----------------------------------------------------------------------------
// test_block_runs.cpp  model inputs from the block runs
// ----------------------------------------------------------------------------
#include "block_runs.hpp"
#include "sampled_wave.hpp"
#include "scratch_folder.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <string>
#include <vector>

using Catch::Matchers::WithinAbs;
using test_signals::sampled;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;

const double period = 200 * ps;

double clock_like(double t) {
    return 0.5 + 0.1 * std::cos(2 * pi * t / period + 0.3) + 0.02 * std::cos(2 * pi * 3 * t / period - 1.0);
}

}  // namespace

// ----------------------------------------------------------------------------
// Periodic sources
// ----------------------------------------------------------------------------

TEST_CASE("series_recovers_mean_harmonics_and_phase_from_the_window_start", "[block_runs]") {
    const auto wave = sampled(clock_like, 3 * period);
    const double from = 0.7 * period;
    const auto series = measure::periodic_series(wave.time, wave.v, from, period, 4);
    CHECK_THAT(series.mean, WithinAbs(0.5, 1e-4));
    REQUIRE(series.harmonics.size() == 4);
    CHECK_THAT(series.harmonics[0].amplitude, WithinAbs(0.1, 1e-4));
    CHECK_THAT(series.harmonics[1].amplitude, WithinAbs(0.0, 1e-4));
    CHECK_THAT(series.harmonics[2].amplitude, WithinAbs(0.02, 1e-4));
    // the first harmonic's phase moves by 0.7 of a turn with the window
    CHECK_THAT(std::remainder(series.harmonics[0].phase - (0.3 + 2 * pi * 0.7), 2 * pi), WithinAbs(0.0, 1e-3));
    for (double t : {0.0, 37 * ps, 110 * ps, 199 * ps})
        CHECK_THAT(measure::series_value(series, t), WithinAbs(clock_like(from + t), 2e-4));
}

TEST_CASE("series_rejects_bad_requests", "[block_runs]") {
    const auto wave = sampled(clock_like, 3 * period);
    CHECK_THROWS_AS(measure::periodic_series(wave.time, wave.v, 0.0, period, 0), std::exception);
    CHECK_THROWS_AS(measure::periodic_series(wave.time, wave.v, 2.5 * period, period, 3), std::exception);
    CHECK_THROWS_AS(measure::periodic_series(wave.time, wave.v, 0.0, -period, 3), std::exception);
}

// ----------------------------------------------------------------------------
// Code schedule
// ----------------------------------------------------------------------------

measure::ScheduleSetup setup_for_tests() {
    measure::ScheduleSetup setup;
    setup.period = period;
    setup.codes = 64;
    setup.settle = 1.6e-9;
    setup.even_phase = 50 * ps;
    setup.lead = 40 * ps;
    setup.step_periods = 2;
    setup.long_periods = 5;
    setup.long_codes = {16, 32, 48};
    setup.ripple_codes = {0, 16};
    setup.ripple_period = 1960 * ps;
    setup.ripple_lead = 1500 * ps;
    setup.ripple_settle = 1000 * ps;
    return setup;
}

TEST_CASE("schedule_windows_have_the_planned_lengths", "[block_runs]") {
    const auto windows = measure::code_schedule(setup_for_tests());
    REQUIRE(windows.size() == 1 + 63 + 4);
    CHECK(windows[0].kind == "settle");
    CHECK_THAT(windows[0].end, WithinAbs(1690 * ps, 1e-3 * ps));
    CHECK(windows[1].kind == "step");
    CHECK(windows[1].code == 1);
    CHECK_THAT(windows[1].end - windows[1].start, WithinAbs(403.125 * ps, 1e-3 * ps));
    // code 16 gets five periods
    CHECK(windows[16].code == 16);
    CHECK_THAT(windows[16].end - windows[16].start, WithinAbs(1003.125 * ps, 1e-3 * ps));
    CHECK(windows[63].kind == "step");
    CHECK(windows[63].code == 63);
    // ripple codes 0 and 16, each settled and then judged over one ripple period
    CHECK(windows[64].kind == "ripple_settle");
    CHECK(windows[64].code == 0);
    CHECK_THAT(windows[64].end - windows[64].start, WithinAbs(1503.125 * ps, 1e-3 * ps));
    CHECK(windows[65].kind == "ripple");
    CHECK(windows[65].code == 0);
    CHECK_THAT(windows[65].end - windows[65].start, WithinAbs(1960 * ps, 1e-3 * ps));
    CHECK(windows[66].kind == "ripple_settle");
    CHECK(windows[66].code == 16);
    CHECK_THAT(windows[66].end - windows[66].start, WithinAbs(1050 * ps, 1e-3 * ps));
    CHECK(windows[67].kind == "ripple");
    CHECK(windows[67].code == 16);
    for (std::size_t i = 1; i < windows.size(); ++i)
        CHECK_THAT(windows[i].start, WithinAbs(windows[i - 1].end, 1e-6 * ps));
}

// An ideal interpolator whose phase rises T/64 a code keeps every judged
// edge exactly `lead` ahead of its window's end.
TEST_CASE("schedule_keeps_the_judged_edge_in_place", "[block_runs]") {
    const auto setup = setup_for_tests();
    const auto windows = measure::code_schedule(setup);
    for (const auto& window : windows) {
        if (window.kind != "settle" && window.kind != "step") continue;
        const double phase = setup.even_phase + window.code * period / 64;
        std::vector<double> edges;
        for (int k = -2; k < 200; ++k) edges.push_back(phase + k * period);
        const double judged = measure::last_edge(edges, window.start, window.end + 40 * ps);
        CHECK_THAT(window.end - judged, WithinAbs(setup.lead, 1e-3 * ps));
    }
}

TEST_CASE("schedule_rejects_bad_setups", "[block_runs]") {
    auto setup = setup_for_tests();
    setup.lead = 250 * ps;
    CHECK_THROWS_AS(measure::code_schedule(setup), std::exception);
    setup = setup_for_tests();
    setup.ripple_codes = {64};
    CHECK_THROWS_AS(measure::code_schedule(setup), std::exception);
    setup = setup_for_tests();
    setup.ripple_period = 0;
    CHECK_THROWS_AS(measure::code_schedule(setup), std::exception);
    setup = setup_for_tests();
    setup.ripple_delay = setup.ripple_lead;
    CHECK_THROWS_AS(measure::code_schedule(setup), std::exception);
    setup = setup_for_tests();
    setup.step_periods = 0;
    CHECK_THROWS_AS(measure::code_schedule(setup), std::exception);
    setup = setup_for_tests();
    setup.long_periods = 0;
    CHECK_THROWS_AS(measure::code_schedule(setup), std::exception);
}

TEST_CASE("windows_round_trip_and_garbled_files_fail", "[block_runs]") {
    const test_files::ScratchFolder scratch("test_block_runs");
    const auto windows = measure::code_schedule(setup_for_tests());
    const auto path = scratch.path("windows.txt");
    measure::write_windows(path, windows);
    const auto back = measure::read_windows(path);
    REQUIRE(back.size() == windows.size());
    CHECK(back[66].kind == "ripple_settle");
    CHECK(back[66].code == 16);
    CHECK_THAT(back[66].start, WithinAbs(windows[66].start, 1e-6 * ps));

    CHECK_THROWS_AS(measure::read_windows(scratch.write("garbled.txt", "step 3 1e-9 oops\n")), std::exception);
    CHECK_THROWS_AS(measure::read_windows(scratch.write("extra.txt", "step 3 1e-9 2e-9 0\n")), std::exception);
    CHECK_THROWS_AS(measure::read_windows(scratch.write("backwards.txt", "step 3 2e-9 1e-9\n")), std::exception);
    CHECK_THROWS_AS(measure::read_windows(scratch.write("empty.txt", "# nothing\n")), std::exception);
    CHECK_THROWS_AS(measure::read_windows(scratch.path("missing.txt")), std::exception);
}

TEST_CASE("last_edge_picks_the_latest_inside_the_window", "[block_runs]") {
    const std::vector<double> edges{10 * ps, 210 * ps, 410 * ps};
    CHECK_THAT(measure::last_edge(edges, 0.0, 300 * ps), WithinAbs(210 * ps, 1e-6 * ps));
    CHECK_THAT(measure::last_edge(edges, 210 * ps, 410 * ps), WithinAbs(410 * ps, 1e-6 * ps));
    CHECK_THROWS_AS(measure::last_edge(edges, 420 * ps, 600 * ps), std::exception);
}

// ----------------------------------------------------------------------------
// Slicer sampling instant
// ----------------------------------------------------------------------------

TEST_CASE("boundary_lies_between_the_last_early_and_first_late_crossing", "[block_runs]") {
    std::vector<measure::DecisionSample> samples;
    for (int k = 0; k < 34; ++k) {
        const double offset = (-50.0 + 3.0 * k) * ps;
        samples.push_back({offset, offset < 12 * ps});
    }
    // order of the samples must not matter
    std::reverse(samples.begin(), samples.end());
    std::rotate(samples.begin(), samples.begin() + 11, samples.end());
    const auto boundary = measure::decision_boundary(samples);
    CHECK_THAT(boundary.at, WithinAbs(11.5 * ps, 1e-3 * ps));
    CHECK_THAT(boundary.gap, WithinAbs(3 * ps, 1e-3 * ps));
    CHECK(boundary.misplaced == 0);
    CHECK(boundary.samples == 34);

    // a boundary at -20 ps is found as well, so the sign is not assumed
    for (auto& sample : samples) sample.before = sample.offset < -20 * ps;
    CHECK_THAT(measure::decision_boundary(samples).at, WithinAbs(-21.5 * ps, 1e-3 * ps));
}

TEST_CASE("boundary_counts_a_misplaced_decision", "[block_runs]") {
    std::vector<measure::DecisionSample> samples;
    for (int k = 0; k < 20; ++k) samples.push_back({(k - 10) * ps, k < 10});
    samples[3].before = false;
    const auto boundary = measure::decision_boundary(samples);
    CHECK(boundary.misplaced == 1);
    CHECK_THAT(boundary.at, WithinAbs(-0.5 * ps, 1e-3 * ps));
}

TEST_CASE("boundary_needs_both_kinds_of_decision", "[block_runs]") {
    std::vector<measure::DecisionSample> samples{{-5 * ps, true}, {5 * ps, true}};
    CHECK_THROWS_AS(measure::decision_boundary(samples), std::exception);
    samples = {{-5 * ps, false}, {5 * ps, false}};
    CHECK_THROWS_AS(measure::decision_boundary(samples), std::exception);
    CHECK_THROWS_AS(measure::decision_boundary({}), std::exception);
}

// ----------------------------------------------------------------------------
// Pulses and steps
// ----------------------------------------------------------------------------

// triangle of 100 mV peaking 300 ps after the bit's launch at 2.6 ns, on a
// baseline that repeats every 800 ps
double triangle(double t) {
    const double tau = t - 2.6e-9 - 300 * ps;
    return std::max(0.0, 0.1 * (1.0 - std::fabs(tau) / (100 * ps)));
}

double baseline(double t) {
    return -0.175 + 0.003 * std::sin(2 * pi * t / (800 * ps)) + 0.001 * std::cos(2 * pi * t / (200 * ps));
}

TEST_CASE("pulse_is_recovered_from_a_repeating_baseline", "[block_runs]") {
    const auto wave = sampled([](double t) { return baseline(t) + triangle(t); }, 4.5e-9);
    const auto pulse = measure::pulse_response(wave.time, wave.v, 1.4e-9, 800 * ps, 2.6e-9, 100 * ps, 1800 * ps, 1 * ps);
    REQUIRE(pulse.size() == 1901);
    CHECK_THAT(pulse.front().first, WithinAbs(-100 * ps, 1e-6 * ps));
    double peak = 0.0;
    double peak_time = 0.0;
    for (const auto& [tau, value] : pulse) {
        CHECK_THAT(value, WithinAbs(triangle(2.6e-9 + tau), 1e-3));
        if (value > peak) {
            peak = value;
            peak_time = tau;
        }
    }
    CHECK_THAT(peak, WithinAbs(0.1, 2e-3));
    CHECK_THAT(peak_time, WithinAbs(300 * ps, 2 * ps));
}

TEST_CASE("pulse_windows_must_be_covered", "[block_runs]") {
    const auto wave = sampled(baseline, 4.0e-9);
    CHECK_THROWS_AS(measure::pulse_response(wave.time, wave.v, 3.5e-9, 800 * ps, 2.6e-9, 100 * ps, 1800 * ps, 1 * ps),
                    std::exception);
    CHECK_THROWS_AS(measure::pulse_response(wave.time, wave.v, 1.4e-9, 800 * ps, 2.6e-9, 100 * ps, 1800 * ps, 1 * ps),
                    std::exception);
    CHECK_THROWS_AS(measure::pulse_response(wave.time, wave.v, 1.4e-9, 800 * ps, 1.0e-9, 100 * ps, 500 * ps, 0.0),
                    std::exception);
}

TEST_CASE("window_mean_of_a_ramp", "[block_runs]") {
    const auto wave = sampled([](double t) { return 2.0 * t / (100 * ps); }, 1e-9);
    CHECK_THAT(measure::window_mean(wave.time, wave.v, 100 * ps, 300 * ps), WithinAbs(4.0, 1e-9));
    CHECK_THROWS_AS(measure::window_mean(wave.time, wave.v, 300 * ps, 100 * ps), std::exception);
    CHECK_THROWS_AS(measure::window_mean(wave.time, wave.v, 900 * ps, 1100 * ps), std::exception);
}

// a falling first-order step of 20 mV with a 10 ps time constant
TEST_CASE("step_is_normalised_to_its_final_value", "[block_runs]") {
    const double at = 100 * ps;
    const auto wave = sampled([&](double t) {
        return t < at ? 0.3 : 0.3 - 0.02 * (1.0 - std::exp(-(t - at) / (10 * ps)));
    }, 600 * ps);
    const auto step = measure::normalised_step(wave.time, wave.v, at, 20 * ps, 400 * ps, 1 * ps);
    CHECK_THAT(step.front().second, WithinAbs(0.0, 1e-3));
    CHECK_THAT(step.back().second, WithinAbs(1.0, 1e-6));
    for (const auto& [tau, value] : step)
        if (std::fabs(tau - 10 * ps) < 0.1 * ps) CHECK_THAT(value, WithinAbs(1.0 - std::exp(-1.0), 0.01));

    const auto flat = sampled([](double) { return 0.3; }, 600 * ps);
    CHECK_THROWS_AS(measure::normalised_step(flat.time, flat.v, at, 20 * ps, 400 * ps, 1 * ps), std::exception);
}

TEST_CASE("latency_unwraps_to_the_nearest_whole_period", "[block_runs]") {
    CHECK_THAT(measure::unwrap_latency(30 * ps, 235 * ps, period), WithinAbs(230 * ps, 1e-6 * ps));
    CHECK_THAT(measure::unwrap_latency(30 * ps, 120 * ps, period), WithinAbs(30 * ps, 1e-6 * ps));
    CHECK_THAT(measure::unwrap_latency(190 * ps, 10 * ps, period), WithinAbs(-10 * ps, 1e-6 * ps));
}
