// ----------------------------------------------------------------------------
// preamp_table.cpp  preamp DC transfer and normalised step response
// ----------------------------------------------------------------------------
#include "block_runs.hpp"
#include "options.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

int main(int argc, char** argv) {
    return measure::run_tool("preamp_table", [&] {
        const measure::Options options(argc, argv, {"dc", "step", "step-at", "dc-out", "step-out"});

        // ----------------------------------------------------------------------------
        // DC transfer
        // ----------------------------------------------------------------------------
        // The sweep's own scale is the source value; the table is written
        // against the measured (pad - ref), which must rise.
        const auto dc = measure::read_table(options.text("dc"));
        const auto& pad = dc.column("v(rxpad)");
        const auto& ref = dc.column("v(ref)");
        const auto& outp = dc.column("v(prep)");
        const auto& outn = dc.column("v(pren)");
        std::vector<double> input(pad.size());
        std::vector<double> output(pad.size());
        for (std::size_t i = 0; i < pad.size(); ++i) {
            input[i] = pad[i] - ref[i];
            output[i] = outp[i] - outn[i];
            if (i && !(input[i] > input[i - 1])) throw std::runtime_error("(pad - ref) does not rise along the sweep");
        }
        if (input.front() > -0.3 || input.back() < 0.3)
            throw std::runtime_error("the sweep does not cover -300 to +300 mV");

        std::ofstream dc_out(options.text("dc-out"));
        if (!dc_out) throw std::runtime_error("cannot write " + options.text("dc-out"));
        dc_out << "# preamp DC transfer, both slicers as load\n";
        dc_out << "# vin_mv vout_mv\n";
        for (std::size_t i = 0; i < input.size(); ++i) {
            char line[64];
            std::snprintf(line, sizeof line, "%9.3f %9.3f\n", input[i] * 1e3, output[i] * 1e3);
            dc_out << line;
        }
        if (!dc_out) throw std::runtime_error("write to " + options.text("dc-out") + " failed");

        // small-signal gain from the points either side of zero input
        const double gain = (measure::interpolate(input, output, 0.005) - measure::interpolate(input, output, -0.005)) / 0.01;
        const auto [least, most] = std::minmax_element(output.begin(), output.end());

        // ----------------------------------------------------------------------------
        // Step response
        // ----------------------------------------------------------------------------
        const auto wave = measure::read_table(options.text("step"));
        std::vector<double> response(wave.rows());
        for (std::size_t i = 0; i < response.size(); ++i)
            response[i] = wave.column("v(prep)")[i] - wave.column("v(pren)")[i];
        const double at = options.number("step-at");
        const auto step = measure::normalised_step(wave.scale(), response, at, 20e-12, 400e-12, 1e-12);

        std::ofstream step_out(options.text("step-out"));
        if (!step_out) throw std::runtime_error("cannot write " + options.text("step-out"));
        step_out << "# preamp small-signal step response, normalised to 1 at the end\n";
        step_out << "# t_ps response\n";
        double rise_10 = -1.0;
        double rise_50 = -1.0;
        double rise_90 = -1.0;
        for (const auto& [tau, value] : step) {
            if (tau < 0.0) continue;
            char line[64];
            std::snprintf(line, sizeof line, "%7.1f %9.5f\n", tau * 1e12, value);
            step_out << line;
            if (rise_10 < 0.0 && value >= 0.1) rise_10 = tau;
            if (rise_50 < 0.0 && value >= 0.5) rise_50 = tau;
            if (rise_90 < 0.0 && value >= 0.9) rise_90 = tau;
        }
        if (!step_out) throw std::runtime_error("write to " + options.text("step-out") + " failed");
        if (rise_90 < 0.0) throw std::runtime_error("the step response never reaches 90%");

        measure::print_figure("preamp_gain", gain);
        measure::print_figure("preamp_out_min_mv", *least * 1e3);
        measure::print_figure("preamp_out_max_mv", *most * 1e3);
        measure::print_figure("preamp_delay_ps", rise_50 * 1e12);
        measure::print_figure("preamp_rise_ps", (rise_90 - rise_10) * 1e12);
    });
}
