// ----------------------------------------------------------------------------
// test_model_link.cpp  front end equations and bit decisions of the model
// ----------------------------------------------------------------------------
#include "bits.hpp"
#include "eye.hpp"
#include "inputs.hpp"
#include "link.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

using Catch::Matchers::WithinAbs;

namespace {

// Single-pole channel of the synthetic folder
constexpr double amplitude = 350;
constexpr double tau       = 40;
constexpr double arrival   = 150;

std::string synthetic_folder() {
    return (std::filesystem::path(__FILE__).parent_path() / ".." / "cases" / "model_synthetic").string();
}

// The synthetic lane reduced to its channel: no crosstalk, no ripple, a
// unity preamp with no delay, and slicer thresholds of 0 mV at code 32.
model::CornerInputs closed_form_inputs() {
    auto inputs = model::load_corner(synthetic_folder());
    for (auto& value : inputs.pulses.left_mv) value = 0;
    for (auto& value : inputs.pulses.right_mv) value = 0;
    inputs.levels.supply_gain = 0;
    inputs.levels.idle_mv = 0;
    inputs.clock_scalars.ripple_mvpp = 0;
    inputs.clock_scalars.duty_error_ps = 0;
    inputs.preamp_dc = model::Curve{{-1000, 1000}, {-1000, 1000}};
    inputs.preamp_step = model::Curve{{0, 300}, {1, 1}};
    inputs.slicer.even_mv = model::Curve{{0, 32, 63}, {-51.2, 0, 49.6}};
    inputs.slicer.odd_mv = inputs.slicer.even_mv;
    return inputs;
}

// Worst one after zeros at x into its bit: A (1 - exp(-x/tau)); worst zero
// after ones: A exp(-x/tau). Best at x = ui. Past the bit the eye closes at
// ui + tau ln(2 (1 - exp(-ui/tau))), where it opened at tau ln 2.
const double closed_height = amplitude * (1 - 2 * std::exp(-model::ui_ps / tau));
const double closed_open   = tau * std::log(2.0);
const double closed_close  = model::ui_ps + tau * std::log(2 * (1 - std::exp(-model::ui_ps / tau)));
const double closed_centre = arrival + 0.5 * (closed_open + closed_close);

measure::Eye eye_of(const model::CornerInputs& inputs, const model::LaneConditions& lane) {
    model::FrontEndOptions options;
    options.step_ps = 1;
    const model::FrontEnd front(inputs, lane, options);
    const auto victim = model::prbs_bits(7, 0x7f, 400);
    const std::vector<std::uint8_t> quiet(victim.size(), 0);
    const auto wave = model::preamp_output(front, victim, quiet, quiet);

    std::vector<double> time;
    std::vector<double> volts;
    for (std::size_t k = 0; k < wave.output_mv.size(); ++k) {
        time.push_back(static_cast<double>(k) * 1e-12);
        volts.push_back(wave.output_mv[k] * 1e-3);
    }
    measure::EyeSetup setup;
    setup.ui = 100e-12;
    setup.from = 5.8e-9;
    setup.to = 33.4e-9;
    setup.max_offset = 12;
    setup.phase_steps = 200;
    return measure::measure_eye(time, volts, std::vector<int>(victim.begin(), victim.end()), setup);
}

double centre_in_ui(double centre_time_s) {
    return std::fmod(centre_time_s * 1e12, model::ui_ps);
}

// Received bits of one lane for a PRBS7 sent through Link::cycle.
struct Received {
    std::vector<int> sent;
    std::vector<int> received;
};

Received run_link(model::Link& link, int cycles, int pi_code, int trim, bool idle = false) {
    Received run;
    model::Prbs source(7, 0x7f);
    for (int c = 0; c < cycles; ++c) {
        std::uint8_t word = 0;
        for (int i = 0; i < 8; ++i) {
            const int bit = source.next();
            run.sent.push_back(bit);
            word = static_cast<std::uint8_t>(word | bit << i);
        }
        const auto bits = link.cycle(0, word, pi_code, trim, trim, idle);
        for (int i = 0; i < 8; ++i) run.received.push_back(bits >> i & 1);
    }
    return run;
}

}  // namespace

// ----------------------------------------------------------------------------
// Closed-form single-pole channel
// ----------------------------------------------------------------------------

TEST_CASE("single_pole_eye_height_and_width", "[model_link]") {
    const auto eye = eye_of(closed_form_inputs(), {});
    CHECK_THAT(eye.height * 1e3, WithinAbs(closed_height, 0.01 * closed_height));
    CHECK_THAT(eye.width_ui * model::ui_ps, WithinAbs(closed_close - closed_open, 1.0));
}

