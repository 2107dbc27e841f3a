// ----------------------------------------------------------------------------
// mismatch.cpp  seeded threshold offsets for the transistors of a cell
// ----------------------------------------------------------------------------
#include "mismatch.hpp"

#include "options.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace measure {

namespace {

using Parameters = std::map<std::string, std::string>;

struct Subcircuit {
    Parameters defaults;
    std::vector<std::vector<std::string>> cards;
};

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> words_of(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

// cards with continuations joined, comments and inline remarks removed
std::vector<std::vector<std::string>> cards_of(const std::string& netlist) {
    std::vector<std::string> lines;
    std::istringstream stream(netlist);
    std::string line;
    while (std::getline(stream, line)) {
        const auto remark = line.find('$');
        if (remark != std::string::npos) line.erase(remark);
        const auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '*') continue;
        line = line.substr(first);
        if (line[0] == '+') {
            if (lines.empty()) throw std::runtime_error("netlist starts with a continuation line");
            lines.back() += " " + line.substr(1);
        } else {
            lines.push_back(line);
        }
    }
    std::vector<std::vector<std::string>> cards;
    for (const auto& joined : lines) cards.push_back(words_of(lower(joined)));
    return cards;
}

std::map<std::string, Subcircuit> subcircuits_of(const std::string& netlist) {
    std::map<std::string, Subcircuit> found;
    Subcircuit* open = nullptr;
    for (const auto& card : cards_of(netlist)) {
        if (card[0] == ".subckt") {
            if (card.size() < 2) throw std::runtime_error(".subckt without a name");
            open = &found[card[1]];
            for (std::size_t i = 2; i < card.size(); ++i) {
                const auto equals = card[i].find('=');
                if (equals != std::string::npos) open->defaults[card[i].substr(0, equals)] = card[i].substr(equals + 1);
            }
        } else if (card[0] == ".ends") {
            open = nullptr;
        } else if (open) {
            open->cards.push_back(card);
        }
    }
    return found;
}

Parameters assignments(const std::vector<std::string>& card) {
    Parameters given;
    for (const auto& word : card) {
        const auto equals = word.find('=');
        if (equals != std::string::npos) given[word.substr(0, equals)] = word.substr(equals + 1);
    }
    return given;
}

// a size as a number, {name} or a product such as {40*scale}
double size_of(const std::string& text, const Parameters& scope, const std::string& what) {
    if (text.size() > 2 && text.front() == '{' && text.back() == '}') {
        double product = 1;
        for (const auto& factor : split_list(text.substr(1, text.size() - 2), '*')) {
            const auto found = scope.find(factor);
            if (found != scope.end())
                product *= size_of(found->second, scope, what);
            else if (!factor.empty() && (std::isdigit(static_cast<unsigned char>(factor[0])) || factor[0] == '.'))
                product *= parse_number(factor, what);
            else
                throw std::runtime_error(what + ": no parameter for " + factor + " in " + text);
        }
        if (!(product > 0)) throw std::runtime_error(what + ": size " + text + " is not positive");
        return product;
    }
    const double value = parse_number(text, what);
    if (!(value > 0)) throw std::runtime_error(what + ": size " + text + " is not positive");
    return value;
}

void collect(const std::map<std::string, Subcircuit>& cells, const std::string& cell, const Parameters& overrides,
             const std::string& prefix, int depth, std::vector<Transistor>& out) {
    if (depth > 20) throw std::runtime_error("subcircuits nest more than 20 deep at " + cell);
    const auto found = cells.find(cell);
    if (found == cells.end()) throw std::runtime_error("no subcircuit " + cell + " in the netlist");
    Parameters scope = found->second.defaults;
    for (const auto& [name, value] : overrides) scope[name] = value;

    for (const auto& card : found->second.cards) {
        const char kind = card[0][0];
        if (kind == 'n') {
            const auto given = assignments(card);
            const auto nfin = given.find("nfin");
            if (nfin == given.end()) throw std::runtime_error("device " + prefix + card[0] + " has no nfin");
            double fins = size_of(nfin->second, scope, prefix + card[0]);
            const auto multiplier = given.find("m");
            if (multiplier != given.end()) fins *= size_of(multiplier->second, scope, prefix + card[0]);
            out.push_back({prefix + card[0], fins});
        } else if (kind == 'm') {
            throw std::runtime_error("device " + prefix + card[0] + " is not an OSDI instance (no N prefix)");
        } else if (kind == 'x') {
            std::string child;
            for (std::size_t i = 1; i < card.size(); ++i)
                if (card[i].find('=') == std::string::npos) child = card[i];
            if (child.empty()) throw std::runtime_error("instance " + prefix + card[0] + " names no subcircuit");
            Parameters given;
            for (const auto& [name, value] : assignments(card)) {
                const bool braced = value.size() > 2 && value.front() == '{';
                given[name] = braced && scope.count(value.substr(1, value.size() - 2))
                                  ? scope.at(value.substr(1, value.size() - 2))
                                  : value;
            }
            collect(cells, child, given, prefix + card[0] + ".", depth + 1, out);
        }
    }
}

std::uint64_t splitmix64(std::uint64_t& state) {
    std::uint64_t z = (state += 0x9e3779b97f4a7c15ULL);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return z ^ (z >> 31);
}

// uniform in (0, 1), never 0
double uniform(std::uint64_t& state) {
    return (static_cast<double>(splitmix64(state) >> 11) + 0.5) / 9007199254740992.0;
}

}  // namespace

