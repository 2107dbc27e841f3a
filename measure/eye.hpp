// ----------------------------------------------------------------------------
// eye.hpp  eye height, width and centre against known bits
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace measure {

// Bit k of the sent sequence starts at t0 + (k + offset) * ui at the observed
// node, for an offset searched over [-max_offset, max_offset].
struct EyeSetup {
    double ui = 100e-12;
    double t0 = 0.0;
    double from = 0.0;
    double to = 0.0;
    int max_offset = 0;
    int phase_steps = 200;
    double threshold = 0.0;    // the slicer's own threshold, for the fixed-threshold width
};

struct Opening {
    double height = 0.0;
    double least_one = 0.0;
    double greatest_zero = 0.0;
    std::size_t ones = 0;
    std::size_t zeros = 0;
};

// Least one minus greatest zero, over the bits whose sampling instant
// t0 + (k + offset) * ui + phase lies in [from, to].
Opening eye_opening(const std::vector<double>& time, const std::vector<double>& v, const std::vector<int>& bits,
                    const EyeSetup& setup, int offset, double phase);

struct Eye {
    double height = 0.0;       // best opening over offsets and phases
    double width_ui = 0.0;     // open span around the best phase
    double width_threshold_ui = 0.0;  // open span of a slicer fixed at setup.threshold
    double centre = 0.0;       // middle of that span from the start of a bit, in [0, ui)
    int bit_offset = 0;        // offset that puts the centre inside its bit
    double centre_time = 0.0;  // t0 + bit_offset * ui + centre, the centre of bit 0
    std::size_t bits = 0;      // bits judged at the best phase
};

// The height is the best opening on a grid of phase_steps phases a UI. The
// width is the span around the best phase over which the opening stays
// positive, with its ends interpolated between grid points, across bit
// boundaries and at most 1 UI. The fixed-threshold width is the span over
// which every one stays above setup.threshold and every zero below it, the
// opening that a slicer with that threshold sees.
Eye measure_eye(const std::vector<double>& time, const std::vector<double>& v, const std::vector<int>& bits,
                const EyeSetup& setup);

}  // namespace measure
