// ----------------------------------------------------------------------------
// test_clock_table.cpp  sampling instants and clock figures for the model
// ----------------------------------------------------------------------------
#include "clock_table.hpp"

#include "sampled_wave.hpp"
#include "scratch_folder.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cmath>
#include <exception>
#include <functional>
#include <map>
#include <string>
#include <vector>

using Catch::Matchers::WithinAbs;
using test_signals::sampled;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;
constexpr double period = 200 * ps;
constexpr double ripple_hz = 510e6;
constexpr double ripple_mvpp = 31.5;

measure::Table table_of(const std::vector<std::string>& names,
                        const std::vector<std::function<double(double)>>& signals, double end) {
    measure::Table table;
    table.names = names;
    const auto grid = sampled([](double) { return 0.0; }, end);
    table.columns.push_back(grid.time);
    for (const auto& signal : signals) {
        std::vector<double> column;
        for (const double t : grid.time) column.push_back(signal(t));
        table.columns.push_back(column);
    }
    return table;
}

// ----------------------------------------------------------------------------
// Code sweep
// ----------------------------------------------------------------------------

// 64 codes two periods apart plus the code's step, odd edges half a period
// after the even ones plus their duty error
std::map<int, measure::CodeEdges> sweep_edges(const std::map<int, double>& steps_ps,
                                              const std::map<int, double>& duty_ps) {
    std::vector<double> step(64, 3.125 * ps);
    for (const auto& [code, value] : steps_ps) step[code] = value * ps;
    std::map<int, measure::CodeEdges> edges;
    double even = 1000 * ps;
    for (int code = 0; code < 64; ++code) {
        const double duty = duty_ps.count(code) ? duty_ps.at(code) * ps : 0.0;
        edges[code] = {even, even + period / 2 + duty};
        even += 2 * period + step[code];
    }
    return edges;
}

// ----------------------------------------------------------------------------
// Whole clock path
// ----------------------------------------------------------------------------

// Far tap at rest until 530 ps, then a sine rising through zero at 530 ps;
// its delay is 0.3 ps shorter from 1.0 ns and 0.3 ps longer from 1.4 ns.
measure::Table whole_run(double shift_ps) {
    const auto tap = [shift_ps](double t) {
        if (t < 530 * ps) return 0.0;
        const double shift = t < 1000 * ps ? 0.0 : t < 1400 * ps ? -shift_ps * ps : shift_ps * ps;
        return 0.1 * std::sin(2 * pi * (t - 530 * ps - shift) / period);
    };
    return table_of({"time", "v(ia8p)", "v(ia8n)"},
                    {[tap](double t) { return 0.4 + tap(t) / 2; }, [tap](double t) { return 0.4 - tap(t) / 2; }},
                    1900 * ps);
}

measure::WholeSetup whole_setup() {
    measure::WholeSetup setup;
    setup.origin = 200 * ps;
    setup.period = period;
    setup.nominal_end = 1000 * ps;
    setup.plus_end = 1400 * ps;
    setup.minus_end = 1800 * ps;
    setup.supply_step = 0.015;
    return setup;
}

// ----------------------------------------------------------------------------
// Supply ripple
// ----------------------------------------------------------------------------

// Modulation of one clock in one ripple window: amplitude of its delay at
// the ripple frequency, and its offset from its ideal edges.
struct Modulation {
    double amplitude_ps = 0.0;
    double offset_ps = 0.0;
};

struct RippleRun {
    Modulation even_16, odd_16, even_0, odd_0;
};

const double ripple_period = 1.0 / ripple_hz;
const double window_16 = 1000 * ps;
const double window_0 = 3200 * ps;
// the modulation changes at a crest of both clocks, far from their edges
const double change = 3050 * ps;

// Rising edges through half the die supply at k * period (clk) and
// k * period + period / 2 (clkb), moved by each clock's modulation. The
// clocks swing with the supply, so its ripple moves no edge by itself.
measure::Table ripple_run(const RippleRun& run) {
    const auto supply = [](double t) { return 0.7 + 0.01575 * std::sin(2 * pi * ripple_hz * t + 0.4); };
    const auto delay = [](const Modulation& before, const Modulation& after, double t, double lag) {
        const auto& m = t < change ? before : after;
        return (m.offset_ps + m.amplitude_ps * std::sin(2 * pi * ripple_hz * (t - lag))) * ps;
    };
    const auto clk = [=](double t) {
        return supply(t) / 2 * (1 + std::sin(2 * pi * (t - delay(run.even_16, run.even_0, t, 0.0)) / period));
    };
    const auto clkb = [=](double t) {
        const double lag = period / 2;
        return supply(t) / 2 * (1 + std::sin(2 * pi * (t - lag - delay(run.odd_16, run.odd_0, t, lag)) / period));
    };
    return table_of({"time", "v(clk)", "v(clkb)", "v(vddrx_die)"}, {clk, clkb, supply}, 5400 * ps);
}

