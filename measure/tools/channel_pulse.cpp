// ----------------------------------------------------------------------------
// channel_pulse.cpp  channel pulse response against inverse FFT of S21
// ----------------------------------------------------------------------------
#include "options.hpp"
#include "spectrum.hpp"

#include <cstdlib>
#include <stdexcept>
#include <string>

int main() {
    return measure::run_tool("channel_pulse", [] {
        const char* folder = std::getenv("SIGNOFF_DIR");
        if (folder == nullptr || *folder == '\0') throw std::runtime_error("SIGNOFF_DIR is not set");
        const std::string root(folder);

        const double error = measure::pulse_error_pct(root + "/channel_s21.txt", root + "/channel_pulse.txt");
        measure::print_figure("pulse_error_pct", error);
    });
}
