// ----------------------------------------------------------------------------
// inputs.hpp  block results of one corner for the model
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace model {

// y(x) on a rising x, linear between points and held at the end values
struct Curve {
    std::vector<double> x;
    std::vector<double> y;

    double at(double xq) const;
};

struct PulseResponses {
    std::vector<double> time_ps;
    std::vector<double> victim_mv;
    std::vector<double> left_mv;
    std::vector<double> right_mv;
};

struct Levels {
    double zeros_mv = 0;
    double idle_mv = 0;
    double supply_gain = 0;
    double supply_phase_deg = 0;
};

struct ClockTable {
    std::vector<double> even_ps;  // one entry a code, 0..63
    std::vector<double> odd_ps;
};

struct ClockScalars {
    double sensitivity_ps_per_mv = 0;
    double duty_error_ps = 0;
    double ripple_mvpp = 0;
};

struct SlicerTrim {
    Curve even_mv;  // threshold against trim code
    Curve odd_mv;
};

struct SlicerOffset {
    long seed = 0;
    double even_mv = 0;
    double odd_mv = 0;
};

struct CornerInputs {
    std::string folder;
    PulseResponses pulses;
    Levels levels;
    Curve preamp_dc;    // vin_mv to vout_mv
    Curve preamp_step;  // t_ps to normalised response
    ClockTable clock;
    ClockScalars clock_scalars;
    SlicerTrim slicer;
    std::vector<SlicerOffset> offsets;
};

constexpr int pi_codes = 64;
constexpr int trim_codes = 64;

// Throws std::runtime_error on a missing or garbled file or value.
CornerInputs load_corner(const std::string& folder);

// ----------------------------------------------------------------------------
// Text files
// ----------------------------------------------------------------------------

// Rows of numbers, one a column name; '#' starts a comment line. A first
// line holding exactly the column names is taken as a header.
std::vector<std::vector<double>> read_columns(const std::string& path, const std::vector<std::string>& names);

// "key = value" lines; every key in `required` must be present once.
std::map<std::string, double> read_keys(const std::string& path, const std::vector<std::string>& required);

}  // namespace model
