// ----------------------------------------------------------------------------
// link.cpp  bit-by-bit model of the data lanes at one corner
// ----------------------------------------------------------------------------
#include "link.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace model {

namespace {

long floor_div(long a, long b) {
    const long q = a / b;
    return (a % b != 0 && ((a < 0) != (b < 0))) ? q - 1 : q;
}

long ceil_div(long a, long b) {
    return -floor_div(-a, b);
}

constexpr double transfer_step_mv = 0.25;

}  // namespace

std::uint32_t left_start(std::uint32_t seed) {
    const std::uint32_t state = seed & 0x1ffu;
    return state ? state : 0x1ffu;
}

std::uint32_t right_start(std::uint32_t seed) {
    const std::uint32_t state = (seed >> 9) & 0x7ffu;
    return state ? state : 0x7ffu;
}

// ----------------------------------------------------------------------------
// Sine sequence
// ----------------------------------------------------------------------------

SineSequence::SineSequence(double amplitude, double phase, double advance)
    : amplitude_(amplitude),
      phase_(phase),
      advance_(advance),
      turn_sine_(std::sin(advance)),
      turn_cosine_(std::cos(advance)) {}

double SineSequence::next() {
    if (count_ % 1024 == 0) {
        sine_ = std::sin(phase_ + count_ * advance_);
        cosine_ = std::cos(phase_ + count_ * advance_);
    }
    const double value = amplitude_ * sine_;
    const double sine = sine_ * turn_cosine_ + cosine_ * turn_sine_;
    cosine_ = cosine_ * turn_cosine_ - sine_ * turn_sine_;
    sine_ = sine;
    ++count_;
    return value;
}

// ----------------------------------------------------------------------------
// Front end
// ----------------------------------------------------------------------------

FrontEnd::FrontEnd(const CornerInputs& inputs, const LaneConditions& lane, const FrontEndOptions& options)
    : step_(options.step_ps),
      steps_per_ui_(static_cast<int>(std::lround(ui_ps / options.step_ps))),
      zeros_mv_(inputs.levels.zeros_mv),
      idle_mv_(inputs.levels.idle_mv),
      sensitivity_(inputs.clock_scalars.sensitivity_ps_per_mv),
      duty_error_ps_(inputs.clock_scalars.duty_error_ps),
      ripple_jitter_(options.ripple_jitter),
      even_ps_(inputs.clock.even_ps),
      odd_ps_(inputs.clock.odd_ps),
      trim_even_mv_(inputs.slicer.even_mv),
      trim_odd_mv_(inputs.slicer.odd_mv),
      offset_even_mv_(lane.offset_even_mv),
      offset_odd_mv_(lane.offset_odd_mv) {
    if (!(step_ > 0) || std::fabs(steps_per_ui_ * step_ - ui_ps) > 1e-9)
        throw std::runtime_error("front end: the grid step must divide the UI of 100 ps");
    if (!(lane.eye_scale >= 0)) throw std::runtime_error("front end: eye_scale must not be negative");
    const double delay = lane.neighbour_delay_ps;
    if (!(delay >= 0 && delay < ui_ps)) throw std::runtime_error("front end: the neighbour delay must lie in [0, 100) ps");

    // pulses on the grid, shifted by the lane's skew and the neighbours' delay
    const auto& pulses = inputs.pulses;
    const Curve victim{pulses.time_ps, pulses.victim_mv};
    const Curve left{pulses.time_ps, pulses.left_mv};
    const Curve right{pulses.time_ps, pulses.right_mv};
    first_index_ = static_cast<long>(std::ceil((pulses.time_ps.front() + lane.skew_ps) / step_ - 1e-9));
    const long last_index =
        static_cast<long>(std::floor((pulses.time_ps.back() + lane.skew_ps + delay) / step_ + 1e-9));
    for (long j = first_index_; j <= last_index; ++j) {
        const double t = j * step_ - lane.skew_ps;
        victim_.push_back(lane.eye_scale * victim.at(t));
        left_.push_back(left.at(t - delay));
        right_.push_back(right.at(t - delay));
    }
    const auto peak = std::max_element(pulses.victim_mv.begin(), pulses.victim_mv.end());
    cursor_ps_ = pulses.time_ps[static_cast<std::size_t>(peak - pulses.victim_mv.begin())] + lane.skew_ps;

    // Preamp taps for an input that is linear between grid points, from the
    // second difference of the ramp response (the step response integrated).
    // Taps of step-response differences alone would hold the input for a
    // step and delay the output by half a step.
    const auto& step_response = inputs.preamp_step;
    const long taps = static_cast<long>(std::ceil(step_response.x.back() / step_)) + 2;
    const int substeps = 50;
    std::vector<double> ramp{0.0};
    for (long j = 0; j <= taps; ++j) {
        double area = ramp.back();
        for (int i = 0; i < substeps; ++i) {
            const double t = (j + (i + 0.5) / substeps) * step_;
            area += step_response.at(t) * step_ / substeps;
        }
        ramp.push_back(area);
    }
    for (long j = 0; j < taps; ++j) {
        const double before = j > 0 ? ramp[static_cast<std::size_t>(j - 1)] : 0.0;
        const auto at = static_cast<std::size_t>(j);
        taps_.push_back((ramp[at + 1] - 2 * ramp[at] + before) / step_);
    }

    // dc transfer on a uniform grid, held at its end values
    const auto& dc = inputs.preamp_dc;
    transfer_from_ = dc.x.front();
    transfer_points_per_mv_ = 1 / transfer_step_mv;
    const auto points = static_cast<long>(std::ceil((dc.x.back() - dc.x.front()) / transfer_step_mv)) + 1;
    for (long i = 0; i < points; ++i) transfer_.push_back(dc.at(transfer_from_ + i * transfer_step_mv));

    // supply ripple
    const double amplitude = 0.5 * inputs.clock_scalars.ripple_mvpp;
    ripple_amplitude_mv_ = amplitude;
    ripple_phase_rad_ = options.ripple_phase_deg * pi / 180;
    supply_amplitude_mv_ = options.supply_term ? inputs.levels.supply_gain * amplitude : 0.0;
    supply_phase_rad_ = ripple_phase_rad_ + inputs.levels.supply_phase_deg * pi / 180;
}

