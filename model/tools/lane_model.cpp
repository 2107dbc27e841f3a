// ----------------------------------------------------------------------------
// lane_model.cpp  sixteen lanes trained on the model, margin and eye
// ----------------------------------------------------------------------------
#include "bench_eye.hpp"
#include "inputs.hpp"
#include "link.hpp"
#include "margin.hpp"
#include "options.hpp"
#include "trainer.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

constexpr int lane_count          = 16;
constexpr double random_rms_ps    = 0.25;
constexpr double slow_root_rms_ps = 1.8;
constexpr double target_ber       = 1e-12;

// eye limits at the preamp output
constexpr double height_limit_mv  = 45;
constexpr double width_limit_ui   = 0.55;

using model::LaneConditions;

// Skews spread evenly over -0.5 to +0.5 UI; offsets cycled through the seeds.
// The neighbours' delays take sixteen phases over a UI, in an order that does
// not follow the skews. The neighbours' seeds and the victim's pulse can be
// moved a little to show that training does not hang on them.
std::vector<LaneConditions> sixteen_lanes(const model::CornerInputs& inputs, double eye_scale, int seed_offset) {
    std::vector<LaneConditions> lanes;
    for (int k = 0; k < lane_count; ++k) {
        LaneConditions lane;
        lane.skew_ps = -0.5 * model::ui_ps + k * model::ui_ps / (lane_count - 1);
        lane.neighbour_delay_ps = (5 * k % lane_count) * model::ui_ps / lane_count;
        const auto& offset = inputs.offsets[static_cast<std::size_t>(k) % inputs.offsets.size()];
        lane.offset_even_mv = offset.even_mv;
        lane.offset_odd_mv = offset.odd_mv;
        lane.seed = (static_cast<std::uint32_t>(k + seed_offset) + 1) * 0x2f1d3u & 0xfffffu;
        lane.eye_scale = eye_scale;
        lanes.push_back(lane);
    }
    return lanes;
}

model::TrainedCodes codes_of(const model::LaneResult& result) {
    return {result.pi_code, result.trim_even, result.trim_odd};
}

struct LaneMargins {
    model::Margin random;
    model::Margin slow_root;
    model::LaneSpans spans;
};

LaneMargins margins_of(const model::CornerInputs& inputs, const LaneConditions& lane, const model::TrainedCodes& codes,
                       const model::FrontEndOptions& options) {
    LaneMargins margins;
    margins.spans = model::deterministic_spans(inputs, lane, codes, options, model::StatisticalSetup{});
    margins.random = model::lane_margin(margins.spans, random_rms_ps, target_ber);
    margins.slow_root = model::lane_margin(margins.spans, slow_root_rms_ps, target_ber);
    return margins;
}

void write_trace(const std::string& path, const model::LaneResult& result) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "# cycle pi_code errors\n";
    for (const auto& point : result.trace) out << point.cycle << " " << point.pi_code << " " << point.errors << "\n";
    if (!out) throw std::runtime_error("write to " + path + " failed");
}

void write_bathtub(const std::string& path, const model::LaneSpans& spans) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "# phase_ps ber_even ber_odd ber_even_slow_root ber_odd_slow_root\n";
    const double sine = spans.ripple_amplitude_ps;
    for (double phase = -model::ui_ps / 2; phase <= model::ui_ps / 2 + 1e-9; phase += 0.25) {
        char line[160];
        std::snprintf(line, sizeof line, "%.2f %.4e %.4e %.4e %.4e\n", phase,
                      model::bathtub_ber(phase, spans.even, random_rms_ps, sine),
                      model::bathtub_ber(phase, spans.odd, random_rms_ps, sine),
                      model::bathtub_ber(phase, spans.even, slow_root_rms_ps, sine),
                      model::bathtub_ber(phase, spans.odd, slow_root_rms_ps, sine));
        out << line;
    }
    if (!out) throw std::runtime_error("write to " + path + " failed");
}

struct PhaseSweep {
    std::vector<double> delay_ps;
    std::vector<model::BenchEyes> eyes;
};

void write_sweep(const std::string& path, const PhaseSweep& sweep) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "# delay_ps eye_height_mv eye_width_ui input_eye_height_mv input_eye_width_ui\n";
    for (std::size_t i = 0; i < sweep.delay_ps.size(); ++i) {
        const auto& eyes = sweep.eyes[i];
        char line[160];
        std::snprintf(line, sizeof line, "%.3f %.3f %.4f %.3f %.4f\n", sweep.delay_ps[i], eyes.output.height * 1e3,
                      eyes.output.width_ui, eyes.input.height * 1e3, eyes.input.width_ui);
        out << line;
    }
    if (!out) throw std::runtime_error("write to " + path + " failed");
}

std::string lane_name(int lane, const char* what) {
    char name[48];
    std::snprintf(name, sizeof name, "lane%02d_%s", lane, what);
    return name;
}

}  // namespace

