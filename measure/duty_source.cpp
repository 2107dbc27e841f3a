// ----------------------------------------------------------------------------
// duty_source.cpp  duty-cycle error for the model, nominal or mismatch
// ----------------------------------------------------------------------------
#include "duty_source.hpp"

#include "options.hpp"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace measure {

namespace {

std::vector<std::string> fields(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

}  // namespace

std::optional<double> mismatch_duty_error(const std::string& path, const std::string& corner) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open");

    // column header
    std::vector<std::string> columns;
    std::string line;
    std::size_t number = 0;
    std::optional<double> found;
    while (std::getline(file, line)) {
        ++number;
        const auto words = fields(line);
        if (words.empty()) continue;
        const std::string where = path + ":" + std::to_string(number);
        if (words.front() == "#") {
            if (words.size() > 1 && words[1] == "corner") columns.assign(words.begin() + 1, words.end());
            continue;
        }
        if (words.front()[0] == '#') continue;
        if (columns.empty()) throw std::runtime_error(where + ": row before the '# corner ...' column header");
        if (words.size() != columns.size())
            throw std::runtime_error(where + ": " + std::to_string(words.size()) + " columns, header names "
                                     + std::to_string(columns.size()));
        if (words.front() != corner) continue;
        if (found) throw std::runtime_error(where + ": second row for corner " + corner);

        // duty column of this corner
        std::size_t column = 0;
        while (column < columns.size() && columns[column] != "duty_error_ps") ++column;
        if (column == columns.size()) throw std::runtime_error(path + ": no duty_error_ps column");
        const double value = parse_number(words[column], where + " duty_error_ps");
        if (!std::isfinite(value) || value < 0.0)
            throw std::runtime_error(where + ": duty_error_ps must be a finite figure of at least 0");
        found = value;
    }
    return found;
}

DutyChoice choose_duty_error(double nominal_ps, const std::optional<double>& mismatch_ps) {
    if (!std::isfinite(nominal_ps) || nominal_ps < 0.0)
        throw std::runtime_error("nominal duty-cycle error must be a finite figure of at least 0");
    if (!mismatch_ps || *mismatch_ps <= nominal_ps) return {nominal_ps, false};
    return {*mismatch_ps, true};
}

}  // namespace measure
