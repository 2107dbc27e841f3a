// ----------------------------------------------------------------------------
// clocking.hpp  clock phases, period capture and phase choice
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace measure {

// Wraps x into [0, period).
double wrap_positive(double x, double period);

// Wraps x into [-period/2, period/2).
double wrap_centred(double x, double period);

// Mean phase of edge times against origin, in [0, period), taken on the
// circle so that edges on both sides of the wrap average correctly.
struct Phase {
    double mean = 0.0;
    double spread = 0.0;     // largest distance of one edge from the mean
    std::size_t edges = 0;
};
Phase edge_phase(const std::vector<double>& edges, double origin, double period);

// One period of y(t) from t = from, resampled every step, times from zero.
std::vector<std::pair<double, double>> one_period(const std::vector<double>& time, const std::vector<double>& y,
                                                  double from, double period, double step);

// Delay of the sampling edge for each code, from "edge CODE TIME" lines.
// Every code from 0 to count-1 must appear exactly once.
std::vector<double> read_sweep(const std::string& path, int count);

// The code whose sampling edge lies nearest the centre of a bit's eye. The
// edge of code c is at origin + phase0 + (edge[c] - edge[0]) modulo the
// clock period; the eye of bit k is centred at eye_centre + k * ui.
struct Choice {
    int code = 0;
    double error = 0.0;      // sampling edge minus eye centre, wrapped into one UI
    std::vector<double> errors;
};
Choice choose_code(const std::vector<double>& edges, double origin, double phase0, double eye_centre,
                   double ui, double period);

}  // namespace measure
