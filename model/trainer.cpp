// ----------------------------------------------------------------------------
// trainer.cpp  Verilated training logic closed around the link model
// ----------------------------------------------------------------------------
#include "trainer.hpp"

#include "Vlink_logic.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <type_traits>

namespace model {

namespace {

constexpr long word_clk_ps = 1600;
constexpr long tx_clk_ps   = 800;
constexpr int status_poll_cycles = 256;

// Fields of flattened lane vectors, for plain and wide Verilator ports.
template <typename Port>
std::uint32_t field(const Port& port, int lsb, int width) {
    std::uint32_t value = 0;
    for (int i = 0; i < width; ++i) {
        const int bit = lsb + i;
        std::uint32_t level = 0;
        if constexpr (std::is_integral<Port>::value) level = static_cast<std::uint32_t>(port >> bit) & 1u;
        else level = (port[static_cast<std::size_t>(bit / 32)] >> (bit % 32)) & 1u;
        value |= level << i;
    }
    return value;
}

template <typename Port>
void set_field(Port& port, int lsb, int width, std::uint32_t value) {
    for (int i = 0; i < width; ++i) {
        const int bit = lsb + i;
        const std::uint32_t level = (value >> i) & 1u;
        if constexpr (std::is_integral<Port>::value) {
            port = static_cast<Port>((port & ~(Port{1} << bit)) | (static_cast<Port>(level) << bit));
        } else {
            auto& word = port[static_cast<std::size_t>(bit / 32)];
            word = (word & ~(1u << (bit % 32))) | (level << (bit % 32));
        }
    }
}

// Clock times are whole ps, so that coinciding edges compare equal.
long wrap(long time, long period) {
    const long value = time % period;
    return value < 0 ? value + period : value;
}

}  // namespace

Trainer::Trainer(Link& link, TrainerOptions options)
    : link_(link), options_(std::move(options)), context_(std::make_unique<VerilatedContext>()) {
    if (link_.lanes() > logic_lanes)
        throw std::runtime_error("trainer: the logic has " + std::to_string(logic_lanes) + " lanes, the link "
                                 + std::to_string(link_.lanes()));
    auto phases = options_.rx_phase_ps;
    if (phases.empty()) phases.assign(logic_lanes, 400.0);
    if (phases.size() != static_cast<std::size_t>(logic_lanes))
        throw std::runtime_error("trainer: give one rx_clk1p25 phase a logic lane");
    for (const double phase : phases) rx_phase_.push_back(wrap(std::lround(phase), tx_clk_ps));

    // clock edges of one word cycle, in time order
    std::vector<long> times{0, 400, 800, 1200};
    for (const long phase : rx_phase_)
        for (const long offset : {0, 400, 800, 1200}) times.push_back(wrap(phase + offset, word_clk_ps));
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());
    for (const long time : times) {
        Edge edge{time, wrap(time, tx_clk_ps) == 0, {}};
        for (int lane = 0; lane < link_.lanes(); ++lane)
            if (wrap(time - rx_phase_[static_cast<std::size_t>(lane)] - 400, tx_clk_ps) == 0)
                edge.rx_falls.push_back(lane);
        edges_.push_back(edge);
    }

    top_ = std::make_unique<Vlink_logic>(context_.get());
    tx_words_.assign(logic_lanes, 0);
    top_->rst_n = 0;
    top_->reg_write = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;
    set_clocks(word_clk_ps - 1);
    top_->eval();
}

Trainer::~Trainer() {
    if (top_) top_->final();
}

void Trainer::set_clocks(long time_ps) {
    top_->word_clk = wrap(time_ps, word_clk_ps) < 800 ? 1 : 0;
    top_->tx_clk1p25 = wrap(time_ps, tx_clk_ps) < 400 ? 1 : 0;
    std::uint16_t rx = 0;
    for (int lane = 0; lane < logic_lanes; ++lane)
        if (wrap(time_ps - rx_phase_[static_cast<std::size_t>(lane)], tx_clk_ps) < 400)
            rx = static_cast<std::uint16_t>(rx | (1u << lane));
    top_->rx_clk1p25 = rx;
}

