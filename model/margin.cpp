// ----------------------------------------------------------------------------
// margin.cpp  statistical timing margin of trained lanes
// ----------------------------------------------------------------------------
#include "margin.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace model {

// ----------------------------------------------------------------------------
// Bathtub
// ----------------------------------------------------------------------------

double q_function(double x) {
    return 0.5 * std::erfc(x / std::sqrt(2.0));
}

double q_inverse(double probability) {
    if (!(probability > 0 && probability < 0.5)) throw std::runtime_error("q_inverse: probability must lie in (0, 0.5)");
    double low = 0;
    double high = 40;
    for (int i = 0; i < 200; ++i) {
        const double middle = 0.5 * (low + high);
        if (q_function(middle) > probability) low = middle;
        else high = middle;
    }
    return 0.5 * (low + high);
}

double bathtub_ber(double phase_ps, const Span& span, double sigma_ps, double sine_amplitude_ps) {
    if (sine_amplitude_ps < 0) throw std::runtime_error("bathtub: jitter amplitude must not be negative");
    const double left = span.left_ps + sine_amplitude_ps;
    const double right = span.right_ps - sine_amplitude_ps;
    if (sigma_ps <= 0) return (phase_ps > left && phase_ps < right) ? 0.0 : 1.0;
    return q_function((phase_ps - left) / sigma_ps) + q_function((right - phase_ps) / sigma_ps);
}

Margin margin_of(const Span& span, double sigma_ps, double ber, double sine_amplitude_ps) {
    if (sigma_ps < 0) throw std::runtime_error("margin: jitter rms must not be negative");
    if (sine_amplitude_ps < 0) throw std::runtime_error("margin: jitter amplitude must not be negative");
    const double widening = sigma_ps * q_inverse(ber) + sine_amplitude_ps;
    Margin margin;
    margin.left_edge_ps = span.left_ps + widening;
    margin.right_edge_ps = span.right_ps - widening;
    margin.margin_ui = 2 * std::min(-margin.left_edge_ps, margin.right_edge_ps) / ui_ps;
    margin.centre_ps = 0.5 * (margin.left_edge_ps + margin.right_edge_ps);
    return margin;
}

// ----------------------------------------------------------------------------
// Deterministic spans
// ----------------------------------------------------------------------------

namespace {

// Distance from the instant to the first wrong decision in one direction, at
// most one UI, with the crossing interpolated between grid steps.
double open_distance(const Waveform& wave, double instant, double threshold, int expected, double direction) {
    const double sign = expected ? 1.0 : -1.0;
    const auto margin_at = [&](double phase) { return sign * (wave.at(instant + direction * phase) - threshold); };
    double previous = margin_at(0);
    if (previous <= 0) return 0.0;
    const double step = wave.step_ps;
    for (double phase = step; phase <= ui_ps; phase += step) {
        const double now = margin_at(phase);
        if (now <= 0) return phase - step + step * previous / (previous - now);
        previous = now;
    }
    return ui_ps;
}

constexpr long alignment_bits = 2;

}  // namespace

LaneSpans deterministic_spans(const CornerInputs& inputs, const LaneConditions& lane, const TrainedCodes& codes,
                              const FrontEndOptions& options, const StatisticalSetup& setup) {
    FrontEndOptions fine = options;
    fine.step_ps = setup.step_ps;
    const FrontEnd front(inputs, lane, fine);

    const std::size_t count = (std::size_t{1} << setup.victim_order) - 1 + 2 * static_cast<std::size_t>(setup.settle_bits);
    const auto victim = prbs_bits(setup.victim_order, setup.victim_start, count);
    const auto left = prbs_bits(9, left_start(lane.seed), count);
    const auto right = prbs_bits(11, right_start(lane.seed), count);
    const Waveform wave = preamp_output(front, victim, left, right);

    LaneSpans spans;
    spans.ripple_amplitude_ps = 0.5 * front.ripple_jitter_pp_ps();
    for (const bool odd : {false, true}) {
        const double instant = front.instant_ps(codes.pi_code, odd);
        const double threshold = front.threshold_mv(odd ? codes.trim_odd : codes.trim_even, odd);

        // instants of the run with the bit nearest each, ripple jitter left out
        std::vector<double> instants;
        std::vector<long> bits;
        for (long m = 0;; ++m) {
            const double t = instant + m * clock_ps;
            if (t + 2 * ui_ps > wave.end_ps()) break;
            const long bit = front.bit_at(t);
            if (bit < setup.settle_bits + alignment_bits) continue;
            if (bit + alignment_bits >= static_cast<long>(count)) break;
            instants.push_back(t);
            bits.push_back(bit);
        }

        // The main cursor need not lie at the eye centre, so the bit each
        // instant decides is taken from the alignment with the fewest errors.
        long best_shift = 0;
        long fewest = -1;
        for (long shift = -alignment_bits; shift <= alignment_bits; ++shift) {
            long errors = 0;
            for (std::size_t i = 0; i < instants.size(); ++i) {
                const int decided = wave.at(instants[i]) > threshold ? 1 : 0;
                errors += decided != victim[static_cast<std::size_t>(bits[i] + shift)];
            }
            if (fewest < 0 || errors < fewest) {
                fewest = errors;
                best_shift = shift;
            }
        }

        Span span{-ui_ps, ui_ps};
        for (std::size_t i = 0; i < instants.size(); ++i) {
            const int expected = victim[static_cast<std::size_t>(bits[i] + best_shift)];
            span.left_ps = std::max(span.left_ps, -open_distance(wave, instants[i], threshold, expected, -1.0));
            span.right_ps = std::min(span.right_ps, open_distance(wave, instants[i], threshold, expected, 1.0));
            ++spans.decisions;
        }
        (odd ? spans.odd : spans.even) = span;
    }
    return spans;
}

// ----------------------------------------------------------------------------
// Worst cases
// ----------------------------------------------------------------------------

const Margin& worse_slicer(const Margin& even, const Margin& odd) {
    return odd.margin_ui < even.margin_ui ? odd : even;
}

Margin lane_margin(const LaneSpans& spans, double sigma_ps, double ber) {
    return worse_slicer(margin_of(spans.even, sigma_ps, ber, spans.ripple_amplitude_ps),
                        margin_of(spans.odd, sigma_ps, ber, spans.ripple_amplitude_ps));
}

std::size_t worst_lane(const std::vector<double>& margins) {
    if (margins.empty()) throw std::runtime_error("worst lane: no lanes");
    return static_cast<std::size_t>(std::min_element(margins.begin(), margins.end()) - margins.begin());
}

std::size_t farthest_lane(const std::vector<double>& values) {
    if (values.empty()) throw std::runtime_error("farthest lane: no lanes");
    std::size_t farthest = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (std::fabs(values[i]) > std::fabs(values[farthest])) farthest = i;
    return farthest;
}

}  // namespace model
