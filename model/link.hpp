// ----------------------------------------------------------------------------
// link.hpp  bit-by-bit model of the data lanes at one corner
// ----------------------------------------------------------------------------
#pragma once

#include "inputs.hpp"
#include "prbs_source.hpp"

#include <cstdint>
#include <string>
#include <vector>

namespace model {

// ----------------------------------------------------------------------------
// Constants
// ----------------------------------------------------------------------------

constexpr double ui_ps         = 100;
constexpr double clock_ps      = 200;   // slicer clock period, one even and one odd bit
constexpr double word_ps       = 800;   // one rx_clk1p25 cycle of 8 bits
constexpr double ripple_hz     = 510e6;
constexpr double pi            = 3.14159265358979323846;

// Neighbours of the lane bench: PRBS9 from 0x1ff and PRBS11 from 0x5a5.
constexpr std::uint32_t bench_neighbour_seed = 0x1ffu | (0x5a5u << 9);

struct LaneConditions {
    double skew_ps = 0;             // data later than the clock by this, on top of the corner's latencies
    double offset_even_mv = 0;      // slicer offsets, referred to the preamp input
    double offset_odd_mv = 0;
    bool stuck_at_zero = false;     // rx_data held at 0 (dead lane)
    double eye_scale = 1;           // scales the victim pulse (0 leaves no passing window)
    std::uint32_t seed = 1;         // neighbours' PRBS9/PRBS11 start states
    double neighbour_delay_ps = 0;  // both neighbours launched later by this, in [0, ui)
};

// Start states from LaneConditions::seed: PRBS9 from bits [8:0], PRBS11 from
// bits [19:9]. A zero field starts from all ones.
std::uint32_t left_start(std::uint32_t seed);
std::uint32_t right_start(std::uint32_t seed);

// amplitude * sin(phase + k * advance) for k = 0, 1, 2, ... by rotation, taken
// again from std::sin every 1024 points so that rounding cannot build up.
class SineSequence {
public:
    SineSequence(double amplitude = 0, double phase = 0, double advance = 0);
    double next();

private:
    double amplitude_;
    double phase_;
    double advance_;
    double turn_sine_;
    double turn_cosine_;
    long count_ = 0;
    double sine_ = 0;
    double cosine_ = 1;
};

struct FrontEndOptions {
    double step_ps = 5;          // time grid of the preamp
    bool supply_term = true;     // 510 MHz ripple at the preamp input
    bool ripple_jitter = true;   // 510 MHz ripple on the slicer clock
    double ripple_phase_deg = 0; // phase of the die ripple at t_ref
};

// ----------------------------------------------------------------------------
// Receive front end of one lane
// ----------------------------------------------------------------------------
// Times are in ps from t_ref, voltages in mV. Grid point k is at k * step.
//   input(t)  = zeros + supply(t) + sum_n bit[n] * victim(t - skew - n * ui)
//               + sum over left and right of
//               sum_n bit[n] * pulse(t - skew - delay - n * ui)
//   output(t) = sum_j tap[j] * dc_transfer(input(t - j * step))
//   tap[j]    = (ramp(j + 1) - 2 ramp(j) + ramp(j - 1)) / step, where ramp(j)
//               is the step response integrated from 0 to j * step
// A bit decides 1 when output(instant) lies above dc_transfer(threshold of
// its trim code + the lane's offset).
class FrontEnd {
public:
    FrontEnd(const CornerInputs& inputs, const LaneConditions& lane, const FrontEndOptions& options = {});

    double step_ps() const { return step_; }
    int steps_per_ui() const { return steps_per_ui_; }
    const std::vector<double>& taps() const { return taps_; }

    double input_mv(long k, const BitHistory& victim, const BitHistory& left, const BitHistory& right) const;
    double idle_input_mv(long k) const { return idle_mv_ + supply_mv(k * step_); }
    double transfer_mv(double vin_mv) const {
        const double position = (vin_mv - transfer_from_) * transfer_points_per_mv_;
        if (position <= 0) return transfer_.front();
        const auto i = static_cast<std::size_t>(position);
        if (i + 1 >= transfer_.size()) return transfer_.back();
        const double fraction = position - static_cast<double>(i);
        return transfer_[i] + fraction * (transfer_[i + 1] - transfer_[i]);
    }

    // Bit n adds pulse[j] to the input at grid point n * steps_per_ui + first_pulse_point + j.
    long first_pulse_point() const { return first_index_; }
    const std::vector<double>& victim_pulse() const { return victim_; }
    const std::vector<double>& left_pulse() const { return left_; }
    const std::vector<double>& right_pulse() const { return right_; }
    double zeros_mv() const { return zeros_mv_; }
    double idle_mv() const { return idle_mv_; }
    // supply_mv at grid points first, first + 1, ...
    SineSequence supply_from(long first) const;