double FrontEnd::input_mv(long k, const BitHistory& victim, const BitHistory& left, const BitHistory& right) const {
    const long first_bit = std::max(0L, first_bit_at(k));
    const long last_bit = last_bit_at(k);

    const double level = zeros_mv_ + supply_mv(k * step_);
    if (last_bit < first_bit) return level;

    // three sums, so that the additions do not wait on each other
    const std::uint8_t* victim_bits = victim.from(first_bit);
    const std::uint8_t* left_bits = left.from(first_bit);
    const std::uint8_t* right_bits = right.from(first_bit);
    double victim_sum = 0;
    double left_sum = 0;
    double right_sum = 0;
    long j = k - first_bit * steps_per_ui_ - first_index_;
    for (long i = 0; i <= last_bit - first_bit; ++i, j -= steps_per_ui_) {
        const auto at = static_cast<std::size_t>(j);
        victim_sum += victim_bits[i] * victim_[at];
        left_sum += left_bits[i] * left_[at];
        right_sum += right_bits[i] * right_[at];
    }
    return level + victim_sum + left_sum + right_sum;
}

long FrontEnd::first_bit_at(long k) const {
    return ceil_div(k - first_index_ - static_cast<long>(victim_.size()) + 1, steps_per_ui_);
}

long FrontEnd::last_bit_at(long k) const {
    return floor_div(k - first_index_, steps_per_ui_);
}

long FrontEnd::bit_at(double t_ps) const {
    return static_cast<long>(std::floor((t_ps - cursor_ps_) / ui_ps + 0.5));
}

SineSequence FrontEnd::supply_from(long first) const {
    const double advance = 2 * pi * ripple_hz * step_ * 1e-12;
    return SineSequence(supply_amplitude_mv_, supply_phase_rad_ + first * advance, advance);
}

