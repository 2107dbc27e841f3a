// ----------------------------------------------------------------------------
// duty_error.cpp  model's duty-cycle error from nominal or mismatch runs
// ----------------------------------------------------------------------------
#include "duty_source.hpp"
#include "options.hpp"

#include <cstdio>
#include <optional>
#include <string>

int main(int argc, char** argv) {
    return measure::run_tool("duty_error", [&] {
        const measure::Options options(argc, argv, {"nominal", "table", "corner"});
        const double nominal = options.number("nominal");
        const std::string corner = options.text("corner");

        std::optional<double> mismatch;
        std::string source = "nominal clock path, no mismatch table";
        if (options.has("table")) {
            mismatch = measure::mismatch_duty_error(options.text("table"), corner);
            source = mismatch ? "mismatch table row " + corner
                              : "nominal clock path, no " + corner + " row in " + options.text("table");
        }
        const auto choice = measure::choose_duty_error(nominal, mismatch);
        if (mismatch && !choice.from_mismatch) source = "nominal clock path, larger than the mismatch table's";
        std::fprintf(stderr, "duty_error: %s\n", source.c_str());

        measure::print_figure("duty_error_ps", choice.duty_error_ps);
        measure::print_figure("duty_error_nominal_ps", nominal);
        if (mismatch) measure::print_figure("duty_error_mismatch_ps", *mismatch);
        measure::print_figure("duty_error_from_mismatch", choice.from_mismatch ? 1.0 : 0.0);
    });
}