TEST_CASE("single_pole_eye_centre_follows_skew", "[model_link]") {
    model::LaneConditions early;
    early.skew_ps = -20;
    model::LaneConditions late;
    late.skew_ps = 35;
    CHECK_THAT(centre_in_ui(eye_of(closed_form_inputs(), {}).centre_time),
               WithinAbs(std::fmod(closed_centre, 100), 1.0));
    CHECK_THAT(centre_in_ui(eye_of(closed_form_inputs(), early).centre_time),
               WithinAbs(std::fmod(closed_centre - 20, 100), 1.0));
    CHECK_THAT(centre_in_ui(eye_of(closed_form_inputs(), late).centre_time),
               WithinAbs(std::fmod(closed_centre + 35, 100), 1.0));
}

TEST_CASE("eye_scale_shrinks_the_eye", "[model_link]") {
    model::LaneConditions half;
    half.eye_scale = 0.5;
    auto inputs = closed_form_inputs();
    inputs.levels.zeros_mv = -87.5;
    CHECK_THAT(eye_of(inputs, half).height * 1e3, WithinAbs(0.5 * closed_height, 0.01 * closed_height));
}

// ----------------------------------------------------------------------------
// Preamp: DC transfer ahead of the step response
// ----------------------------------------------------------------------------
// A rectangular pulse makes the input jump from -175 to +175 mV over the
// pulse table's 2 ps edge, crossing zero 1 ps before the jump. The preamp
// limits at +-100 mV with a gain of 2 and has a 20 ps first-order step, so
// 20 ps after the jump its output is -100 + 200 (1 - exp(-21/20)) = 30.0 mV.
// With the two in the other order it would read about 2 (-175 + 350 (1 - 1/e))
// = 92.5 mV.
TEST_CASE("preamp_limits_before_it_filters", "[model_link]") {
    auto inputs = closed_form_inputs();
    for (std::size_t i = 0; i < inputs.pulses.time_ps.size(); ++i) {
        const double x = inputs.pulses.time_ps[i] - arrival;
        inputs.pulses.victim_mv[i] = (x >= 0 && x < 100) ? amplitude : 0;
    }
    inputs.preamp_dc = model::Curve{{-300, -50, 50, 300}, {-100, -100, 100, 100}};
    std::vector<double> t;
    std::vector<double> s;
    for (int i = 0; i <= 300; ++i) {
        t.push_back(i);
        s.push_back(1 - std::exp(-i / 20.0));
    }
    inputs.preamp_step = model::Curve{t, s};

    model::FrontEndOptions options;
    options.step_ps = 1;
    const model::FrontEnd front(inputs, {}, options);
    std::vector<std::uint8_t> victim(60, 0);
    for (std::size_t n = 20; n < victim.size(); ++n) victim[n] = 1;
    const std::vector<std::uint8_t> quiet(victim.size(), 0);
    const auto wave = model::preamp_output(front, victim, quiet, quiet);

    const double jump = arrival + 20 * model::ui_ps;
    CHECK_THAT(wave.at(jump - 5), WithinAbs(-100, 0.5));
    CHECK_THAT(wave.at(jump + 20), WithinAbs(-100 + 200 * (1 - std::exp(-21 / 20.0)), 0.5));
    CHECK_THAT(wave.at(jump + 300), WithinAbs(100, 0.5));
}

// ----------------------------------------------------------------------------
// Link decisions
// ----------------------------------------------------------------------------

TEST_CASE("link_decides_every_bit_at_the_eye_centre", "[model_link]") {
    auto inputs = closed_form_inputs();
    inputs.clock.even_ps[10] = std::fmod(closed_centre, 200);
    inputs.clock.odd_ps[10] = std::fmod(closed_centre + 100, 200);
    model::Link link(inputs, {model::LaneConditions{}});
    const auto run = run_link(link, 200, 10, 32);
    const auto comparison = measure::compare_aligned(run.sent, run.received, 64);
    CHECK(comparison.errors == 0);
    CHECK(comparison.bits == 1600 - 64);
}

// Between the close of one eye (24.3 ps into the next bit) and the opening of
// the next (27.7 ps) an isolated bit is misread against either alignment.
TEST_CASE("link_errs_in_the_crossing", "[model_link]") {
    auto inputs = closed_form_inputs();
    inputs.clock.even_ps[10] = std::fmod(arrival + 26, 200);
    inputs.clock.odd_ps[10] = std::fmod(arrival + 126, 200);
    model::Link link(inputs, {model::LaneConditions{}});
    const auto run = run_link(link, 200, 10, 32);
    CHECK(measure::compare_aligned(run.sent, run.received, 64).errors > 20);
}