double FrontEnd::supply_mv(double t_ps) const {
    return supply_amplitude_mv_ * std::sin(2 * pi * ripple_hz * t_ps * 1e-12 + supply_phase_rad_);
}

// The clock path is slower when VDDRX is low.
double FrontEnd::clock_shift_ps(double t_ps) const {
    if (!ripple_jitter_) return 0.0;
    return -sensitivity_ * ripple_amplitude_mv_ * std::sin(2 * pi * ripple_hz * t_ps * 1e-12 + ripple_phase_rad_);
}

double FrontEnd::ripple_jitter_pp_ps() const {
    return ripple_jitter_ ? 2 * sensitivity_ * ripple_amplitude_mv_ : 0.0;
}

double FrontEnd::instant_ps(int pi_code, bool odd) const {
    if (pi_code < 0 || pi_code >= pi_codes) throw std::runtime_error("front end: pi_code out of range");
    const auto code = static_cast<std::size_t>(pi_code);
    return odd ? odd_ps_[code] + duty_error_ps_ : even_ps_[code];
}

double FrontEnd::threshold_mv(int trim_code, bool odd) const {
    if (trim_code < 0 || trim_code >= trim_codes) throw std::runtime_error("front end: trim code out of range");
    const double input = odd ? trim_odd_mv_.at(trim_code) + offset_odd_mv_ : trim_even_mv_.at(trim_code) + offset_even_mv_;
    return transfer_mv(input);
}

// ----------------------------------------------------------------------------
// Whole sequences
// ----------------------------------------------------------------------------

double Waveform::at(double t_ps) const {
    const double position = t_ps / step_ps;
    if (position < 0 || position > static_cast<double>(output_mv.size() - 1))
        throw std::runtime_error("waveform: " + std::to_string(t_ps) + " ps is outside the run");
    const auto i = std::min(static_cast<std::size_t>(position), output_mv.size() - 2);
    const double fraction = position - static_cast<double>(i);
    return output_mv[i] + fraction * (output_mv[i + 1] - output_mv[i]);
}

PreampRun preamp_run(const FrontEnd& front, const std::vector<std::uint8_t>& victim,
                     const std::vector<std::uint8_t>& left, const std::vector<std::uint8_t>& right) {
    if (victim.size() != left.size() || victim.size() != right.size() || victim.empty())
        throw std::runtime_error("preamp run: the three bit sequences must be equal and not empty");
    BitHistory victim_bits, left_bits, right_bits;
    for (std::size_t n = 0; n < victim.size(); ++n) {
        victim_bits.push(victim[n]);
        left_bits.push(left[n]);
        right_bits.push(right[n]);
    }

    // last point that no later bit reaches
    long last = 0;
    while (front.last_bit_at(last + 1) < victim_bits.end()) ++last;

    // input from -span, so that the taps start full
    const auto& taps = front.taps();
    const long span = static_cast<long>(taps.size());
    std::vector<double> input(static_cast<std::size_t>(last + span + 1));
    std::vector<double> preamp(input.size());
    for (long k = -span; k <= last; ++k) {
        const auto at = static_cast<std::size_t>(k + span);
        input[at] = front.input_mv(k, victim_bits, left_bits, right_bits);
        preamp[at] = front.transfer_mv(input[at]);
    }

    PreampRun run;
    run.input.step_ps = front.step_ps();
    run.input.output_mv.assign(input.begin() + span, input.end());
    run.output.step_ps = front.step_ps();
    run.output.output_mv.resize(static_cast<std::size_t>(last + 1));
    for (long k = 0; k <= last; ++k) {
        double sum = 0;
        for (long j = 0; j < span; ++j) sum += taps[static_cast<std::size_t>(j)] * preamp[static_cast<std::size_t>(k - j + span)];
        run.output.output_mv[static_cast<std::size_t>(k)] = sum;
    }
    return run;
}

Waveform preamp_output(const FrontEnd& front, const std::vector<std::uint8_t>& victim,
                       const std::vector<std::uint8_t>& left, const std::vector<std::uint8_t>& right) {
    return preamp_run(front, victim, left, right).output;
}

