// ----------------------------------------------------------------------------
// model_speed.cpp  bits a second of sixteen lanes training
// ----------------------------------------------------------------------------
#include "inputs.hpp"
#include "link.hpp"
#include "options.hpp"
#include "trainer.hpp"

#include <chrono>
#include <ctime>
#include <vector>

int main(int argc, char** argv) {
    return measure::run_tool("model_speed", [&] {
        const measure::Options options(argc, argv, {"inputs", "trace", "step-ps"});
        const auto inputs = model::load_corner(options.text("inputs"));

        std::vector<model::LaneConditions> lanes(model::logic_lanes);
        for (int k = 0; k < model::logic_lanes; ++k) {
            auto& lane = lanes[static_cast<std::size_t>(k)];
            lane.skew_ps = -0.5 * model::ui_ps + k * model::ui_ps / (model::logic_lanes - 1);
            const auto& offset = inputs.offsets[static_cast<std::size_t>(k) % inputs.offsets.size()];
            lane.offset_even_mv = offset.even_mv;
            lane.offset_odd_mv = offset.odd_mv;
            lane.seed = static_cast<std::uint32_t>(k) + 1;
        }
        model::FrontEndOptions front;
        front.step_ps = options.number("step-ps", 5);
        model::TrainerOptions training;
        training.trace = options.integer("trace", 0) != 0;

        const auto wall_start = std::chrono::steady_clock::now();
        const std::clock_t cpu_start = std::clock();
        model::Link link(inputs, lanes, front);
        model::Trainer trainer(link, training);
        const auto results = trainer.train();
        const double cpu = static_cast<double>(std::clock() - cpu_start) / CLOCKS_PER_SEC;
        const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - wall_start).count();

        int trained = 0;
        for (const auto& result : results) trained += result.trained() ? 1 : 0;
        measure::print_figure("lanes", model::logic_lanes);
        measure::print_figure("trained_lanes", trained);
        measure::print_figure("word_cycles", static_cast<double>(trainer.word_cycles()));
        measure::print_figure("bits", trainer.bits());
        measure::print_figure("cpu_s", cpu);
        measure::print_figure("wall_s", wall);
        measure::print_figure("bits_per_second_per_core", trainer.bits() / cpu);
    });
}
