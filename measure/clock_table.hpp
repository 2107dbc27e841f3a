// ----------------------------------------------------------------------------
// clock_table.hpp  sampling instants and clock figures for the model
// ----------------------------------------------------------------------------
#pragma once

#include "block_runs.hpp"
#include "waveform.hpp"

#include <map>
#include <string>
#include <vector>

namespace measure {

// ----------------------------------------------------------------------------
// Edges
// ----------------------------------------------------------------------------

// First zero crossing of a clock d that starts from a balanced rest: the
// first time after `after` that it passes half its settled swing, less the
// settled delay from its zero crossing to that level. The settled swing and
// delay are taken around settled_crossing, a rising zero crossing.
double first_crossing(const std::vector<double>& time, const std::vector<double>& d, double after,
                      double settled_crossing, double period);

// Decisions of one slicer, output q, against the probe's input crossings,
// for clock edges in [from, to). The decision of an edge is read at the next
// edge, and an edge with no input crossing within half a period is skipped.
std::vector<DecisionSample> slicer_decisions(const std::vector<double>& time, const std::vector<double>& q,
                                             const std::vector<double>& clock_edges,
                                             const std::vector<double>& rising, const std::vector<double>& falling,
                                             double threshold, double period, double from, double to);

// ----------------------------------------------------------------------------
// Whole clock path
// ----------------------------------------------------------------------------

// The far tap v(ia8p) - v(ia8n) of the whole run, judged on its last rising
// zero crossing before each end: nominal supply, supply raised by
// supply_step, then lowered by supply_step.
struct WholeSetup {
    double origin = 0.0;             // rising edge of the bench clock
    double period = 200e-12;
    double nominal_end = 0.0;
    double plus_end = 0.0;
    double minus_end = 0.0;
    double supply_step = 0.0;        // V
};

struct WholePath {
    double phase = 0.0;              // tap edge after the origin, in [0, period)
    double latency = 0.0;            // the same with whole periods
    double upstream_ps_per_mv = 0.0; // positive when the delay grows as the supply falls
};

WholePath whole_path(const Table& whole, const WholeSetup& setup);

// ----------------------------------------------------------------------------
// Code sweep
// ----------------------------------------------------------------------------

// Judged even (clk) and odd (clkb) rising edges at one code.
struct CodeEdges {
    double even = 0.0;
    double odd = 0.0;
};

// Step of code c: the move of its even edge to code c + 1 (code 0 after the
// last), taken within half a period of the nominal step period / codes. A
// step at or below zero is a reversal. The duty-cycle error is the largest
// distance of an odd edge from half a period after its even edge.
struct CodeSweep {
    double step_max = 0.0;
    double step_min = 0.0;
    int reversals = 0;
    double duty_error = 0.0;
};

// The codes must be 0 to N - 1 with N at least 2.
CodeSweep code_sweep(const std::map<int, CodeEdges>& edges, double period);

// ----------------------------------------------------------------------------
// Supply ripple
// ----------------------------------------------------------------------------

// Every rising clk and clkb edge through half of v(vddrx_die) in each ripple
// window is fitted with a line and a sinusoid at ripple_hz. The sensitivity
// is the largest fitted peak to peak over the ripple's, and each code's
// jitter the larger of its two clocks. The duty-cycle error is the largest
// distance of an odd edge from half a period after the even edge before it.
// The repeat error is the mean move of the even edges of the first ripple
// window at code 0 from code0_even, the sweep's edge at code 0.
struct RippleFigures {
    double sensitivity_ps_per_mv = 0.0;
    double duty_error = 0.0;
    std::map<int, double> jitter;
    bool repeated = false;
    double repeat_error = 0.0;
};

RippleFigures ripple_figures(const Table& reduced, const std::vector<Window>& windows, double code0_even,
                             double period, double ripple_hz, double ripple_mvpp);

// ----------------------------------------------------------------------------
// Whole table
// ----------------------------------------------------------------------------

struct ClockSetup {
    WholeSetup whole;
    double spine_start = 0.0;        // start of the stepping run's spine sources
    double threshold = 0.0;          // slicer clock and output threshold, V
    double allowance = 40e-12;       // judged edge this far past its window's end
    double ripple_mvpp = 0.0;
    double ripple_hz = 510e6;
};

struct ClockTable {
    WholePath whole;
    Boundary even_boundary;
    Boundary odd_boundary;
    std::map<int, CodeEdges> edges;          // judged edges of the sweep
    std::map<int, CodeEdges> instants;       // sampling instants in [0, period), slicer delay included
    CodeSweep sweep;
    double lane_latency = 0.0;               // far-tap pins to the slicer clock at code 0
    double latency_code0 = 0.0;              // bench clock to the sampling instant at code 0
    RippleFigures ripple;
};

// The whole run, the stepping run against its own far-tap pins v(ip) -
// v(in), and the stepping run's schedule, which must start with code 0
// settling, hold each of codes 0 to 63 once in its settle and step windows,
// and end with ripple windows.
ClockTable clock_table(const Table& whole, const Table& reduced, const std::vector<Window>& windows,
                       const ClockSetup& setup);

// "code even_ps odd_ps" lines of the sampling instants
void write_instants(const std::string& path, const ClockTable& table);

// sensitivity, duty-cycle error and ripple as "name = value" lines
void write_clock_scalars(const std::string& path, const ClockTable& table, double ripple_mvpp);

}  // namespace measure
