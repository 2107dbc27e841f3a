// ----------------------------------------------------------------------------
// settling.hpp  settled value of a figure read three times after a change
// ----------------------------------------------------------------------------
#pragma once

namespace measure {

struct SettledRead {
    double value = 0.0;
    bool extrapolated = false;
};

// A figure read three times at equal intervals after a change: first,
// second and third. If the two changes between the reads have the same sign
// and the second is at most max_ratio of the first, the decay is taken as
// geometric and its limit is extrapolated (Aitken):
//     settled = third - s^2 / (s - f),   f = second - first, s = third - second.
// Otherwise the third read stands: a change that grows, turns round or
// shrinks more slowly than max_ratio cannot be told from a drift with three
// reads, and near a ratio of 1 the formula above divides by almost zero.
// Non-finite reads, or max_ratio outside (0, 1), throw.
SettledRead settled_read(double first, double second, double third, double max_ratio);

}  // namespace measure
