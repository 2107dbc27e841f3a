// ----------------------------------------------------------------------------
// test_model_margin.cpp  bathtub, margin and worst-case picks
// ----------------------------------------------------------------------------
#include "margin.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cmath>
#include <filesystem>
#include <string>

using Catch::Matchers::WithinAbs;

namespace {

std::string synthetic_folder() {
    return (std::filesystem::path(__FILE__).parent_path() / ".." / "cases" / "model_synthetic").string();
}

double erfc_tail(double x) {
    return 0.5 * std::erfc(x / std::sqrt(2.0));
}

// synthetic channel alone: no neighbours, no supply term, unity preamp,
// trim 1.6 mV a code
model::CornerInputs single_pole_inputs() {
    auto inputs = model::load_corner(synthetic_folder());
    for (auto& value : inputs.pulses.left_mv) value = 0;
    for (auto& value : inputs.pulses.right_mv) value = 0;
    inputs.levels.supply_gain = 0;
    inputs.preamp_dc = model::Curve{{-1000, 1000}, {-1000, 1000}};
    inputs.preamp_step = model::Curve{{0, 300}, {1, 1}};
    inputs.slicer.even_mv = model::Curve{{0, 32, 63}, {-51.2, 0, 49.6}};
    inputs.slicer.odd_mv = inputs.slicer.even_mv;
    return inputs;
}

// eye opening and closing of the single pole, ps from the start of the bit
constexpr double tau = 40;
const double open = tau * std::log(2.0);
const double close = 100 + tau * std::log(2 * (1 - std::exp(-100 / tau)));

}  // namespace

// ----------------------------------------------------------------------------
// Gaussian tails
// ----------------------------------------------------------------------------

TEST_CASE("q_at_1e12_is_7_03", "[model_margin]") {
    const double q = model::q_inverse(1e-12);
    CHECK_THAT(q, WithinAbs(7.0345, 0.001));
    CHECK_THAT(erfc_tail(q) / 1e-12, WithinAbs(1.0, 1e-6));
    CHECK_THAT(model::q_function(1.0), WithinAbs(0.158655, 1e-6));
}

TEST_CASE("margin_of_a_known_gaussian", "[model_margin]") {
    const model::Span span{-40, 40};
    const auto margin = model::margin_of(span, 1.0, 1e-12);
    CHECK_THAT(margin.left_edge_ps, WithinAbs(-40 + 7.0345, 0.001));
    CHECK_THAT(margin.right_edge_ps, WithinAbs(40 - 7.0345, 0.001));
    CHECK_THAT(margin.margin_ui, WithinAbs(2 * (40 - 7.0345) / 100, 1e-5));
    CHECK_THAT(margin.centre_ps, WithinAbs(0, 1e-9));
    CHECK_THAT(model::bathtub_ber(margin.left_edge_ps, span, 1.0) / 1e-12, WithinAbs(1.0, 1e-3));
    CHECK_THAT(model::bathtub_ber(0, span, 1.0), WithinAbs(2 * erfc_tail(40), 1e-300));
}

TEST_CASE("nearer_edge_sets_the_margin_either_side", "[model_margin]") {
    const auto left_near = model::margin_of({-30, 50}, 2.0, 1e-12);
    const auto right_near = model::margin_of({-50, 30}, 2.0, 1e-12);
    const double expected = 2 * (30 - 2 * 7.0345) / 100;
    CHECK_THAT(left_near.margin_ui, WithinAbs(expected, 1e-4));
    CHECK_THAT(right_near.margin_ui, WithinAbs(expected, 1e-4));
    CHECK_THAT(left_near.centre_ps, WithinAbs(10, 1e-9));
    CHECK_THAT(right_near.centre_ps, WithinAbs(-10, 1e-9));
}

TEST_CASE("closed_eye_gives_a_negative_margin", "[model_margin]") {
    const auto margin = model::margin_of({5, 40}, 0.25, 1e-12);
    CHECK(margin.margin_ui < 0);
    CHECK_THAT(margin.margin_ui, WithinAbs(-2 * (5 + 0.25 * 7.0345) / 100, 1e-5));
}

// ----------------------------------------------------------------------------
// Worst cases, both orders
// ----------------------------------------------------------------------------

TEST_CASE("worse_slicer_either_order", "[model_margin]") {
    model::Margin wide;
    wide.margin_ui = 0.4;
    model::Margin narrow;
    narrow.margin_ui = 0.3;
    CHECK(&model::worse_slicer(wide, narrow) == &narrow);
    CHECK(&model::worse_slicer(narrow, wide) == &narrow);
}

TEST_CASE("worst_lane_either_order", "[model_margin]") {
    CHECK(model::worst_lane({0.4, 0.3, 0.5}) == 1);
    CHECK(model::worst_lane({0.3, 0.4, 0.5}) == 0);
    CHECK(model::worst_lane({0.5, 0.4, 0.3}) == 2);
    CHECK(model::farthest_lane({-5, 3}) == 0);
    CHECK(model::farthest_lane({3, -5}) == 1);
}

