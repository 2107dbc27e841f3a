// ----------------------------------------------------------------------------
// waveform.cpp  tables written by ngspice's wrdata
// ----------------------------------------------------------------------------
#include "waveform.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace measure {

namespace {

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field) fields.push_back(field);
    return fields;
}

double parse_number(const std::string& text, const std::string& where) {
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + text + "' is not a number");
    return value;
}

}  // namespace

const std::vector<double>& Table::scale() const {
    if (columns.empty()) throw std::runtime_error("table has no columns");
    return columns.front();
}

bool Table::has(const std::string& name) const {
    return std::find(names.begin(), names.end(), name) != names.end();
}

const std::vector<double>& Table::column(const std::string& name) const {
    const auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end()) throw std::runtime_error("table has no column '" + name + "'");
    return columns[static_cast<std::size_t>(found - names.begin())];
}

Table read_table(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open");

    Table table;
    std::string line;
    std::size_t number = 0;

    // header of names
    while (std::getline(file, line)) {
        ++number;
        table.names = split(line);
        if (!table.names.empty()) break;
    }
    if (table.names.size() < 2) throw std::runtime_error(path + ": no header with a scale and a signal");
    table.columns.assign(table.names.size(), {});

    // rows
    while (std::getline(file, line)) {
        ++number;
        const auto fields = split(line);
        if (fields.empty()) continue;
        const std::string where = path + ":" + std::to_string(number);
        if (fields.size() != table.names.size())
            throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, header has "
                                     + std::to_string(table.names.size()));
        for (std::size_t i = 0; i < fields.size(); ++i) table.columns[i].push_back(parse_number(fields[i], where));
    }
    if (table.rows() < 2) throw std::runtime_error(path + ": fewer than two rows");

    const auto& x = table.columns.front();
    for (std::size_t i = 1; i < x.size(); ++i)
        if (!(x[i] > x[i - 1]))
            throw std::runtime_error(path + ": scale does not rise at row " + std::to_string(i + 1));
    return table;
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double xq) {
    if (x.size() != y.size() || x.size() < 2) throw std::runtime_error("interpolate: bad vectors");
    if (xq < x.front() || xq > x.back()) throw std::runtime_error("interpolate: point outside the table");
    const auto upper = std::upper_bound(x.begin(), x.end(), xq);
    std::size_t i = static_cast<std::size_t>(upper - x.begin());
    if (i >= x.size()) i = x.size() - 1;
    if (i == 0) i = 1;
    const double share = (xq - x[i - 1]) / (x[i] - x[i - 1]);
    return y[i - 1] + share * (y[i] - y[i - 1]);
}

}  // namespace measure
