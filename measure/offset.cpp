// ----------------------------------------------------------------------------
// offset.cpp  slicer trim results of the offset bench
// ----------------------------------------------------------------------------
#include "offset.hpp"

#include "options.hpp"

#include <algorithm>
#include <cstdio>
#include <cmath>
#include <map>
#include <sstream>
#include <stdexcept>

namespace measure {

std::vector<SlicerTrim> read_trim_results(std::istream& in) {
    std::vector<SlicerTrim> results;
    std::map<long, std::vector<std::string>> slicers_of_seed;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream stream(line);
        std::vector<std::string> words;
        std::string word;
        while (stream >> word) words.push_back(word);
        if (words.empty() || words[0] != "result") continue;

        const std::string where = "result line " + std::to_string(number);
        if (words.size() != 12) throw std::runtime_error(where + " has " + std::to_string(words.size()) + " fields, not 12");
        SlicerTrim trim;
        trim.seed = std::lround(parse_number(words[1], where + " seed"));
        trim.slicer = words[2];
        if (trim.slicer != "even" && trim.slicer != "odd") throw std::runtime_error(where + ": unknown slicer " + trim.slicer);
        const double code = parse_number(words[3], where + " code");
        if (code < 0 || code > 63 || code != std::floor(code)) throw std::runtime_error(where + ": code " + words[3] + " is not 0 to 63");
        trim.code = static_cast<int>(code);
        trim.at_code_mv = parse_number(words[4], where + " threshold at the code");
        trim.mid_mv = parse_number(words[5], where + " threshold at code 32");
        trim.low_mv = parse_number(words[6], where + " threshold at code 0");
        trim.high_mv = parse_number(words[7], where + " threshold at code 63");
        trim.carry_mv = parse_number(words[8], where + " threshold at code 31");
        if (parse_number(words[9], where + " outside count") != 0)
            throw std::runtime_error(where + ": a threshold of seed " + words[1] + " " + trim.slicer + " lay outside its bisection window");
        const double beyond = parse_number(words[10], where + " beyond count");
        if (beyond < 0 || beyond > 2 || beyond != std::floor(beyond)) throw std::runtime_error(where + ": beyond count " + words[10] + " is not 0 to 2");
        trim.beyond = static_cast<int>(beyond);
        if (words[11] != "end") throw std::runtime_error(where + " does not end with 'end'");

        auto& seen = slicers_of_seed[trim.seed];
        if (std::find(seen.begin(), seen.end(), trim.slicer) != seen.end())
            throw std::runtime_error(where + ": seed " + words[1] + " " + trim.slicer + " is given twice");
        seen.push_back(trim.slicer);
        results.push_back(trim);
    }
    if (results.empty()) throw std::runtime_error("no result lines");
    for (const auto& [seed, seen] : slicers_of_seed)
        if (seen.size() != 2) throw std::runtime_error("seed " + std::to_string(seed) + " lacks a slicer");
    return results;
}

OffsetSummary summarise(const std::vector<SlicerTrim>& results) {
    if (results.empty()) throw std::runtime_error("summarise: no results");
    OffsetSummary summary;
    summary.reach_mv = INFINITY;
    summary.step_min_mv = INFINITY;
    summary.step_max_mv = -INFINITY;
    std::map<long, int> seeds;
    for (const auto& trim : results) {
        const double up = trim.high_mv - trim.mid_mv;
        const double down = trim.mid_mv - trim.low_mv;
        const double steps[] = {up / 31.0, down / 32.0, trim.mid_mv - trim.carry_mv};
        summary.residual_mv = std::max(summary.residual_mv, std::fabs(trim.at_code_mv));
        summary.reach_mv = std::min({summary.reach_mv, up, down});
        for (const double step : steps) {
            summary.step_max_mv = std::max(summary.step_max_mv, step);
            summary.step_min_mv = std::min(summary.step_min_mv, step);
        }
        summary.beyond += trim.beyond;
        ++seeds[trim.seed];
    }
    summary.seeds = static_cast<int>(seeds.size());
    return summary;
}

namespace {

// the even and odd results of one seed, in that order
std::pair<SlicerTrim, SlicerTrim> pair_of(const std::vector<SlicerTrim>& results, long seed) {
    const SlicerTrim* even = nullptr;
    const SlicerTrim* odd = nullptr;
    for (const auto& trim : results) {
        if (trim.seed != seed) continue;
        (trim.slicer == "even" ? even : odd) = &trim;
    }
    if (!even || !odd) throw std::runtime_error("seed " + std::to_string(seed) + " lacks a slicer");
    return {*even, *odd};
}

void write_row(std::ostream& out, long key, double even_mv, double odd_mv) {
    char row[96];
    std::snprintf(row, sizeof row, "%-6ld %10.3f %10.3f\n", key, even_mv, odd_mv);
    out << row;
}

}  // namespace

void write_slicer_table(const std::vector<SlicerTrim>& nominal, std::ostream& out) {
    if (nominal.size() != 2) throw std::runtime_error("the slicer table needs exactly one seed");
    const auto [even, odd] = pair_of(nominal, nominal.front().seed);
    if (even.beyond + odd.beyond > 0)
        out << "# codes 0 and 63: a threshold beyond its bisection window is given at the window's edge\n";
    out << "code   even_mv    odd_mv\n";
    write_row(out, 0, even.low_mv, odd.low_mv);
    write_row(out, 31, even.carry_mv, odd.carry_mv);
    write_row(out, 32, even.mid_mv, odd.mid_mv);
    write_row(out, 63, even.high_mv, odd.high_mv);
}

void write_offset_table(const std::vector<SlicerTrim>& seeds, std::ostream& out) {
    std::vector<long> keys;
    for (const auto& trim : seeds)
        if (std::find(keys.begin(), keys.end(), trim.seed) == keys.end()) keys.push_back(trim.seed);
    std::sort(keys.begin(), keys.end());
    out << "seed   even_mv    odd_mv\n";
    for (const long seed : keys) {
        const auto [even, odd] = pair_of(seeds, seed);
        write_row(out, seed, even.mid_mv, odd.mid_mv);
    }
}

}  // namespace measure