const std::vector<measure::Window> ripple_windows{
    {"ripple_settle", 16, 0.0, window_16},
    {"ripple", 16, window_16, window_16 + ripple_period},
    {"ripple_settle", 0, window_16 + ripple_period, window_0},
    {"ripple", 0, window_0, window_0 + ripple_period}};

// ----------------------------------------------------------------------------
// Slicer
// ----------------------------------------------------------------------------

// Clock edges every period from 100 ps, an input crossing at -20 ps + k ps
// from edge k, rising and falling in turn, and a slicer that samples the
// input 12.5 ps after its clock edge and shows the decision from 50 ps after
// that edge until 50 ps after the next.
struct SlicerRun {
    std::vector<double> edges;
    std::vector<double> rising;
    std::vector<double> falling;
    test_signals::Wave q;
};

SlicerRun slicer_run(double delay_ps) {
    SlicerRun run;
    std::vector<bool> decisions;
    for (int k = 0; k <= 40; ++k) {
        const double edge = 100 * ps + k * period;
        run.edges.push_back(edge);
        const double offset = (-20.0 + k) * ps;
        const bool up = k % 2 == 0;
        (up ? run.rising : run.falling).push_back(edge + offset);
        const bool new_sign = offset < delay_ps * ps;
        decisions.push_back(up ? new_sign : !new_sign);
    }
    run.q = sampled([&](double t) {
        const int k = static_cast<int>(std::floor((t - 150 * ps) / period));
        return k >= 0 && k <= 40 && decisions[k] ? 0.7 : 0.0;
    }, 8500 * ps);
    return run;
}

}  // namespace

// ----------------------------------------------------------------------------
// Code sweep
// ----------------------------------------------------------------------------

TEST_CASE("even_steps_give_the_nominal_step_and_no_reversal", "[clock_table]") {
    const auto sweep = measure::code_sweep(sweep_edges({}, {}), period);
    CHECK_THAT(sweep.step_max / ps, WithinAbs(3.125, 1e-6));
    CHECK_THAT(sweep.step_min / ps, WithinAbs(3.125, 1e-6));
    CHECK(sweep.reversals == 0);
    CHECK_THAT(sweep.duty_error / ps, WithinAbs(0.0, 1e-6));
}

TEST_CASE("largest_and_smallest_steps_in_both_orders", "[clock_table]") {
    const auto large_first = measure::code_sweep(sweep_edges({{10, 5.0}, {11, 1.25}}, {}), period);
    const auto small_first = measure::code_sweep(sweep_edges({{10, 1.25}, {11, 5.0}}, {}), period);
    for (const auto& sweep : {large_first, small_first}) {
        CHECK_THAT(sweep.step_max / ps, WithinAbs(5.0, 1e-6));
        CHECK_THAT(sweep.step_min / ps, WithinAbs(1.25, 1e-6));
        CHECK(sweep.reversals == 0);
    }

    // the step from code 63 back to code 0 counts as well
    const auto wrap = measure::code_sweep(sweep_edges({{62, 1.25}, {63, 5.0}}, {}), period);
    CHECK_THAT(wrap.step_max / ps, WithinAbs(5.0, 1e-6));
}

TEST_CASE("a_step_backwards_is_a_reversal", "[clock_table]") {
    const auto sweep = measure::code_sweep(sweep_edges({{20, -1.0}, {21, 7.25}}, {}), period);
    CHECK_THAT(sweep.step_max / ps, WithinAbs(7.25, 1e-6));
    CHECK_THAT(sweep.step_min / ps, WithinAbs(-1.0, 1e-6));
    CHECK(sweep.reversals == 1);
}

TEST_CASE("sweep_duty_error_is_the_largest_in_both_orders", "[clock_table]") {
    const auto late_first = measure::code_sweep(sweep_edges({}, {{5, 2.0}, {40, -3.0}}), period);
    const auto early_first = measure::code_sweep(sweep_edges({}, {{5, -3.0}, {40, 2.0}}), period);
    CHECK_THAT(late_first.duty_error / ps, WithinAbs(3.0, 1e-6));
    CHECK_THAT(early_first.duty_error / ps, WithinAbs(3.0, 1e-6));
}

