// ----------------------------------------------------------------------------
// trainer.hpp  Verilated training logic closed around the link model
// ----------------------------------------------------------------------------
#pragma once

#include "link.hpp"

#include <cstdint>
#include <memory>
#include <vector>

class Vlink_logic;
class VerilatedContext;

namespace model {

constexpr int logic_lanes = 16;

// ----------------------------------------------------------------------------
// Registers
// ----------------------------------------------------------------------------

namespace reg {
constexpr std::uint8_t control     = 0x00;
constexpr std::uint8_t lane_enable = 0x01;
constexpr std::uint8_t status      = 0x10;
constexpr std::uint8_t errors      = 0x20;
constexpr std::uint8_t override_   = 0x30;

constexpr std::uint32_t start  = 1u << 0;
constexpr std::uint32_t prbs31 = 1u << 1;
}  // namespace reg

struct TrainerOptions {
    bool prbs31 = false;
    long max_word_cycles = 400000;
    int reset_cycles = 8;
    // Rising edge of each lane's rx_clk1p25 after that of tx_clk1p25, in
    // whole ps; empty puts every lane at 400 ps.
    std::vector<double> rx_phase_ps;
    bool trace = true;
};

struct TracePoint {
    long cycle = 0;              // word cycle, counted from the start write
    int pi_code = 0;             // code just left
    std::uint32_t errors = 0;    // error count read in the cycle before it was left
};

struct LaneResult {
    int state = 0;
    bool done = false;
    bool offset_timeout = false;
    bool window_timeout = false;
    bool other_timeout = false;
    int pi_code = 0;
    int trim_even = 0;
    int trim_odd = 0;
    long cycles = -1;            // word cycles from the start write to done or a flag
    std::uint32_t errors = 0;
    std::vector<TracePoint> trace;

    bool trained() const { return done && !offset_timeout && !window_timeout && !other_timeout; }
};

// ----------------------------------------------------------------------------
// Trainer
// ----------------------------------------------------------------------------
// Lanes of the logic beyond those of the link are disabled and read zeros.
class Trainer {
public:
    explicit Trainer(Link& link, TrainerOptions options = {});
    ~Trainer();
    Trainer(const Trainer&) = delete;
    Trainer& operator=(const Trainer&) = delete;

    void reset();
    void write_register(std::uint8_t address, std::uint32_t value);
    std::uint32_t read_register(std::uint8_t address);

    // Whole word_clk cycles, each from one rising edge to the next.
    void run(long word_cycles);

    // Writes start and runs until every lane of the link has ended.
    std::vector<LaneResult> train();

    long word_cycles() const { return word_cycles_; }
    // Bits moved through the link, every lane, since construction.
    double bits() const;

private:
    struct Edge {
        long time_ps;
        bool tx_rise;
        std::vector<int> rx_falls;
    };

    void set_clocks(long time_ps);
    void step_cycle();
    void record(long cycle, bool final_read);

    Link& link_;
    TrainerOptions options_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vlink_logic> top_;
    std::vector<Edge> edges_;
    std::vector<long> rx_phase_;
    std::vector<std::uint8_t> tx_words_;
    long word_cycles_ = 0;
    long lane_cycles_ = 0;

    // training record
    long start_cycle_ = 0;
    std::vector<LaneResult> results_;
    std::vector<int> last_pi_;
    std::vector<std::uint32_t> last_errors_;
};

}  // namespace model