// ----------------------------------------------------------------------------
// Deterministic spans of the closed-form single-pole channel
// ----------------------------------------------------------------------------
// Threshold at mid-level, unity preamp: the eye opens tau ln 2 into the bit
// and closes tau ln(2 (1 - exp(-ui/tau))) past its end.
TEST_CASE("single_pole_spans", "[model_margin]") {
    auto inputs = single_pole_inputs();
    inputs.clock_scalars.ripple_mvpp = 0;
    inputs.clock_scalars.duty_error_ps = 0;

    const double early = 150 + 40;
    inputs.clock.even_ps[3] = early;
    inputs.clock.odd_ps[3] = early - 100;

    model::StatisticalSetup setup;
    setup.victim_order = 11;
    setup.victim_start = 0x7ff;
    const auto spans = model::deterministic_spans(inputs, {}, {3, 32, 32}, {}, setup);
    CHECK_THAT(spans.even.left_ps, WithinAbs(150 + open - early, 0.3));
    CHECK_THAT(spans.even.right_ps, WithinAbs(150 + close - early, 0.3));
    CHECK_THAT(spans.odd.left_ps, WithinAbs(spans.even.left_ps, 0.3));
    CHECK(spans.decisions > 1900);
}

// ----------------------------------------------------------------------------
// Ripple jitter and duty-cycle error against a closed form
// ----------------------------------------------------------------------------
// The same channel with both slicers placed at the eye centre, the odd one
// late by the duty-cycle error d, and a ripple jitter of amplitude
// a = 0.3 ps/mV * 10 mV = 3 ps on the clock. The spans leave the ripple out,
// so the even one is +-w/2 and the odd one is shifted by -d. The margin takes
// a and the Gaussian tail from each edge, and the odd slicer binds:
//   margin = 2 (w/2 - d - a - Q sigma) / ui, centred at -d.
TEST_CASE("sinusoidal_jitter_and_duty_error_margin", "[model_margin]") {
    auto inputs = single_pole_inputs();

    const double half = 0.5 * (close - open);
    const double centre = 50 + 0.5 * (open + close);
    const double duty = 5;
    const double sine = 3;
    inputs.clock.even_ps[3] = centre;
    inputs.clock.odd_ps[3] = centre - 100;
    inputs.clock_scalars.duty_error_ps = duty;
    inputs.clock_scalars.sensitivity_ps_per_mv = 0.3;
    inputs.clock_scalars.ripple_mvpp = 20;

    model::StatisticalSetup setup;
    setup.victim_order = 11;
    setup.victim_start = 0x7ff;
    const auto spans = model::deterministic_spans(inputs, {}, {3, 32, 32}, {}, setup);
    CHECK_THAT(spans.ripple_amplitude_ps, WithinAbs(sine, 1e-9));
    CHECK_THAT(spans.even.left_ps, WithinAbs(-half, 0.3));
    CHECK_THAT(spans.even.right_ps, WithinAbs(half, 0.3));
    CHECK_THAT(spans.odd.left_ps, WithinAbs(-half - duty, 0.3));
    CHECK_THAT(spans.odd.right_ps, WithinAbs(half - duty, 0.3));

    const double sigma = 0.25;
    const double tail = sigma * 7.0345;
    const auto margin = model::lane_margin(spans, sigma, 1e-12);
    CHECK_THAT(margin.margin_ui, WithinAbs(2 * (half - duty - sine - tail) / 100, 0.006));
    CHECK_THAT(margin.centre_ps, WithinAbs(-duty, 0.3));
    CHECK_THAT(margin.right_edge_ps, WithinAbs(half - duty - sine - tail, 0.3));
    CHECK_THAT(margin.left_edge_ps, WithinAbs(-half - duty + sine + tail, 0.3));
    CHECK_THAT(model::bathtub_ber(margin.right_edge_ps, spans.odd, sigma, sine) / 1e-12, WithinAbs(1.0, 1e-3));
}

TEST_CASE("sine_amplitude_closes_both_edges", "[model_margin]") {
    const auto margin = model::margin_of({-40, 30}, 1.0, 1e-12, 4);
    CHECK_THAT(margin.left_edge_ps, WithinAbs(-40 + 7.0345 + 4, 0.001));
    CHECK_THAT(margin.right_edge_ps, WithinAbs(30 - 7.0345 - 4, 0.001));
    CHECK_THAT(margin.margin_ui, WithinAbs(2 * (30 - 7.0345 - 4) / 100, 1e-5));
    CHECK(model::bathtub_ber(-40 + 3.9, {-40, 30}, 0, 4) == 1.0);
    CHECK(model::bathtub_ber(-40 + 4.1, {-40, 30}, 0, 4) == 0.0);
    CHECK_THROWS(model::margin_of({-40, 30}, 1.0, 1e-12, -1));
}
