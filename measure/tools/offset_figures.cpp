// ----------------------------------------------------------------------------
// offset_figures.cpp  offset bench figures and model input tables
// ----------------------------------------------------------------------------
#include "mismatch.hpp"
#include "offset.hpp"
#include "options.hpp"

#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace {

std::vector<measure::SlicerTrim> read_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    return measure::read_trim_results(in);
}

std::vector<measure::SlicerTrim> read_all(const std::vector<std::string>& paths) {
    if (paths.empty()) throw std::runtime_error("option --results is missing");
    std::vector<measure::SlicerTrim> all;
    for (const auto& path : paths) {
        const auto part = read_file(path);
        all.insert(all.end(), part.begin(), part.end());
    }
    return all;
}

void write_file(const std::string& path, const std::string& generator, void (*writer)(const std::vector<measure::SlicerTrim>&, std::ostream&),
                const std::vector<measure::SlicerTrim>& results) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    out << "# " << generator << "\n";
    writer(results, out);
    if (!out) throw std::runtime_error("cannot write " + path);
}

// threshold sigma at one fin of the shifts in the seeds' alter scripts
double applied_sigma_mv(const measure::Options& options) {
    std::ifstream netlist_file(options.text("netlist"));
    if (!netlist_file) throw std::runtime_error("cannot read " + options.text("netlist"));
    std::stringstream netlist;
    netlist << netlist_file.rdbuf();
    const auto devices = measure::transistors_of(netlist.str(), options.text("cell"));

    std::vector<std::vector<measure::AlteredShift>> seeds;
    for (const auto& path : options.texts("alters")) {
        std::ifstream in(path);
        if (!in) throw std::runtime_error("cannot read " + path);
        try {
            seeds.push_back(measure::read_alters(in));
        } catch (const std::exception& error) {
            throw std::runtime_error(path + ": " + error.what());
        }
    }
    return measure::applied_sigma(seeds, devices, options.texts("instance")) * 1e3;
}

}  // namespace

int main(int argc, char** argv) {
    return measure::run_tool("offset_figures", [&] {
        const measure::Options options(argc, argv, {"results", "nominal", "alters", "netlist", "cell", "instance",
                                                    "slicer-txt", "offsets-txt", "generator"});
        const auto results = read_all(options.texts("results"));

        // model inputs
        if (options.has("offsets-txt") || options.has("slicer-txt")) {
            const std::string generator = options.text("generator");
            write_file(options.text("offsets-txt"), generator, measure::write_offset_table, results);
            write_file(options.text("slicer-txt"), generator, measure::write_slicer_table, read_file(options.text("nominal")));
            return;
        }

        // bench figures, with the table of seeds
        std::printf("# seed slicer code at_code_mv mid_mv low_mv high_mv carry_mv\n");
        for (const auto& trim : results)
            std::printf("# %4ld %-4s %2d %8.3f %8.3f %8.3f %8.3f %8.3f\n", trim.seed, trim.slicer.c_str(), trim.code,
                        trim.at_code_mv, trim.mid_mv, trim.low_mv, trim.high_mv, trim.carry_mv);
        const auto summary = measure::summarise(results);
        measure::print_figure("residual_mv", summary.residual_mv);
        measure::print_figure("trim_reach_mv", summary.reach_mv);
        measure::print_figure("step_max_mv", summary.step_max_mv);
        measure::print_figure("step_min_mv", summary.step_min_mv);
        measure::print_figure("seeds", summary.seeds);
        measure::print_figure("reach_beyond_window", summary.beyond);
        if (options.texts("alters").size() != static_cast<std::size_t>(summary.seeds))
            throw std::runtime_error(std::to_string(options.texts("alters").size()) + " alter scripts for "
                                     + std::to_string(summary.seeds) + " seeds");
        measure::print_figure("vth_sigma_mv", applied_sigma_mv(options));
    });
}
