// ----------------------------------------------------------------------------
// test_model_trainer.cpp  training logic closed around the link model
// ----------------------------------------------------------------------------
#include "margin.hpp"
#include "trainer.hpp"

#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

namespace {

std::string synthetic_folder() {
    return (std::filesystem::path(__FILE__).parent_path() / ".." / "cases" / "model_synthetic").string();
}

model::LaneConditions lane_with(double skew_ps, double offset_even_mv, double offset_odd_mv) {
    model::LaneConditions lane;
    lane.skew_ps = skew_ps;
    lane.offset_even_mv = offset_even_mv;
    lane.offset_odd_mv = offset_odd_mv;
    return lane;
}

}  // namespace

// Two lanes whose receive clocks sit at opposite phases, so their decisions
// reach the logic a different number of bits late.
TEST_CASE("lanes_train_to_the_eye_centre_at_any_receive_phase", "[model_trainer]") {
    const auto inputs = model::load_corner(synthetic_folder());
    const std::vector<model::LaneConditions> lanes{lane_with(20, 12, -8), lane_with(20, 12, -8)};
    model::Link link(inputs, lanes);
    model::TrainerOptions options;
    options.rx_phase_ps.assign(model::logic_lanes, 400);
    options.rx_phase_ps[0] = 100;
    options.rx_phase_ps[1] = 650;
    model::Trainer trainer(link, options);
    const auto results = trainer.train();

    for (const auto& result : results) {
        CHECK(result.trained());
        CHECK(result.cycles > 0);
        REQUIRE(result.trace.size() > 32);
        const auto spans = model::deterministic_spans(inputs, lanes[0], {result.pi_code, result.trim_even, result.trim_odd},
                                                      {}, model::StatisticalSetup{});
        CHECK(std::fabs(0.5 * (spans.even.left_ps + spans.even.right_ps)) < 7);
        CHECK(std::fabs(0.5 * (spans.odd.left_ps + spans.odd.right_ps)) < 7);
    }
    CHECK(std::abs(results[0].pi_code - results[1].pi_code) <= 1);
    CHECK(trainer.bits() > 0);
}

// Trims move the threshold against the offset: a positive offset needs a
// lower threshold, so a code under mid.
TEST_CASE("offset_calibration_cancels_the_offset", "[model_trainer]") {
    const auto inputs = model::load_corner(synthetic_folder());
    model::Link link(inputs, {lane_with(0, 20, -20)});
    model::Trainer trainer(link);
    const auto result = trainer.train().front();
    CHECK(result.trained());
    CHECK(result.trim_even < 32);
    CHECK(result.trim_odd > 32);
    const double residual_even = inputs.slicer.even_mv.at(result.trim_even) + 20 - inputs.levels.idle_mv;
    const double residual_odd = inputs.slicer.odd_mv.at(result.trim_odd) - 20 - inputs.levels.idle_mv;
    CHECK(std::fabs(residual_even) < 2.5);
    CHECK(std::fabs(residual_odd) < 2.5);
}