    // Lowest and highest bit index whose pulse reaches grid point k.
    long first_bit_at(long k) const;
    long last_bit_at(long k) const;
    // Bit whose main cursor lies nearest the time t.
    long bit_at(double t_ps) const;

    double supply_mv(double t_ps) const;
    double clock_shift_ps(double t_ps) const;
    double ripple_jitter_pp_ps() const;

    // Sampling instant of a slicer in [0, 200) ps plus the duty-cycle error on
    // the odd slicer, without ripple.
    double instant_ps(int pi_code, bool odd) const;
    // Decision threshold at the preamp output.
    double threshold_mv(int trim_code, bool odd) const;

private:
    double step_;
    int steps_per_ui_;
    long first_index_;              // grid index of pulse sample 0
    std::vector<double> victim_;    // pulses on the grid, shifted by the skew
    std::vector<double> left_;
    std::vector<double> right_;
    double cursor_ps_;              // victim pulse peak, skew included
    std::vector<double> taps_;
    double transfer_from_;
    double transfer_points_per_mv_;
    std::vector<double> transfer_;  // dc transfer on a fine uniform grid
    double zeros_mv_;
    double idle_mv_;
    double supply_amplitude_mv_;    // at the preamp input
    double supply_phase_rad_;
    double ripple_amplitude_mv_;    // at the die
    double ripple_phase_rad_;
    double sensitivity_;
    double duty_error_ps_;
    bool ripple_jitter_;
    std::vector<double> even_ps_;
    std::vector<double> odd_ps_;
    Curve trim_even_mv_;
    Curve trim_odd_mv_;
    double offset_even_mv_;
    double offset_odd_mv_;
};

// ----------------------------------------------------------------------------
// Preamp output of a whole bit sequence
// ----------------------------------------------------------------------------

struct Waveform {
    double step_ps = 1;
    std::vector<double> output_mv;  // point k at k * step from t_ref

    double at(double t_ps) const;
    double end_ps() const { return (static_cast<double>(output_mv.size()) - 1) * step_ps; }
};

struct PreampRun {
    Waveform input;   // pad against reference, ahead of the DC transfer
    Waveform output;
};

// Victim bit n is launched at n * ui from t_ref, a neighbour's bit n at
// n * ui + delay; the waveforms run to the launch of the last bit plus its
// flight.
PreampRun preamp_run(const FrontEnd& front, const std::vector<std::uint8_t>& victim,
                     const std::vector<std::uint8_t>& left, const std::vector<std::uint8_t>& right);
Waveform preamp_output(const FrontEnd& front, const std::vector<std::uint8_t>& victim,
                       const std::vector<std::uint8_t>& left, const std::vector<std::uint8_t>& right);

// ----------------------------------------------------------------------------
// Link
// ----------------------------------------------------------------------------

class Link {
public:
    Link(const CornerInputs& inputs, std::vector<LaneConditions> lanes, const FrontEndOptions& options = {});

    // One 1.25 GHz cycle of one lane: 8 transmitted bits in (bit 0 first), 8 received bits out.
    std::uint8_t cycle(int lane, std::uint8_t tx_bits, int pi_code, int trim_even, int trim_odd, bool tx_idle);

    int lanes() const { return static_cast<int>(lanes_.size()); }
    const LaneConditions& conditions(int lane) const { return lanes_.at(static_cast<std::size_t>(lane)).conditions; }
    const FrontEnd& front_end(int lane) const { return lanes_.at(static_cast<std::size_t>(lane)).front; }
    // Cycles between the transmitted bits and the decisions returned.
    int latency_cycles() const { return latency_cycles_; }
    // Preamp output of a lane at an instant no earlier than two cycles back.
    double output_mv(int lane, double t_ps);

private:
    // A pulse without the samples at either end that are below a millionth of
    // the victim's peak, which only cost time to add.
    struct Pulse {
        long first_point = 0;
        std::vector<double> values;
    };

    struct Lane {
        LaneConditions conditions;
        FrontEnd front;
        Prbs left_source;
        Prbs right_source;
        BitHistory idle;                // tx_idle of every bit sent
        long cycles = 0;
        long first_point = 0;           // grid index of preamp[0]
        std::vector<double> preamp;     // dc transfer of the input, lazily extended
        long first_sum = 0;             // grid index of pulse_sum[0]
        std::vector<double> pulse_sum;  // pulses of the bits sent so far
        SineSequence supply;            // supply term at the next preamp point
        Pulse victim_pulse;
        Pulse left_pulse;
        Pulse right_pulse;
    };

    double output_mv(Lane& lane, double t_ps);
    void add_pulse(Lane& lane, long bit, const Pulse& pulse) const;
    double transferred_input(Lane& lane, long k) const;

    std::vector<Lane> lanes_;
    int latency_cycles_ = 2;
};

}  // namespace model
