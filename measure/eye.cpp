// ----------------------------------------------------------------------------
// eye.cpp  eye height, width and centre against known bits
// ----------------------------------------------------------------------------
#include "eye.hpp"

#include "waveform.hpp"
#include "options.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <stdexcept>
#include <string>

namespace measure {

namespace {


void check_setup(const std::vector<double>& time, const std::vector<double>& v, const std::vector<int>& bits,
                 const EyeSetup& setup) {
    if (time.size() != v.size() || time.size() < 2) throw std::runtime_error("eye: bad waveform vectors");
    if (bits.empty()) throw std::runtime_error("eye: no sent bits");
    if (!(setup.ui > 0.0)) throw std::runtime_error("eye: UI must be positive");
    if (setup.phase_steps < 4) throw std::runtime_error("eye: at least 4 phase steps are needed");
    if (setup.max_offset < 0) throw std::runtime_error("eye: the offset range must not be negative");
    if (!(setup.to > setup.from)) throw std::runtime_error("eye: window end must follow its start");
    if (setup.from < time.front() || setup.to > time.back())
        throw std::runtime_error("eye: window [" + text_of(setup.from) + ", " + text_of(setup.to)
                                 + "] s is not covered by the waveform [" + text_of(time.front()) + ", "
                                 + text_of(time.back()) + "] s");
}

struct Span {
    double left = 0.0;
    double right = 0.0;
};

// Grid span around `best` over which `value` stays positive, its ends
// interpolated between grid points; empty where value(best) is not positive.
template <typename Value>
Span open_span(int count, int best, Value value) {
    if (!(value(best) > 0.0)) return {static_cast<double>(best), static_cast<double>(best)};
    int low = best;
    int high = best;
    while (low > 0 && value(low - 1) > 0.0) --low;
    while (high < count - 1 && value(high + 1) > 0.0) ++high;
    const auto edge = [&](int inside, int outside) {
        const double a = value(inside);
        const double b = value(outside);
        return std::isfinite(b) ? a / (a - b) : 0.0;
    };
    return {low - (low > 0 ? edge(low, low - 1) : 0.0), high + (high < count - 1 ? edge(high, high + 1) : 0.0)};
}

}  // namespace

Opening eye_opening(const std::vector<double>& time, const std::vector<double>& v, const std::vector<int>& bits,
                    const EyeSetup& setup, int offset, double phase) {
    double least_one = std::numeric_limits<double>::infinity();
    double greatest_zero = -std::numeric_limits<double>::infinity();
    Opening opening;

    // bits whose sampling instant falls in the window
    const double start = setup.t0 + offset * setup.ui + phase;
    const double first = std::ceil((setup.from - start) / setup.ui);
    const double last = std::floor((setup.to - start) / setup.ui);
    const long begin = static_cast<long>(std::max(first, 0.0));
    const long end = static_cast<long>(std::min(last, static_cast<double>(bits.size()) - 1.0));

    for (long k = begin; k <= end; ++k) {
        const double at = start + k * setup.ui;
        if (at < setup.from || at > setup.to) continue;
        const double value = interpolate(time, v, at);
        if (bits[static_cast<std::size_t>(k)]) {
            least_one = std::min(least_one, value);
            ++opening.ones;
        } else {
            greatest_zero = std::max(greatest_zero, value);
            ++opening.zeros;
        }
    }
    opening.height = (opening.ones && opening.zeros) ? least_one - greatest_zero
                                                     : -std::numeric_limits<double>::infinity();
    opening.least_one = least_one;
    opening.greatest_zero = greatest_zero;
    return opening;
}

Eye measure_eye(const std::vector<double>& time, const std::vector<double>& v, const std::vector<int>& bits,
                const EyeSetup& setup) {
    check_setup(time, v, bits, setup);

    // Openings on one line of phases from offset -max-1 to max+1. Phase ui + x
    // at offset o samples the same instants as phase x at offset o + 1, so the
    // outer offsets only let the open span run across a bit boundary.
    const int steps = setup.phase_steps;
    const double step = setup.ui / steps;
    const int lowest = -setup.max_offset - 1;
    const int count = (2 * setup.max_offset + 3) * steps;
    std::vector<Opening> line(static_cast<std::size_t>(count));
    for (int n = 0; n < count; ++n)
        line[static_cast<std::size_t>(n)] = eye_opening(time, v, bits, setup, lowest + n / steps, (n % steps) * step);
    const auto height = [&](int n) { return line[static_cast<std::size_t>(n)].height; };

    // best phase over the searched offsets
    int best = steps;
    for (int n = steps; n < count - steps; ++n)
        if (height(n) > height(best)) best = n;
    if (!std::isfinite(height(best)))
        throw std::runtime_error("eye: the window holds no ones or no zeros of the sent bits at any offset");

    Eye eye;
    eye.height = height(best);
    eye.bits = line[static_cast<std::size_t>(best)].ones + line[static_cast<std::size_t>(best)].zeros;

    // open span around the best phase
    const Span span = open_span(count, best, height);
    const double left = span.left;
    const double right = span.right;
    eye.width_ui = std::min((right - left) / steps, 1.0);

    // open span of a slicer fixed at the threshold
    const auto margin = [&](int n) {
        const Opening& at = line[static_cast<std::size_t>(n)];
        if (!at.ones || !at.zeros) return -std::numeric_limits<double>::infinity();
        return std::min(at.least_one - setup.threshold, setup.threshold - at.greatest_zero);
    };
    int best_margin = steps;
    for (int n = steps; n < count - steps; ++n)
        if (margin(n) > margin(best_margin)) best_margin = n;
    const Span fixed = open_span(count, best_margin, margin);
    eye.width_threshold_ui = std::min((fixed.right - fixed.left) / steps, 1.0);

    // centre as an offset and a phase inside the bit
    const double middle = 0.5 * (left + right) * step + lowest * setup.ui;
    eye.bit_offset = static_cast<int>(std::floor(middle / setup.ui));
    eye.centre = middle - eye.bit_offset * setup.ui;
    if (eye.centre >= setup.ui) {
        eye.centre -= setup.ui;
        ++eye.bit_offset;
    }
    eye.centre_time = setup.t0 + middle;
    return eye;
}

}  // namespace measure