TEST_CASE("a_sweep_with_a_missing_code_fails", "[clock_table]") {
    auto edges = sweep_edges({}, {});
    edges.erase(17);
    CHECK_THROWS_AS(measure::code_sweep(edges, period), std::exception);
    edges = sweep_edges({}, {});
    edges.erase(0);
    CHECK_THROWS_AS(measure::code_sweep(edges, period), std::exception);
    CHECK_THROWS_AS(measure::code_sweep({}, period), std::exception);
}

// ----------------------------------------------------------------------------
// Whole clock path
// ----------------------------------------------------------------------------

TEST_CASE("first_crossing_of_a_clock_from_rest", "[clock_table]") {
    const auto whole = whole_run(0.0);
    const auto& tap = whole.column("v(ia8p)");
    std::vector<double> d;
    for (std::size_t i = 0; i < tap.size(); ++i) d.push_back(tap[i] - whole.column("v(ia8n)")[i]);
    CHECK_THAT(measure::first_crossing(whole.scale(), d, 200 * ps, 930 * ps, period) / ps, WithinAbs(530.0, 0.05));

    const std::vector<double> flat(d.size(), 0.0);
    CHECK_THROWS_AS(measure::first_crossing(whole.scale(), flat, 200 * ps, 930 * ps, period), std::exception);
}

TEST_CASE("whole_path_phase_latency_and_upstream_sensitivity", "[clock_table]") {
    const auto path = measure::whole_path(whole_run(0.3), whole_setup());
    CHECK_THAT(path.phase / ps, WithinAbs(130.0, 0.01));
    CHECK_THAT(path.latency / ps, WithinAbs(330.0, 0.05));
    // 0.6 ps over 30 mV, positive because the delay grows as the supply falls
    CHECK_THAT(path.upstream_ps_per_mv, WithinAbs(0.02, 1e-4));

    const auto reversed = measure::whole_path(whole_run(-0.3), whole_setup());
    CHECK_THAT(reversed.upstream_ps_per_mv, WithinAbs(-0.02, 1e-4));
}

TEST_CASE("whole_path_without_the_tap_or_a_step_fails", "[clock_table]") {
    auto whole = whole_run(0.3);
    whole.names[1] = "v(ia7p)";
    CHECK_THROWS_AS(measure::whole_path(whole, whole_setup()), std::exception);

    auto setup = whole_setup();
    setup.supply_step = 0.0;
    CHECK_THROWS_AS(measure::whole_path(whole_run(0.3), setup), std::exception);

    // no edge after the run ends
    setup = whole_setup();
    setup.minus_end = 2400 * ps;
    CHECK_THROWS_AS(measure::whole_path(whole_run(0.3), setup), std::exception);
}

// ----------------------------------------------------------------------------
// Slicer sampling instant
// ----------------------------------------------------------------------------

TEST_CASE("slicer_delay_from_its_decisions", "[clock_table]") {
    const auto run = slicer_run(12.5);
    const auto samples = measure::slicer_decisions(run.q.time, run.q.v, run.edges, run.rising, run.falling, 0.35,
                                                   period, 0.0, 1e-6);
    REQUIRE(samples.size() == 40);
    const auto boundary = measure::decision_boundary(samples);
    CHECK_THAT(boundary.at / ps, WithinAbs(12.5, 1e-6));
    CHECK_THAT(boundary.gap / ps, WithinAbs(1.0, 1e-6));
    CHECK(boundary.misplaced == 0);

    // edges outside [from, to) are left out
    CHECK(measure::slicer_decisions(run.q.time, run.q.v, run.edges, run.rising, run.falling, 0.35, period,
                                    100 * ps + 10 * period, 100 * ps + 20 * period).size() == 10);
}

// ----------------------------------------------------------------------------
// Supply ripple
// ----------------------------------------------------------------------------

TEST_CASE("ripple_jitter_takes_the_worse_clock_of_each_code", "[clock_table]") {
    const auto odd_at_16 = measure::ripple_figures(ripple_run({{1.0, 0}, {2.0, 0}, {1.5, 0}, {0.5, 0}}),
                                                   ripple_windows, 3200 * ps, period, ripple_hz, ripple_mvpp);
    REQUIRE(odd_at_16.jitter.size() == 2);
    CHECK_THAT(odd_at_16.jitter.at(16) / ps, WithinAbs(4.0, 0.02));
    CHECK_THAT(odd_at_16.jitter.at(0) / ps, WithinAbs(3.0, 0.02));
    CHECK_THAT(odd_at_16.sensitivity_ps_per_mv, WithinAbs(4.0 / ripple_mvpp, 0.001));

    const auto even_at_0 = measure::ripple_figures(ripple_run({{0.5, 0}, {1.5, 0}, {2.0, 0}, {1.0, 0}}),
                                                   ripple_windows, 3200 * ps, period, ripple_hz, ripple_mvpp);
    REQUIRE(even_at_0.jitter.size() == 2);
    CHECK_THAT(even_at_0.jitter.at(16) / ps, WithinAbs(3.0, 0.02));
    CHECK_THAT(even_at_0.jitter.at(0) / ps, WithinAbs(4.0, 0.02));
    CHECK_THAT(even_at_0.sensitivity_ps_per_mv, WithinAbs(4.0 / ripple_mvpp, 0.001));
}

