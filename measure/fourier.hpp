// ----------------------------------------------------------------------------
// fourier.hpp  single-frequency component over whole periods
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace measure {

struct Tone {
    double amplitude = 0.0;  // peak, in the unit of the signal
    double phase = 0.0;      // radians, of a cosine referred to t = 0
    int periods = 0;
    double from = 0.0;       // window actually used
    double to = 0.0;
};

// Component of v at freq over the most whole periods that fit in [from, to],
// starting at from. With c = integral of v(t) exp(-j 2 pi f t) dt over those
// periods by trapezoids on the table's own time points, the amplitude is
// 2 |c| / T.
Tone fourier_component(const std::vector<double>& time, const std::vector<double>& v, double freq, double from,
                       double to);

// Greatest minus least value over [from, to], window ends interpolated.
double peak_to_peak(const std::vector<double>& time, const std::vector<double>& v, double from, double to);

}  // namespace measure