// ----------------------------------------------------------------------------
// Link
// ----------------------------------------------------------------------------

Link::Link(const CornerInputs& inputs, std::vector<LaneConditions> lanes, const FrontEndOptions& options) {
    if (lanes.empty()) throw std::runtime_error("link: no lanes");
    const double duty = std::fabs(inputs.clock_scalars.duty_error_ps);
    for (const auto& conditions : lanes) {
        Lane lane{conditions, FrontEnd(inputs, conditions, options), Prbs(9, left_start(conditions.seed)),
                  Prbs(11, right_start(conditions.seed)), {}, 0, 0, {}, 0, {}, {}, {}, {}, {}};

        // The latest instant of a cycle is its last odd decision, up to two
        // clock periods after the start of the last pair once the odd clock is
        // unwrapped behind the even one.
        const double step = lane.front.step_ps();
        const double latest = word_ps - clock_ps + 2 * clock_ps + duty + lane.front.ripple_jitter_pp_ps() + 2 * step;
        const long needed = lane.front.last_bit_at(static_cast<long>(std::ceil(latest / step)));
        latency_cycles_ = std::max(latency_cycles_, static_cast<int>(ceil_div(needed - 7, 8)));

        const long span = static_cast<long>(lane.front.taps().size());
        lane.first_point = -span - static_cast<long>(std::ceil((duty + lane.front.ripple_jitter_pp_ps()) / step)) - 2;
        lane.first_sum = std::min(lane.first_point, lane.front.first_pulse_point());
        lane.supply = lane.front.supply_from(lane.first_point);
        const auto& victim = lane.front.victim_pulse();
        const double floor = 1e-6 * std::fabs(*std::max_element(victim.begin(), victim.end()));
        const auto trimmed = [&](const std::vector<double>& values) {
            const auto large = [&](double value) { return std::fabs(value) > floor; };
            const auto first = std::find_if(values.begin(), values.end(), large);
            const auto last = std::find_if(values.rbegin(), values.rend(), large).base();
            Pulse pulse;
            pulse.first_point = lane.front.first_pulse_point() + (first - values.begin());
            if (first < last) pulse.values.assign(first, last);
            return pulse;
        };
        lane.victim_pulse = trimmed(victim);
        lane.left_pulse = trimmed(lane.front.left_pulse());
        lane.right_pulse = trimmed(lane.front.right_pulse());
        lanes_.push_back(std::move(lane));
    }
}

double Link::transferred_input(Lane& lane, long k) const {
    const long have = lane.first_point + static_cast<long>(lane.preamp.size());
    if (k < lane.first_point) throw std::logic_error("link: preamp history dropped too early");
    if (k >= have) lane.preamp.resize(static_cast<std::size_t>(k + 1 - lane.first_point));
    for (long point = have; point <= k; ++point) {
        if (lane.front.last_bit_at(point) >= lane.idle.end())
            throw std::logic_error("link: a decision needs a bit not yet sent");
        const long bit = lane.front.bit_at(point * lane.front.step_ps());
        const bool idle = bit >= 0 && bit < lane.idle.end() && lane.idle[bit];
        const auto sum = static_cast<std::size_t>(point - lane.first_sum);
        const double pulses = sum < lane.pulse_sum.size() ? lane.pulse_sum[sum] : 0.0;
        const double supply = lane.supply.next();
        const double input = (idle ? lane.front.idle_mv() : lane.front.zeros_mv() + pulses) + supply;
        lane.preamp[static_cast<std::size_t>(point - lane.first_point)] = lane.front.transfer_mv(input);
    }
    return lane.preamp[static_cast<std::size_t>(k - lane.first_point)];
}

// Superposition as each bit is sent: a one adds its whole pulse ahead.
void Link::add_pulse(Lane& lane, long bit, const Pulse& pulse) const {
    const long start = bit * lane.front.steps_per_ui() + pulse.first_point - lane.first_sum;
    const auto end = static_cast<std::size_t>(start) + pulse.values.size();
    if (lane.pulse_sum.size() < end) lane.pulse_sum.resize(end, 0.0);
    double* sum = lane.pulse_sum.data() + start;
    for (std::size_t j = 0; j < pulse.values.size(); ++j) sum[j] += pulse.values[j];
}

