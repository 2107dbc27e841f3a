// ----------------------------------------------------------------------------
// bench_eye.cpp  victim eyes as the lane bench measures them
// ----------------------------------------------------------------------------
#include "bench_eye.hpp"

#include <algorithm>
#include <stdexcept>

namespace model {

namespace {

measure::Eye eye_of(const Waveform& wave, const std::vector<std::uint8_t>& victim) {
    std::vector<double> time;
    std::vector<double> volts;
    for (std::size_t k = 0; k < wave.output_mv.size(); ++k) {
        time.push_back(static_cast<double>(k) * wave.step_ps * 1e-12);
        volts.push_back(wave.output_mv[k] * 1e-3);
    }
    measure::EyeSetup setup;
    setup.ui = ui_ps * 1e-12;
    setup.t0 = 0;
    setup.from = bench_from_ps * 1e-12;
    setup.to = bench_to_ps * 1e-12;
    setup.max_offset = 12;
    setup.phase_steps = 200;
    return measure::measure_eye(time, volts, std::vector<int>(victim.begin(), victim.end()), setup);
}

}  // namespace

BenchEyes bench_eyes(const CornerInputs& inputs, const LaneConditions& lane, FrontEndOptions options) {
    options.step_ps = 1;
    const FrontEnd front(inputs, lane, options);
    const auto victim = prbs_bits(bench_victim_order, bench_victim_seed, bench_bits);
    const auto left = prbs_bits(9, left_start(lane.seed), bench_bits);
    const auto right = prbs_bits(11, right_start(lane.seed), bench_bits);
    const auto run = preamp_run(front, victim, left, right);
    return {eye_of(run.output, victim), eye_of(run.input, victim)};
}

PhasePick worst_neighbour_phase(const std::vector<double>& heights_mv, const std::vector<double>& widths_ui,
                                double height_limit_mv, double width_limit_ui) {
    if (heights_mv.empty() || heights_mv.size() != widths_ui.size())
        throw std::runtime_error("neighbour phase: need one height and one width a phase");
    if (!(height_limit_mv > 0) || !(width_limit_ui > 0))
        throw std::runtime_error("neighbour phase: limits must be positive");

    PhasePick pick;
    pick.height = static_cast<std::size_t>(std::min_element(heights_mv.begin(), heights_mv.end()) - heights_mv.begin());
    pick.width = static_cast<std::size_t>(std::min_element(widths_ui.begin(), widths_ui.end()) - widths_ui.begin());
    const double height_headroom = heights_mv[pick.height] / height_limit_mv;
    const double width_headroom = widths_ui[pick.width] / width_limit_ui;
    pick.reason = width_headroom < height_headroom ? 2 : 1;
    pick.chosen = pick.reason == 2 ? pick.width : pick.height;
    return pick;
}

}  // namespace model