// One word cycle: every clock edge in time order, transmitted words taken
// after the rising edge of tx_clk1p25, received words given after each
// falling edge of the lane's rx_clk1p25.
void Trainer::step_cycle() {
    for (const auto& edge : edges_) {
        set_clocks(edge.time_ps);
        top_->eval();
        if (edge.tx_rise)
            for (int lane = 0; lane < logic_lanes; ++lane)
                tx_words_[static_cast<std::size_t>(lane)] = static_cast<std::uint8_t>(field(top_->tx_data, lane * 8, 8));
        if (edge.rx_falls.empty()) continue;
        for (const int lane : edge.rx_falls) {
            const auto received = link_.cycle(lane, tx_words_[static_cast<std::size_t>(lane)],
                                              static_cast<int>(field(top_->pi_code, lane * 6, 6)),
                                              static_cast<int>(field(top_->trim_even, lane * 6, 6)),
                                              static_cast<int>(field(top_->trim_odd, lane * 6, 6)),
                                              field(top_->tx_idle, lane, 1) != 0);
            set_field(top_->rx_data, lane * 8, 8, received);
            ++lane_cycles_;
        }
        top_->eval();
    }
    ++word_cycles_;
}

void Trainer::run(long word_cycles) {
    for (long i = 0; i < word_cycles; ++i) step_cycle();
}

void Trainer::reset() {
    top_->rst_n = 0;
    run(options_.reset_cycles);
    top_->rst_n = 1;
    run(options_.reset_cycles);
}

void Trainer::write_register(std::uint8_t address, std::uint32_t value) {
    top_->reg_addr = address;
    top_->reg_wdata = value;
    top_->reg_write = 1;
    run(1);
    top_->reg_write = 0;
    top_->eval();
}

std::uint32_t Trainer::read_register(std::uint8_t address) {
    top_->reg_addr = address;
    top_->eval();
    return top_->reg_rdata;
}

double Trainer::bits() const {
    return 8.0 * static_cast<double>(lane_cycles_);
}

// ----------------------------------------------------------------------------
// Training
// ----------------------------------------------------------------------------

void Trainer::record(long cycle, bool final_read) {
    for (int lane = 0; lane < link_.lanes(); ++lane) {
        auto& result = results_[static_cast<std::size_t>(lane)];
        const auto index = static_cast<std::size_t>(lane);
        const int pi_code = static_cast<int>(field(top_->pi_code, lane * 6, 6));
        if (options_.trace && (pi_code != last_pi_[index] || final_read))
            result.trace.push_back({cycle, last_pi_[index], last_errors_[index]});
        last_pi_[index] = pi_code;
        if (options_.trace) last_errors_[index] = read_register(static_cast<std::uint8_t>(reg::errors + lane));

        if (result.cycles < 0 && (field(top_->done, lane, 1) || field(top_->offset_timeout, lane, 1)
                                  || field(top_->window_timeout, lane, 1)))
            result.cycles = cycle;
        if (result.cycles < 0 && (final_read || cycle % status_poll_cycles == 0)
            && (read_register(static_cast<std::uint8_t>(reg::status + lane)) >> 7 & 1u))
            result.cycles = cycle;
    }
}

std::vector<LaneResult> Trainer::train() {
    reset();
    std::uint32_t enable = 0;
    for (int lane = 0; lane < link_.lanes(); ++lane) enable |= 1u << lane;
    write_register(reg::lane_enable, enable);
    write_register(reg::control, reg::start | (options_.prbs31 ? reg::prbs31 : 0u));
    start_cycle_ = word_cycles_;

    results_.assign(static_cast<std::size_t>(link_.lanes()), LaneResult{});
    last_pi_.assign(static_cast<std::size_t>(link_.lanes()), 0);
    last_errors_.assign(static_cast<std::size_t>(link_.lanes()), 0);
    for (int lane = 0; lane < link_.lanes(); ++lane)
        last_pi_[static_cast<std::size_t>(lane)] = static_cast<int>(field(top_->pi_code, lane * 6, 6));

    const auto ended = [&] {
        return std::all_of(results_.begin(), results_.end(), [](const LaneResult& r) { return r.cycles >= 0; });
    };
    while (!ended() && word_cycles_ - start_cycle_ < options_.max_word_cycles) {
        step_cycle();
        record(word_cycles_ - start_cycle_, false);
    }
    record(word_cycles_ - start_cycle_, true);

    // end state from the registers
    for (int lane = 0; lane < link_.lanes(); ++lane) {
        auto& result = results_[static_cast<std::size_t>(lane)];
        const std::uint32_t status = read_register(static_cast<std::uint8_t>(reg::status + lane));
        result.state = static_cast<int>(status & 0xfu);
        result.done = status >> 4 & 1u;
        result.offset_timeout = status >> 5 & 1u;
        result.window_timeout = status >> 6 & 1u;
        result.other_timeout = status >> 7 & 1u;
        result.pi_code = static_cast<int>(status >> 8 & 0x3fu);
        result.trim_even = static_cast<int>(status >> 16 & 0x3fu);
        result.trim_odd = static_cast<int>(status >> 24 & 0x3fu);
        result.errors = read_register(static_cast<std::uint8_t>(reg::errors + lane));
    }
    return results_;
}

}  // namespace model