double Link::output_mv(int lane, double t_ps) {
    if (lane < 0 || lane >= lanes()) throw std::runtime_error("link: no lane " + std::to_string(lane));
    return output_mv(lanes_[static_cast<std::size_t>(lane)], t_ps);
}

double Link::output_mv(Lane& lane, double t_ps) {
    const double position = t_ps / lane.front.step_ps();
    const long k = static_cast<long>(std::floor(position));
    const double fraction = position - static_cast<double>(k);
    const auto& taps = lane.front.taps();
    transferred_input(lane, k + 1);

    double now = 0;
    double next = 0;
    for (std::size_t j = 0; j < taps.size(); ++j) {
        const long point = k - static_cast<long>(j) - lane.first_point;
        now += taps[j] * lane.preamp[static_cast<std::size_t>(point)];
        next += taps[j] * lane.preamp[static_cast<std::size_t>(point + 1)];
    }
    return now + fraction * (next - now);
}

std::uint8_t Link::cycle(int lane_index, std::uint8_t tx_bits, int pi_code, int trim_even, int trim_odd,
                         bool tx_idle) {
    if (lane_index < 0 || lane_index >= lanes()) throw std::runtime_error("link: no lane " + std::to_string(lane_index));
    Lane& lane = lanes_[static_cast<std::size_t>(lane_index)];
    const long cycle = lane.cycles++;

    // sent bits, bit 0 first
    for (int i = 0; i < 8; ++i) {
        const long bit = lane.idle.end();
        lane.idle.push(tx_idle ? 1 : 0);
        if (!tx_idle && (tx_bits >> i & 1)) add_pulse(lane, bit, lane.victim_pulse);
        if (lane.left_source.next()) add_pulse(lane, bit, lane.left_pulse);
        if (lane.right_source.next()) add_pulse(lane, bit, lane.right_pulse);
    }
    if (cycle < latency_cycles_) return 0;

    // decisions of an earlier cycle, in time order
    const FrontEnd& front = lane.front;
    const double start = (cycle - latency_cycles_) * word_ps;
    const double even = front.instant_ps(pi_code, false);
    double odd = front.instant_ps(pi_code, true);
    while (odd < even) odd += clock_ps;
    while (odd >= even + clock_ps) odd -= clock_ps;
    const double threshold_even = front.threshold_mv(trim_even, false);
    const double threshold_odd = front.threshold_mv(trim_odd, true);

    std::uint8_t received = 0;
    for (int pair = 0; pair < 4; ++pair) {
        const double base = start + pair * clock_ps;
        const double t_even = base + even + front.clock_shift_ps(base + even);
        const double t_odd = base + odd + front.clock_shift_ps(base + odd);
        if (output_mv(lane, t_even) > threshold_even) received |= static_cast<std::uint8_t>(1u << (2 * pair));
        if (output_mv(lane, t_odd) > threshold_odd) received |= static_cast<std::uint8_t>(1u << (2 * pair + 1));
    }

    // history that no later decision reaches, keeping a word for a phase wrap
    const double oldest = start - word_ps;
    const long oldest_point = static_cast<long>(std::floor(oldest / front.step_ps())) - static_cast<long>(front.taps().size());
    if (oldest_point - lane.first_point > 65536) {
        lane.preamp.erase(lane.preamp.begin(), lane.preamp.begin() + (oldest_point - lane.first_point));
        lane.first_point = oldest_point;
        const long done = lane.first_point + static_cast<long>(lane.preamp.size()) - lane.first_sum;
        lane.pulse_sum.erase(lane.pulse_sum.begin(), lane.pulse_sum.begin() + done);
        lane.first_sum += done;
    }
    lane.idle.drop_before(front.first_bit_at(lane.first_point + static_cast<long>(lane.preamp.size())) - 8);

    return lane.conditions.stuck_at_zero ? 0 : received;
}

}  // namespace model
