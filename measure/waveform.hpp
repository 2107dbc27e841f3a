// ----------------------------------------------------------------------------
// waveform.hpp  tables written by ngspice's wrdata
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace measure {

// A table as ngspice writes it with wr_singlescale and wr_vecnames set: one
// header line of names, then one row a point. Column 0 is the scale (time or
// frequency).
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    std::size_t rows() const { return columns.empty() ? 0 : columns.front().size(); }
    const std::vector<double>& scale() const;
    const std::vector<double>& column(const std::string& name) const;
    bool has(const std::string& name) const;
};

// Throws std::runtime_error on a missing or empty file, a short or ragged row,
// a field that is not a number, or a scale that does not rise.
Table read_table(const std::string& path);

// Linear interpolation of y(x) at xq on a rising x; throws outside the range.
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double xq);

}  // namespace measure