std::vector<Transistor> transistors_of(const std::string& netlist, const std::string& cell) {
    std::vector<Transistor> found;
    collect(subcircuits_of(netlist), lower(cell), {}, "", 0, found);
    if (found.empty()) throw std::runtime_error("subcircuit " + cell + " holds no transistor");
    return found;
}

double standard_normal(std::uint64_t seed, std::uint64_t index) {
    // each seed starts its own splitmix64 stream, and each number takes two
    // consecutive draws of it
    std::uint64_t state = seed;
    state = splitmix64(state) + 2 * index * 0x9e3779b97f4a7c15ULL;
    const double u1 = uniform(state);
    const double u2 = uniform(state);
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * M_PI * u2);
}

double threshold_shift(double sigma_one_fin, double fins, std::uint64_t seed, std::uint64_t index) {
    if (!(fins > 0)) throw std::runtime_error("threshold_shift: fins must be positive");
    return sigma_one_fin / std::sqrt(fins) * standard_normal(seed, index);
}

// ----------------------------------------------------------------------------
// Shifts as written
// ----------------------------------------------------------------------------

std::vector<AlteredShift> read_alters(std::istream& in) {
    std::vector<AlteredShift> shifts;
    std::string line;
    while (std::getline(in, line)) {
        const auto words = words_of(line);
        if (words.empty() || words[0][0] == '*') continue;
        const std::string prefix = "@n.";
        const std::string suffix = "[delvtrand]";
        const std::string target = words.size() == 4 ? lower(words[1]) : std::string();
        const bool shaped = words.size() == 4 && lower(words[0]) == "alter" && words[2] == "="
                            && target.size() > prefix.size() + suffix.size() && target.compare(0, 3, prefix) == 0
                            && target.compare(target.size() - suffix.size(), suffix.size(), suffix) == 0;
        if (!shaped) throw std::runtime_error("garbled alter line '" + line + "'");
        const std::string name = target.substr(prefix.size(), target.size() - prefix.size() - suffix.size());
        const auto dot = name.find('.');
        if (dot == std::string::npos || dot == 0 || dot + 1 == name.size())
            throw std::runtime_error("alter line '" + line + "' names no instance and device");
        shifts.push_back({name.substr(0, dot), name.substr(dot + 1), parse_number(words[3], "alter value")});
    }
    if (shifts.empty()) throw std::runtime_error("no alter line");
    return shifts;
}

double applied_sigma(const std::vector<std::vector<AlteredShift>>& seeds, const std::vector<Transistor>& devices,
                     const std::vector<std::string>& instances) {
    if (seeds.empty()) throw std::runtime_error("applied_sigma: no seeds");
    std::map<std::string, double> fins;
    for (const auto& device : devices) fins[lower(device.path)] = device.fins;

    std::vector<double> values;
    for (std::size_t seed = 0; seed < seeds.size(); ++seed) {
        std::set<std::pair<std::string, std::string>> seen;
        for (const auto& shift : seeds[seed]) {
            const auto found = fins.find(shift.path);
            if (found == fins.end()) throw std::runtime_error("alter of an unknown device " + shift.path);
            if (std::none_of(instances.begin(), instances.end(),
                             [&](const std::string& instance) { return lower(instance) == shift.instance; }))
                throw std::runtime_error("alter under an unknown instance " + shift.instance);
            if (!seen.insert({shift.instance, shift.path}).second)
                throw std::runtime_error("device " + shift.instance + "." + shift.path + " altered twice");
            values.push_back(shift.shift * std::sqrt(found->second));
        }
        if (seen.size() != fins.size() * instances.size())
            throw std::runtime_error("seed file " + std::to_string(seed + 1) + " alters " + std::to_string(seen.size())
                                     + " of " + std::to_string(fins.size() * instances.size()) + " devices");
    }
    if (values.size() < 2) throw std::runtime_error("applied_sigma: fewer than two shifts");

    double mean = 0;
    for (const double value : values) mean += value;
    mean /= static_cast<double>(values.size());
    double squares = 0;
    for (const double value : values) squares += (value - mean) * (value - mean);
    return std::sqrt(squares / static_cast<double>(values.size() - 1));
}

}  // namespace measure
