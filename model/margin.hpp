// ----------------------------------------------------------------------------
// margin.hpp  statistical timing margin of trained lanes
// ----------------------------------------------------------------------------
#pragma once

#include "link.hpp"

#include <cstddef>
#include <vector>

namespace model {

// ----------------------------------------------------------------------------
// Bathtub
// ----------------------------------------------------------------------------

// Gaussian tail probability Q(x) = erfc(x / sqrt(2)) / 2 and its inverse.
double q_function(double x);
double q_inverse(double probability);

// Phases relative to the trained sampling instant between which every
// simulated bit of one slicer is decided right without random jitter.
struct Span {
    double left_ps = 0;
    double right_ps = 0;
};

// BER(phase) = Q((phase - left - a) / sigma) + Q((right - a - phase) / sigma):
// the worst bit at each side, closed by a sinusoidal jitter of amplitude a
// (half its peak-to-peak) at the phase worst for that bit, and widened by
// Gaussian clock jitter of rms sigma.
double bathtub_ber(double phase_ps, const Span& span, double sigma_ps, double sine_amplitude_ps = 0);

struct Margin {
    double left_edge_ps = 0;   // phases where each side of the bathtub reaches the BER
    double right_edge_ps = 0;
    double margin_ui = 0;      // twice the distance from the trained instant to the nearer edge
    double centre_ps = 0;      // middle of the edges, from the trained instant
};

// Negative when the trained instant lies outside the edges.
Margin margin_of(const Span& span, double sigma_ps, double ber, double sine_amplitude_ps = 0);

// ----------------------------------------------------------------------------
// Deterministic spans of a trained lane
// ----------------------------------------------------------------------------

struct TrainedCodes {
    int pi_code = 0;
    int trim_even = 32;
    int trim_odd = 32;
};

struct StatisticalSetup {
    int victim_order = 15;       // PRBS15 covers every pattern of the pulse's main cursors
    std::uint32_t victim_start = 0x7fff;
    double step_ps = 2;
    long settle_bits = 40;
};

struct LaneSpans {
    Span even;
    Span odd;
    long decisions = 0;              // bits judged, both slicers
    double ripple_amplitude_ps = 0;  // ripple jitter of the slicer clock, half its peak-to-peak
};

// Simulates the preamp output over the victim PRBS with the lane's own
// neighbours and supply term, and follows every decision of each slicer
// outwards from its trained instant until it turns wrong. The ripple jitter
// is left out of the spans and returned as an amplitude, because a run at one
// ripple phase can meet the worst bit with the clock on either side; the
// margin takes that amplitude from each edge, so the ripple counts at its
// worst phase for every bit.
LaneSpans deterministic_spans(const CornerInputs& inputs, const LaneConditions& lane, const TrainedCodes& codes,
                              const FrontEndOptions& options, const StatisticalSetup& setup);

// ----------------------------------------------------------------------------
// Worst cases
// ----------------------------------------------------------------------------

// The slicer with the smaller margin; even on a tie.
const Margin& worse_slicer(const Margin& even, const Margin& odd);

// Margin of the worse slicer with the ripple amplitude taken from each edge.
Margin lane_margin(const LaneSpans& spans, double sigma_ps, double ber);

// Index of the smallest value; the first on a tie.
std::size_t worst_lane(const std::vector<double>& margins);

// Index of the value farthest from zero, for lanes or slicers; the first on
// a tie.
std::size_t farthest_lane(const std::vector<double>& values);

}  // namespace model
