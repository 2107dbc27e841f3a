// ----------------------------------------------------------------------------
// block_runs.hpp  model inputs from the short block runs
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace measure {

// ----------------------------------------------------------------------------
// Periodic sources
// ----------------------------------------------------------------------------

// v(t) = mean + sum of amplitude * cos(order * 2 pi t / period + phase), with
// t counted from the start of the captured period.
struct Harmonic {
    int order = 0;
    double amplitude = 0.0;
    double phase = 0.0;      // radians
};

struct PeriodicSeries {
    double period = 0.0;
    double mean = 0.0;
    std::vector<Harmonic> harmonics;
};

// One period of v from `from`, as its mean and first `harmonics` harmonics.
PeriodicSeries periodic_series(const std::vector<double>& time, const std::vector<double>& v, double from,
                               double period, int harmonics);

double series_value(const PeriodicSeries& series, double t);

// ----------------------------------------------------------------------------
// Code schedule of the stepping run
// ----------------------------------------------------------------------------

// A stretch of the run at one code. The judged edges of a settle or step
// window are the last ones before it ends (plus the judging allowance), and
// a ripple window judges every edge inside it.
struct Window {
    std::string kind;        // settle, step, ripple_settle, ripple
    int code = 0;
    double start = 0.0;
    double end = 0.0;
};

struct ScheduleSetup {
    double period = 200e-12;
    int codes = 64;
    double settle = 1.6e-9;          // least time at code 0 before the first step
    double even_phase = 0.0;         // expected phase of the rising clk edges, against t = 0
    double lead = 40e-12;            // a judged rising clk edge this long before its window ends
    int step_periods = 2;            // periods at each code
    int long_periods = 5;            // periods at a long code and at the repeat of code 0
    std::vector<int> long_codes;
    std::vector<int> ripple_codes;       // held with the supply ripple on, after the sweep
    double ripple_period = 1 / 510e6;
    double ripple_lead = 1.5e-9;         // first ripple code, before its window
    double ripple_delay = 100e-12;       // ripple start after the first ripple code's change
    double ripple_settle = 1.0e-9;       // after each later code change with the ripple on
};

// Code 0 until the settle time, then every code once. Each settle and step
// window lasts whole periods plus the phase advance of its code change, so
// the rising clk edges keep the same place in their windows throughout.
// The supply ripple then starts shortly after the change to the first ripple
// code, and each ripple code is judged over one ripple period after its
// settling.
std::vector<Window> code_schedule(const ScheduleSetup& setup);

std::vector<Window> read_windows(const std::string& path);
void write_windows(const std::string& path, const std::vector<Window>& windows);

// The last edge in (from, to]; throws when there is none.
double last_edge(const std::vector<double>& edges, double from, double to);

// ----------------------------------------------------------------------------
// Slicer sampling instant
// ----------------------------------------------------------------------------

// offset: input crossing time minus clock edge time. before: the decision
// shows the input's new sign, so the crossing came before the sampling instant.
struct DecisionSample {
    double offset = 0.0;
    bool before = false;
};

struct Boundary {
    double at = 0.0;                 // sampling instant after the clock edge
    double gap = 0.0;                // span between the closest samples either side
    std::size_t misplaced = 0;
    std::size_t samples = 0;
};

// The offset that best splits the samples into crossings before and after
// the sampling instant; both kinds must be present.
Boundary decision_boundary(std::vector<DecisionSample> samples);

// ----------------------------------------------------------------------------
// Pulses and steps
// ----------------------------------------------------------------------------

// v(t_ref + tau) less the baseline for tau from -before to after by step. The
// baseline is the period of v that starts at baseline_from, repeated.
std::vector<std::pair<double, double>> pulse_response(const std::vector<double>& time,
                                                      const std::vector<double>& v, double baseline_from,
                                                      double baseline_period, double t_ref, double before,
                                                      double after, double step);

// Mean of v over [from, to], by trapezoids.
double window_mean(const std::vector<double>& time, const std::vector<double>& v, double from, double to);

// (y(t_step + tau) - y0) / (y_end - y0) for tau from -before to after by step,
// where y0 is the mean over the `before` ahead of the step and y_end the mean
// over the last tenth of the span.
std::vector<std::pair<double, double>> normalised_step(const std::vector<double>& time,
                                                       const std::vector<double>& y, double t_step,
                                                       double before, double after, double step);

// The latency closest to `estimate` that equals `phase` modulo the period.
double unwrap_latency(double phase, double estimate, double period);

}  // namespace measure
