// ----------------------------------------------------------------------------
// interp_steps.hpp  interpolator phase steps from a code sweep
// ----------------------------------------------------------------------------
#pragma once

#include "waveform.hpp"

#include <string>
#include <vector>

namespace measure {

// Read edge of every window of a code sweep. Window k ends where the mark
// crosses the threshold for the (k + 1)th time, either way, and its read
// edge is the first rising clock crossing after one period before that end.
// Throws when a window or its edge is missing.
std::vector<double> window_edges(const Table& wave, const std::string& clock, const std::string& mark,
                                 double threshold, int windows, double period);

// Phases of the read edges from the reference instant, in [0, period). The
// last read repeats the first code, reached from the last code. The step of
// code k is the phase move to the next read, wrapped into [-period/2,
// period/2), and a step at or below zero is a reversal. The repeat error is
// the distance between the two reads of the first code.
struct InterpSteps {
    std::vector<double> phase;
    std::vector<double> step;
    double step_max = 0.0;
    double step_min = 0.0;
    int reversals = 0;
    double repeat_error = 0.0;
};

InterpSteps interp_steps(const std::vector<double>& edges, double reference, double period);

}  // namespace measure
