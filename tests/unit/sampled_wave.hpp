// ----------------------------------------------------------------------------
// sampled_wave.hpp  test signals on a simulator-like time grid
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <functional>
#include <vector>

namespace test_signals {

struct Wave {
    std::vector<double> time;
    std::vector<double> v;
};

// uneven grid of 0.7, 1.9 and 1.3 ps steps, as a simulator's would be
inline Wave sampled(const std::function<double(double)>& signal, double end) {
    const double steps[] = {0.7e-12, 1.9e-12, 1.3e-12};
    Wave wave;
    double t = 0.0;
    for (std::size_t n = 0; t <= end; ++n) {
        wave.time.push_back(t);
        wave.v.push_back(signal(t));
        t += steps[n % 3];
    }
    return wave;
}

}  // namespace test_signals
