// ----------------------------------------------------------------------------
// inputs.cpp  block results of one corner for the model
// ----------------------------------------------------------------------------
#include "inputs.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace model {

namespace {

std::runtime_error garbled(const std::string& path, std::size_t line, const std::string& what) {
    return std::runtime_error(path + ":" + std::to_string(line) + ": " + what);
}

std::runtime_error bad_file(const std::string& path, const std::string& what) {
    return std::runtime_error(path + ": " + what);
}

bool parse_double(const std::string& text, double& value) {
    errno = 0;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return !text.empty() && end != text.c_str() && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

bool is_blank_or_comment(const std::string& line) {
    const auto first = line.find_first_not_of(" \t\r");
    return first == std::string::npos || line[first] == '#';
}

std::ifstream open(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw bad_file(path, "cannot be read");
    return in;
}

bool is_code(double value, int codes) {
    return value == std::floor(value) && value >= 0 && value < codes;
}

void check_rising(const std::string& path, const std::vector<double>& x, const std::string& name) {
    for (std::size_t i = 1; i < x.size(); ++i)
        if (!(x[i] > x[i - 1])) throw bad_file(path, name + " does not rise at row " + std::to_string(i + 1));
}

Curve curve_of(const std::vector<std::vector<double>>& rows, std::size_t x, std::size_t y) {
    Curve curve;
    for (const auto& row : rows) {
        curve.x.push_back(row[x]);
        curve.y.push_back(row[y]);
    }
    return curve;
}

// ----------------------------------------------------------------------------
// One file each
// ----------------------------------------------------------------------------

PulseResponses read_pulses(const std::string& path) {
    const auto rows = read_columns(path, {"t_ps", "victim_mv", "left_mv", "right_mv"});
    PulseResponses pulses;
    for (const auto& row : rows) {
        pulses.time_ps.push_back(row[0]);
        pulses.victim_mv.push_back(row[1]);
        pulses.left_mv.push_back(row[2]);
        pulses.right_mv.push_back(row[3]);
    }
    const auto& t = pulses.time_ps;
    check_rising(path, t, "t_ps");
    if (t.front() > -100 || t.back() < 1500)
        throw bad_file(path, "t_ps must span at least -100 to 1500 ps");
    for (std::size_t i = 1; i < t.size(); ++i)
        if (t[i] - t[i - 1] > 2.0 + 1e-9) throw bad_file(path, "time step above 2 ps at row " + std::to_string(i + 1));
    return pulses;
}

Levels read_levels(const std::string& path) {
    const auto keys = read_keys(path, {"zeros_mv", "idle_mv", "supply_gain", "supply_phase_deg"});
    Levels levels;
    levels.zeros_mv = keys.at("zeros_mv");
    levels.idle_mv = keys.at("idle_mv");
    levels.supply_gain = keys.at("supply_gain");
    levels.supply_phase_deg = keys.at("supply_phase_deg");
    if (levels.supply_gain < 0) throw bad_file(path, "supply_gain is a magnitude and must not be negative");
    return levels;
}

Curve read_preamp_dc(const std::string& path) {
    const auto curve = curve_of(read_columns(path, {"vin_mv", "vout_mv"}), 0, 1);
    check_rising(path, curve.x, "vin_mv");
    if (curve.x.front() > -300 || curve.x.back() < 300) throw bad_file(path, "vin_mv must span -300 to +300 mV");
    return curve;
}

Curve read_preamp_step(const std::string& path) {
    auto curve = curve_of(read_columns(path, {"t_ps", "response"}), 0, 1);
    if (curve.x.size() < 2) throw bad_file(path, "needs at least two rows");
    check_rising(path, curve.x, "t_ps");
    if (curve.x.front() < 0) throw bad_file(path, "t_ps starts before the input step");
    const double end = curve.y.back();
    if (std::fabs(end - 1.0) > 0.05) throw bad_file(path, "response ends at " + std::to_string(end) + ", not 1");

    // exact unit DC gain, so that the DC transfer alone sets the levels
    for (auto& value : curve.y) value /= end;
    return curve;
}

ClockTable read_clock(const std::string& path) {
    const auto rows = read_columns(path, {"code", "even_ps", "odd_ps"});
    ClockTable clock;
    clock.even_ps.assign(pi_codes, NAN);
    clock.odd_ps.assign(pi_codes, NAN);
    for (const auto& row : rows) {
        if (!is_code(row[0], pi_codes)) throw bad_file(path, "code " + std::to_string(row[0]) + " is not 0..63");
        const auto code = static_cast<std::size_t>(row[0]);
        if (!std::isnan(clock.even_ps[code])) throw bad_file(path, "code " + std::to_string(code) + " is repeated");
        for (const double value : {row[1], row[2]})
            if (value < 0 || value >= 200)
                throw bad_file(path, "instant " + std::to_string(value) + " ps is outside [0, 200)");
        clock.even_ps[code] = row[1];
        clock.odd_ps[code] = row[2];
    }
    for (int code = 0; code < pi_codes; ++code)
        if (std::isnan(clock.even_ps[static_cast<std::size_t>(code)]))
            throw bad_file(path, "code " + std::to_string(code) + " is missing");
    return clock;
}

ClockScalars read_clock_scalars(const std::string& path) {
    const auto keys = read_keys(path, {"sensitivity_ps_per_mv", "duty_error_ps", "ripple_mvpp"});
    ClockScalars scalars;
    scalars.sensitivity_ps_per_mv = keys.at("sensitivity_ps_per_mv");
    scalars.duty_error_ps = keys.at("duty_error_ps");
    scalars.ripple_mvpp = keys.at("ripple_mvpp");
    if (scalars.sensitivity_ps_per_mv < 0 || scalars.ripple_mvpp < 0)
        throw bad_file(path, "sensitivity_ps_per_mv and ripple_mvpp must not be negative");
    return scalars;
}

SlicerTrim read_slicer(const std::string& path) {
    const auto rows = read_columns(path, {"code", "even_mv", "odd_mv"});
    SlicerTrim trim;
    trim.even_mv = curve_of(rows, 0, 1);
    trim.odd_mv = curve_of(rows, 0, 2);
    check_rising(path, trim.even_mv.x, "code");
    for (const double code : trim.even_mv.x)
        if (!is_code(code, trim_codes)) throw bad_file(path, "code " + std::to_string(code) + " is not 0..63");
    for (const double needed : {0.0, 32.0, 63.0})
        if (std::find(trim.even_mv.x.begin(), trim.even_mv.x.end(), needed) == trim.even_mv.x.end())
            throw bad_file(path, "code " + std::to_string(static_cast<int>(needed)) + " is missing");
    return trim;
}

std::vector<SlicerOffset> read_offsets(const std::string& path) {
    const auto rows = read_columns(path, {"seed", "even_mv", "odd_mv"});
    if (rows.empty()) throw bad_file(path, "holds no seed");
    std::vector<SlicerOffset> offsets;
    for (const auto& row : rows) {
        if (row[0] != std::floor(row[0])) throw bad_file(path, "seed " + std::to_string(row[0]) + " is not whole");
        offsets.push_back({static_cast<long>(row[0]), row[1], row[2]});
    }
    return offsets;
}

}  // namespace

// ----------------------------------------------------------------------------
// Curves
// ----------------------------------------------------------------------------

double Curve::at(double xq) const {
    if (x.empty()) throw std::logic_error("curve: no points");
    if (xq <= x.front()) return y.front();
    if (xq >= x.back()) return y.back();
    const auto upper = std::upper_bound(x.begin(), x.end(), xq);
    const auto i = static_cast<std::size_t>(upper - x.begin());
    const double fraction = (xq - x[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + fraction * (y[i] - y[i - 1]);
}

// ----------------------------------------------------------------------------
// Text files
// ----------------------------------------------------------------------------

std::vector<std::vector<double>> read_columns(const std::string& path, const std::vector<std::string>& names) {
    auto in = open(path);
    std::vector<std::vector<double>> rows;
    std::string line;
    std::size_t number = 0;
    bool first = true;
    while (std::getline(in, line)) {
        ++number;
        if (is_blank_or_comment(line)) continue;
        std::istringstream fields(line);
        std::vector<std::string> words;
        std::string word;
        while (fields >> word) words.push_back(word);
        const bool header = first && words == names;
        first = false;
        if (header) continue;

        std::vector<double> row;
        for (const auto& field : words) {
            double value = 0;
            if (!parse_double(field, value)) throw garbled(path, number, "'" + field + "' is not a number");
            row.push_back(value);
        }
        if (row.size() != names.size())
            throw garbled(path, number, std::to_string(row.size()) + " columns, expected " + std::to_string(names.size()));
        rows.push_back(row);
    }
    if (rows.empty()) throw bad_file(path, "holds no data rows");
    return rows;
}

std::map<std::string, double> read_keys(const std::string& path, const std::vector<std::string>& required) {
    auto in = open(path);
    std::map<std::string, double> keys;
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (is_blank_or_comment(line)) continue;
        std::istringstream fields(line);
        std::string key;
        std::string equals;
        std::string text;
        std::string extra;
        if (!(fields >> key >> equals >> text) || equals != "=" || (fields >> extra))
            throw garbled(path, number, "expected 'key = value'");
        double value = 0;
        if (!parse_double(text, value)) throw garbled(path, number, "'" + text + "' is not a number");
        if (!keys.emplace(key, value).second) throw garbled(path, number, "key " + key + " is repeated");
    }
    for (const auto& key : required)
        if (!keys.count(key)) throw bad_file(path, "key " + key + " is missing");
    return keys;
}

CornerInputs load_corner(const std::string& folder) {
    const auto file = [&](const char* name) { return folder + "/" + name; };
    CornerInputs inputs;
    inputs.folder = folder;
    inputs.pulses = read_pulses(file("pulses.txt"));
    inputs.levels = read_levels(file("levels.txt"));
    inputs.preamp_dc = read_preamp_dc(file("preamp_dc.txt"));
    inputs.preamp_step = read_preamp_step(file("preamp_step.txt"));
    inputs.clock = read_clock(file("clock.txt"));
    inputs.clock_scalars = read_clock_scalars(file("clock_scalars.txt"));
    inputs.slicer = read_slicer(file("slicer.txt"));
    inputs.offsets = read_offsets(file("offsets.txt"));
    return inputs;
}

}  // namespace model