TEST_CASE("ripple_duty_error_in_both_orders_and_repeat_error", "[clock_table]") {
    // code 0's even edges 0.8 ps later than the sweep's edge at code 0
    const double code0_even = 3200 * ps - 0.8 * ps;
    const auto late_first = measure::ripple_figures(ripple_run({{0.2, 0}, {0.2, 1.0}, {0.2, 0}, {0.2, -2.0}}),
                                                    ripple_windows, code0_even, period, ripple_hz, ripple_mvpp);
    CHECK_THAT(late_first.duty_error / ps, WithinAbs(2.0, 0.01));
    REQUIRE(late_first.repeated);
    CHECK_THAT(late_first.repeat_error / ps, WithinAbs(0.8, 0.03));

    const auto early_first = measure::ripple_figures(ripple_run({{0.2, 0}, {0.2, -2.0}, {0.2, 0}, {0.2, 1.0}}),
                                                     ripple_windows, code0_even, period, ripple_hz, ripple_mvpp);
    CHECK_THAT(early_first.duty_error / ps, WithinAbs(2.0, 0.01));
}

TEST_CASE("ripple_figures_without_windows_or_supply_fail", "[clock_table]") {
    const auto run = ripple_run({{1.0, 0}, {1.0, 0}, {1.0, 0}, {1.0, 0}});
    const std::vector<measure::Window> settling_only{ripple_windows[0], ripple_windows[2]};
    CHECK_THROWS_AS(measure::ripple_figures(run, settling_only, 3200 * ps, period, ripple_hz, ripple_mvpp),
                    std::exception);

    auto no_supply = run;
    no_supply.names[3] = "v(vddrx)";
    CHECK_THROWS_AS(measure::ripple_figures(no_supply, ripple_windows, 3200 * ps, period, ripple_hz, ripple_mvpp),
                    std::exception);
    CHECK_THROWS_AS(measure::ripple_figures(run, ripple_windows, 3200 * ps, period, ripple_hz, 0.0), std::exception);
}

// ----------------------------------------------------------------------------
// Whole table
// ----------------------------------------------------------------------------

TEST_CASE("clock_table_with_a_missing_column_or_bad_schedule_fails", "[clock_table]") {
    measure::ClockSetup setup;
    setup.whole = whole_setup();
    setup.threshold = 0.35;
    setup.ripple_mvpp = ripple_mvpp;
    const std::vector<measure::Window> schedule{{"settle", 0, 0.0, 1000 * ps}, {"step", 1, 1000 * ps, 1400 * ps}};

    // the ripple run has no far-tap pins v(ip) and v(in)
    CHECK_THROWS_AS(measure::clock_table(whole_run(0.3), ripple_run({}), schedule, setup), std::exception);

    // every column, but the schedule is empty or starts with a step
    const auto wave = [](double t) { return 0.35 + 0.3 * std::sin(2 * pi * t / period); };
    const auto level = [](double) { return 0.35; };
    const auto reduced = table_of({"time", "v(ip)", "v(in)", "v(clk)", "v(clkb)", "v(prep)", "v(pren)", "v(even)",
                                   "v(odd)", "v(vddrx_die)"},
                                  {wave, level, wave, wave, wave, level, level, level, level}, 2000 * ps);
    CHECK_THROWS_AS(measure::clock_table(whole_run(0.3), reduced, {}, setup), std::exception);
    CHECK_THROWS_AS(measure::clock_table(whole_run(0.3), reduced, {schedule[1], schedule[0]}, setup),
                    std::exception);
    CHECK_THROWS_AS(measure::clock_table(whole_run(0.3), reduced, schedule, setup), std::exception);
}

TEST_CASE("tables_into_a_missing_folder_fail", "[clock_table]") {
    const test_files::ScratchFolder scratch("test_clock_table");
    measure::ClockTable table;
    table.instants[0] = {10 * ps, 110 * ps};
    measure::write_instants(scratch.path("clock.txt"), table);
    CHECK_THROWS_AS(measure::write_instants(scratch.path("absent/clock.txt"), table), std::exception);
    CHECK_THROWS_AS(measure::write_clock_scalars(scratch.path("absent/clock_scalars.txt"), table, ripple_mvpp),
                    std::exception);
}