int main(int argc, char** argv) {
    return measure::run_tool("lane_model", [&] {
        const measure::Options options(argc, argv, {"inputs", "victim-skew-ps", "trace", "bathtub", "prbs31",
                                                    "max-cycles", "ripple-phase-deg", "step-ps", "eye-scale",
                                                    "seed-offset", "neighbour-steps", "neighbour-sweep"});
        const auto inputs = model::load_corner(options.text("inputs"));

        model::FrontEndOptions front;
        front.step_ps = options.number("step-ps", 5);
        front.ripple_phase_deg = options.number("ripple-phase-deg", 0);
        model::TrainerOptions training;
        training.trace = false;
        training.prbs31 = options.integer("prbs31", 0) != 0;
        training.max_word_cycles = options.integer("max-cycles", training.max_word_cycles);

        // receive clocks of the sixteen lanes at phases spread over a cycle
        for (int k = 0; k < model::logic_lanes; ++k) training.rx_phase_ps.push_back(k * model::word_ps / model::logic_lanes);

        // ----------------------------------------------------------------------
        // Sixteen lanes
        // ----------------------------------------------------------------------
        const auto lanes = sixteen_lanes(inputs, options.number("eye-scale", 1),
                                         static_cast<int>(options.integer("seed-offset", 0)));
        model::Link link(inputs, lanes, front);
        model::Trainer trainer(link, training);
        const auto results = trainer.train();

        int trained = 0;
        std::vector<double> margin_random;
        std::vector<double> margin_slow_root;
        std::vector<double> centring;
        std::vector<LaneMargins> all;
        long decisions = 0;
        for (int k = 0; k < lane_count; ++k) {
            const auto& result = results[static_cast<std::size_t>(k)];
            if (result.trained()) ++trained;
            const auto margins = margins_of(inputs, lanes[static_cast<std::size_t>(k)], codes_of(result), front);
            const double sine = margins.spans.ripple_amplitude_ps;
            const auto even = model::margin_of(margins.spans.even, random_rms_ps, target_ber, sine);
            const auto odd = model::margin_of(margins.spans.odd, random_rms_ps, target_ber, sine);
            margin_random.push_back(margins.random.margin_ui);
            margin_slow_root.push_back(margins.slow_root.margin_ui);
            const std::vector<double> slicer_centres{even.centre_ps, odd.centre_ps};
            centring.push_back(slicer_centres[model::farthest_lane(slicer_centres)]);
            decisions += margins.spans.decisions;
            all.push_back(margins);
        }
        const auto worst = model::worst_lane(margin_random);
        const auto worst_slow_root = model::worst_lane(margin_slow_root);
        const auto off_centre = model::farthest_lane(centring);

        // ----------------------------------------------------------------------
        // Victim lane under the transistor lane's conditions
        // ----------------------------------------------------------------------
        // The corner's pulses were taken through the lane's own data channel,
        // which already carries its 35 ps of skew against the clock pairs.
        LaneConditions victim;
        victim.skew_ps = options.number("victim-skew-ps", 0);
        victim.seed = model::bench_neighbour_seed;
        victim.eye_scale = lanes.front().eye_scale;

        // neighbours' phase over a UI
        const long steps = options.integer("neighbour-steps", 8);
        if (steps < 8) throw std::runtime_error("--neighbour-steps must be at least 8");
        PhaseSweep sweep;
        std::vector<double> heights;
        std::vector<double> widths;
        for (long i = 0; i < steps; ++i) {
            LaneConditions phase = victim;
            phase.neighbour_delay_ps = static_cast<double>(i) * model::ui_ps / static_cast<double>(steps);
            sweep.delay_ps.push_back(phase.neighbour_delay_ps);
            sweep.eyes.push_back(model::bench_eyes(inputs, phase, front));
            heights.push_back(sweep.eyes.back().output.height * 1e3);
            widths.push_back(sweep.eyes.back().output.width_ui);
        }
        const auto pick = model::worst_neighbour_phase(heights, widths, height_limit_mv, width_limit_ui);
        victim.neighbour_delay_ps = sweep.delay_ps[pick.chosen];

        // trained with the neighbours at the chosen phase
        model::Link victim_link(inputs, {victim}, front);
        model::TrainerOptions victim_training = training;
        victim_training.trace = options.has("trace");
        model::Trainer victim_trainer(victim_link, victim_training);
        const auto victim_result = victim_trainer.train().front();
        const auto victim_codes = codes_of(victim_result);
        const model::FrontEnd victim_front(inputs, victim, front);
        const auto victim_margins = margins_of(inputs, victim, victim_codes, front);

        const auto& eye = sweep.eyes[pick.chosen].output;
        const auto& input_eye = sweep.eyes[pick.chosen].input;
        model::FrontEndOptions quiet = front;
        quiet.supply_term = false;
        const auto eye_quiet = model::bench_eyes(inputs, victim, quiet).output;

        if (options.has("trace")) write_trace(options.text("trace"), victim_result);
        if (options.has("bathtub")) write_bathtub(options.text("bathtub"), all[worst].spans);
        if (options.has("neighbour-sweep")) write_sweep(options.text("neighbour-sweep"), sweep);

        // ----------------------------------------------------------------------
        // Figures
        // ----------------------------------------------------------------------
        // assumptions of the margin estimate
        measure::print_figure("random_jitter_rms_ps", random_rms_ps);
        measure::print_figure("slow_root_jitter_rms_ps", slow_root_rms_ps);
        measure::print_figure("ripple_jitter_pp_ps", link.front_end(0).ripple_jitter_pp_ps());
        measure::print_figure("margin_ripple_amplitude_ps", all[worst].spans.ripple_amplitude_ps);
        measure::print_figure("ripple_mvpp", inputs.clock_scalars.ripple_mvpp);
        measure::print_figure("duty_error_ps", inputs.clock_scalars.duty_error_ps);
        measure::print_figure("target_ber", target_ber);
        measure::print_figure("q_at_target_ber", model::q_inverse(target_ber));

        // sixteen lanes
        measure::print_figure("margin_ui", margin_random[worst]);
        measure::print_figure("margin_worst_lane", static_cast<double>(worst));
        measure::print_figure("margin_slow_root_ui", margin_slow_root[worst_slow_root]);
        measure::print_figure("trained_lanes", trained);
        measure::print_figure("centring_ps", std::fabs(centring[off_centre]));
        measure::print_figure("centring_worst_lane", static_cast<double>(off_centre));
        measure::print_figure("statistical_prbs_order", model::StatisticalSetup{}.victim_order);
        measure::print_figure("statistical_decisions", static_cast<double>(decisions));
        measure::print_figure("model_bits", trainer.bits());
        measure::print_figure("training_cycles", static_cast<double>(trainer.word_cycles()));
        for (int k = 0; k < lane_count; ++k) {
            const auto& result = results[static_cast<std::size_t>(k)];
            const auto& lane = lanes[static_cast<std::size_t>(k)];
            measure::print_figure(lane_name(k, "skew_ps"), lane.skew_ps);
            measure::print_figure(lane_name(k, "neighbour_delay_ps"), lane.neighbour_delay_ps);
            measure::print_figure(lane_name(k, "pi_code"), result.pi_code);
            measure::print_figure(lane_name(k, "trim_even"), result.trim_even);
            measure::print_figure(lane_name(k, "trim_odd"), result.trim_odd);
            measure::print_figure(lane_name(k, "trained"), result.trained() ? 1 : 0);
            measure::print_figure(lane_name(k, "cycles"), static_cast<double>(result.cycles));
            measure::print_figure(lane_name(k, "margin_ui"), margin_random[static_cast<std::size_t>(k)]);
            measure::print_figure(lane_name(k, "centring_ps"), centring[static_cast<std::size_t>(k)]);
        }

        // neighbours' worst phases for the victim
        measure::print_figure("neighbour_phase_steps", static_cast<double>(steps));
        measure::print_figure("neighbour_phase_height_ps", sweep.delay_ps[pick.height]);
        measure::print_figure("eye_height_worst_mv", heights[pick.height]);
        measure::print_figure("input_eye_height_worst_mv", sweep.eyes[pick.height].input.height * 1e3);
        measure::print_figure("neighbour_phase_width_ps", sweep.delay_ps[pick.width]);
        measure::print_figure("eye_width_worst_ui", widths[pick.width]);
        measure::print_figure("neighbour_phase_ps", victim.neighbour_delay_ps);
        measure::print_figure("neighbour_phase_reason", pick.reason);

        // victim lane, neighbours at neighbour_phase_ps
        measure::print_figure("victim_trained", victim_result.trained() ? 1 : 0);
        measure::print_figure("victim_pi_code", victim_codes.pi_code);
        measure::print_figure("victim_trim_even", victim_codes.trim_even);
        measure::print_figure("victim_trim_odd", victim_codes.trim_odd);
        measure::print_figure("victim_sampling_ps", victim_front.instant_ps(victim_codes.pi_code, false));
        measure::print_figure("victim_sampling_odd_ps", victim_front.instant_ps(victim_codes.pi_code, true));
        measure::print_figure("victim_margin_ui", victim_margins.random.margin_ui);
        measure::print_figure("victim_centring_ps", victim_margins.random.centre_ps);
        measure::print_figure("eye_height_mv", eye.height * 1e3);
        measure::print_figure("eye_width_ui", eye.width_ui);
        measure::print_figure("eye_centre_abs_ps", eye.centre_time * 1e12);
        measure::print_figure("eye_bits", static_cast<double>(eye.bits));
        measure::print_figure("eye_height_no_supply_mv", eye_quiet.height * 1e3);
        measure::print_figure("eye_width_no_supply_ui", eye_quiet.width_ui);
        measure::print_figure("input_eye_height_mv", input_eye.height * 1e3);
        measure::print_figure("input_eye_width_ui", input_eye.width_ui);
    });
}
