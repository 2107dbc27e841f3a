// ----------------------------------------------------------------------------
// energy.cpp  supply power and energy per bit
// ----------------------------------------------------------------------------
#include "energy.hpp"
#include "options.hpp"
#include "waveform.hpp"

#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace {

struct Reading {
    std::string name;
    double power;
};

}  // namespace

int main(int argc, char** argv) {
    return measure::run_tool("energy", [&] {
        const measure::Options options(argc, argv, {"wave", "supply", "meter", "from", "to", "bitrate"});
        const auto table = measure::read_table(options.text("wave"));
        const double from = options.number("from");
        const double to = options.number("to");
        const double bit_rate = options.number("bitrate");

        // Supplies by source current, then by meter current. A share below 1
        // counts part of a supply, such as a sixteenth of the shared clock path.
        std::vector<std::pair<std::string, bool>> specs;
        for (const auto& text : options.texts("supply")) specs.emplace_back(text, true);
        for (const auto& text : options.texts("meter")) specs.emplace_back(text, false);
        if (specs.empty()) throw std::runtime_error("no --supply or --meter given");

        std::vector<Reading> readings;
        std::set<std::string> names;
        double total = 0.0;
        for (const auto& [text, is_source] : specs) {
            const auto fields = measure::split_list(text, ':');
            if (fields.size() < 3 || fields.size() > 4 || fields[0].empty() || fields[1].empty() || fields[2].empty())
                throw std::runtime_error("'" + text + "' is not NAME:VOLTAGE:CURRENT[:SHARE]");
            if (!names.insert(fields[0]).second) throw std::runtime_error("supply " + fields[0] + " is given twice");
            const double share = fields.size() == 4 ? measure::parse_number(fields[3], "share of " + fields[0]) : 1.0;
            if (!(share > 0.0 && share <= 1.0)) throw std::runtime_error("share of " + fields[0] + " must lie in (0, 1]");

            const auto& voltage = table.column(fields[1]);
            const auto& current = table.column(fields[2]);
            const double power = share * (is_source ? measure::supply_power(table.scale(), voltage, current, from, to)
                                                    : measure::meter_power(table.scale(), voltage, current, from, to));
            readings.push_back({fields[0], power});
            total += power;
        }

        // A negative reading means a meter given as --supply or the other way
        // round, and it would pull energy_pj down, so it is an error.
        for (const auto& reading : readings)
            if (reading.power < 0.0)
                throw std::runtime_error(reading.name + " reads " + std::to_string(reading.power * 1e3)
                                         + " mW; give a source's current with --supply and a meter's with --meter");
        const double energy = measure::energy_per_bit(total, bit_rate);

        for (const auto& reading : readings)
            measure::print_figure("power_" + reading.name + "_mw", reading.power * 1e3);
        measure::print_figure("power_total_mw", total * 1e3);
        measure::print_figure("energy_pj", energy * 1e12);
    });
}
