// ----------------------------------------------------------------------------
// test_model_bench_eye.cpp  input and output eyes, neighbour phase
// ----------------------------------------------------------------------------
#include "bench_eye.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cmath>
#include <exception>
#include <filesystem>
#include <string>

using Catch::Matchers::WithinAbs;

namespace {

// Single-pole channel of the synthetic folder
constexpr double amplitude = 350;
constexpr double tau       = 40;

std::string synthetic_folder() {
    return (std::filesystem::path(__FILE__).parent_path() / ".." / "cases" / "model_synthetic").string();
}

// The synthetic lane without crosstalk or ripple, and a preamp with no
// delay that has a gain of 2 and limits at +-100 mV.
model::CornerInputs limiting_inputs() {
    auto inputs = model::load_corner(synthetic_folder());
    for (auto& value : inputs.pulses.left_mv) value = 0;
    for (auto& value : inputs.pulses.right_mv) value = 0;
    inputs.levels.supply_gain = 0;
    inputs.clock_scalars.ripple_mvpp = 0;
    inputs.preamp_dc = model::Curve{{-300, -50, 50, 300}, {-100, -100, 100, 100}};
    inputs.preamp_step = model::Curve{{0, 300}, {1, 1}};
    return inputs;
}

}  // namespace

// ----------------------------------------------------------------------------
// Eyes ahead of and behind the limiter
// ----------------------------------------------------------------------------
// The input swings from -175 to +175 mV and its worst bits reach
// +-A (1/2 - exp(-ui/tau)) = +-146.3 mV, far past the +-50 mV that the
// preamp resolves, so the output eye is its ceiling of 200 mV while the
// input eye is the channel's 292.5 mV over 96.6 ps.
TEST_CASE("input_eye_is_the_channel_and_output_eye_the_ceiling", "[model_bench_eye]") {
    const auto eyes = model::bench_eyes(limiting_inputs(), {}, {});
    const double height = amplitude * (1 - 2 * std::exp(-model::ui_ps / tau));
    const double open = tau * std::log(2.0);
    const double close = model::ui_ps + tau * std::log(2 * (1 - std::exp(-model::ui_ps / tau)));
    CHECK_THAT(eyes.input.height * 1e3, WithinAbs(height, 0.01 * height));
    CHECK_THAT(eyes.input.width_ui * model::ui_ps, WithinAbs(close - open, 1.0));
    CHECK_THAT(eyes.output.height * 1e3, WithinAbs(200, 1.0));
    CHECK(eyes.input.bits == eyes.output.bits);
    CHECK(eyes.input.bits > 250);
}

// ----------------------------------------------------------------------------
// Neighbour delay
// ----------------------------------------------------------------------------

TEST_CASE("neighbour_delay_moves_only_the_neighbour_pulses", "[model_bench_eye]") {
    const auto inputs = model::load_corner(synthetic_folder());
    model::FrontEndOptions options;
    options.step_ps = 1;
    model::LaneConditions late;
    late.neighbour_delay_ps = 37;
    const model::FrontEnd plain(inputs, {}, options);
    const model::FrontEnd delayed(inputs, late, options);
    REQUIRE(plain.first_pulse_point() == delayed.first_pulse_point());
    REQUIRE(delayed.left_pulse().size() == plain.left_pulse().size() + 37);

    const auto peak = [](const std::vector<double>& pulse) {
        std::size_t at = 0;
        for (std::size_t j = 1; j < pulse.size(); ++j)
            if (std::fabs(pulse[j]) > std::fabs(pulse[at])) at = j;
        return at;
    };
    CHECK(peak(delayed.left_pulse()) == peak(plain.left_pulse()) + 37);
    CHECK(peak(delayed.right_pulse()) == peak(plain.right_pulse()) + 37);
    CHECK(peak(delayed.victim_pulse()) == peak(plain.victim_pulse()));
    for (std::size_t j = 0; j + 37 < plain.left_pulse().size(); j += 13)
        CHECK_THAT(delayed.left_pulse()[j + 37], WithinAbs(plain.left_pulse()[j], 1e-12));
}

TEST_CASE("neighbour_delay_outside_a_ui_fails", "[model_bench_eye]") {
    const auto inputs = model::load_corner(synthetic_folder());
    model::LaneConditions early;
    early.neighbour_delay_ps = -1;
    model::LaneConditions whole;
    whole.neighbour_delay_ps = model::ui_ps;
    CHECK_THROWS_AS(model::FrontEnd(inputs, early), std::exception);
    CHECK_THROWS_AS(model::FrontEnd(inputs, whole), std::exception);
}

// ----------------------------------------------------------------------------
// Worst phase, both orders
// ----------------------------------------------------------------------------

TEST_CASE("height_with_less_headroom_is_chosen_either_order", "[model_bench_eye]") {
    // 50 / 45 = 1.11 against 0.7 / 0.55 = 1.27
    const auto forward = model::worst_neighbour_phase({60, 50, 70}, {0.8, 0.9, 0.7}, 45, 0.55);
    CHECK(forward.height == 1);
    CHECK(forward.width == 2);
    CHECK(forward.chosen == 1);
    CHECK(forward.reason == 1);
    const auto backward = model::worst_neighbour_phase({70, 50, 60}, {0.7, 0.9, 0.8}, 45, 0.55);
    CHECK(backward.height == 1);
    CHECK(backward.width == 0);
    CHECK(backward.chosen == 1);
    CHECK(backward.reason == 1);
}

TEST_CASE("width_with_less_headroom_is_chosen_either_order", "[model_bench_eye]") {
    // 90 / 45 = 2.0 against 0.6 / 0.55 = 1.09
    const auto forward = model::worst_neighbour_phase({100, 90}, {0.6, 0.7}, 45, 0.55);
    CHECK(forward.height == 1);
    CHECK(forward.width == 0);
    CHECK(forward.chosen == 0);
    CHECK(forward.reason == 2);
    const auto backward = model::worst_neighbour_phase({90, 100}, {0.7, 0.6}, 45, 0.55);
    CHECK(backward.height == 0);
    CHECK(backward.width == 1);
    CHECK(backward.chosen == 1);
    CHECK(backward.reason == 2);
}

TEST_CASE("phase_pick_without_figures_fails", "[model_bench_eye]") {
    CHECK_THROWS_AS(model::worst_neighbour_phase({}, {}, 45, 0.55), std::exception);
    CHECK_THROWS_AS(model::worst_neighbour_phase({50, 60}, {0.7}, 45, 0.55), std::exception);
    CHECK_THROWS_AS(model::worst_neighbour_phase({50}, {0.7}, 0, 0.55), std::exception);
}
