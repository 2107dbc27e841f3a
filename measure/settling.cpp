// ----------------------------------------------------------------------------
// settling.cpp  settled value of a figure read three times after a change
// ----------------------------------------------------------------------------
#include "settling.hpp"

#include "options.hpp"

#include <cmath>
#include <stdexcept>

namespace measure {

SettledRead settled_read(double first, double second, double third, double max_ratio) {
    if (!std::isfinite(first) || !std::isfinite(second) || !std::isfinite(third))
        throw std::runtime_error("settled_read: a read is not a finite number");
    if (!(max_ratio > 0.0 && max_ratio < 1.0))
        throw std::runtime_error("settled_read: max_ratio " + text_of(max_ratio) + " is not between 0 and 1");

    const double f = second - first;
    const double s = third - second;
    const bool same_sign = f * s > 0.0;
    if (!same_sign || std::fabs(s) > max_ratio * std::fabs(f)) return {third, false};
    return {third - s * s / (s - f), true};
}

}  // namespace measure
