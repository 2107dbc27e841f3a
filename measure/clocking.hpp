// ----------------------------------------------------------------------------
// clocking.hpp  clock phases, period capture and phase choice
// ----------------------------------------------------------------------------
#pragma once

#include <map>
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

// Sampling-edge times of the measured codes, from "edge CODE TIME" lines.
// Code 0, the reference, must be among them, and no code may appear twice.
std::map<int, double> read_edges(const std::string& path, int codes);

// Error of each measured code, and the best of them: the edge of code c lies
// at origin + phase0 + (edge[c] - edge[0]) modulo the clock period, and the
// eye of bit k is centred at eye_centre + k * ui. The next code to try is the
// best one moved by its error over the nominal step per code.
struct Choice {
    int code = 0;
    double error = 0.0;      // sampling edge minus eye centre, wrapped into one UI
    int next = 0;
    std::map<int, double> errors;
};
Choice choose_code(const std::map<int, double>& edges, double origin, double phase0, double eye_centre,
                   double ui, double period, double step, int codes);

}  // namespace measure