TEST_CASE("offset_and_trim_move_the_threshold_up", "[model_link]") {
    auto inputs = closed_form_inputs();
    inputs.levels.idle_mv = 5;
    const auto ones_at = [&](const model::LaneConditions& lane, int trim) {
        model::Link link(inputs, {lane});
        const auto run = run_link(link, 20, 0, trim, true);
        int ones = 0;
        for (std::size_t i = 64; i < run.received.size(); ++i) ones += run.received[i];
        return ones;
    };
    model::LaneConditions high;
    high.offset_even_mv = 10;
    high.offset_odd_mv = 10;
    model::LaneConditions low;
    low.offset_even_mv = -10;
    low.offset_odd_mv = -10;
    CHECK(ones_at({}, 32) == 96);
    CHECK(ones_at(high, 32) == 0);
    CHECK(ones_at(low, 32) == 96);
    CHECK(ones_at({}, 40) == 0);
    CHECK(ones_at(high, 20) == 96);
}

TEST_CASE("stuck_lane_reads_zeros", "[model_link]") {
    auto inputs = closed_form_inputs();
    model::LaneConditions stuck;
    stuck.stuck_at_zero = true;
    model::Link link(inputs, {stuck});
    const auto run = run_link(link, 50, 10, 0);
    for (const int bit : run.received) CHECK(bit == 0);
}

TEST_CASE("received_bits_come_late_by_the_latency", "[model_link]") {
    auto inputs = closed_form_inputs();
    inputs.clock.even_ps[10] = std::fmod(closed_centre, 200);
    inputs.clock.odd_ps[10] = std::fmod(closed_centre + 100, 200);
    model::Link link(inputs, {model::LaneConditions{}});
    const auto run = run_link(link, 100, 10, 32);
    CHECK(link.latency_cycles() >= 1);
    for (int i = 0; i < 8 * link.latency_cycles(); ++i) CHECK(run.received[static_cast<std::size_t>(i)] == 0);
}

// The link adds each sent pulse ahead of time while preamp_output sums the
// pulses at each point; both must give the same preamp output, crosstalk,
// supply term and limiting included, within the pulse ends that the link
// drops below a millionth of the peak.
TEST_CASE("link_and_whole_sequence_agree", "[model_link]") {
    const auto inputs = model::load_corner(synthetic_folder());
    model::LaneConditions lane;
    lane.skew_ps = 23;
    lane.seed = model::bench_neighbour_seed;
    model::Link link(inputs, {lane});
    const int cycles = 300;
    const auto run = run_link(link, cycles, 0, 32);

    std::vector<std::uint8_t> victim(run.sent.begin(), run.sent.end());
    const auto left = model::prbs_bits(9, 0x1ff, victim.size());
    const auto right = model::prbs_bits(11, 0x5a5, victim.size());
    const auto wave = model::preamp_output(model::FrontEnd(inputs, lane), victim, left, right);

    const double from = (cycles - 1 - link.latency_cycles()) * model::word_ps;
    for (double t = from; t < from + model::word_ps; t += 7.3)
        CHECK_THAT(link.output_mv(0, t), WithinAbs(wave.at(t), 1e-3));
}

// ----------------------------------------------------------------------------
// Neighbour patterns
// ----------------------------------------------------------------------------

TEST_CASE("prbs_matches_the_lane_bench_sources", "[model_link]") {
    for (const auto& [order, seed] : std::vector<std::pair<int, std::uint32_t>>{{7, 0x7f}, {9, 0x1ff}, {11, 0x5a5}}) {
        const auto expected = measure::prbs(order, seed, 3000);
        const auto bits = model::prbs_bits(order, seed, 3000);
        for (std::size_t i = 0; i < bits.size(); ++i) CHECK(bits[i] == expected[i]);
    }
    CHECK(model::left_start(model::bench_neighbour_seed) == 0x1ff);
    CHECK(model::right_start(model::bench_neighbour_seed) == 0x5a5);
    CHECK(model::left_start(0) == 0x1ff);
    CHECK(model::right_start(1) == 0x7ff);
}

TEST_CASE("ripple_jitter_and_supply_term_follow_the_inputs", "[model_link]") {
    const auto inputs = model::load_corner(synthetic_folder());
    const model::FrontEnd front(inputs, {});
    CHECK_THAT(front.ripple_jitter_pp_ps(), WithinAbs(0.15 * 31.5, 1e-9));
    double highest = 0;
    double latest = 0;
    for (double t = 0; t < 2000; t += 0.5) {
        highest = std::max(highest, front.supply_mv(t));
        latest = std::max(latest, front.clock_shift_ps(t));
    }
    CHECK_THAT(highest, WithinAbs(0.25 * 31.5 / 2, 0.01));
    CHECK_THAT(latest, WithinAbs(0.15 * 31.5 / 2, 0.01));
    CHECK_THAT(front.instant_ps(0, true) - inputs.clock.odd_ps[0], WithinAbs(1.5, 1e-12));
}
