// ----------------------------------------------------------------------------
// duty_source.hpp  duty-cycle error for the model, nominal or mismatch
// ----------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>

namespace measure {

// The duty_error_ps column of the corner's row in the clock mismatch table,
// found by the column names of its "# corner ..." header line. No row for the
// corner gives nothing; a garbled header, row or value throws.
std::optional<double> mismatch_duty_error(const std::string& path, const std::string& corner);

struct DutyChoice {
    double duty_error_ps = 0.0;
    bool from_mismatch = false;
};

// The larger of the nominal figure and the mismatch seeds' worst, where the
// mismatch figure is known.
DutyChoice choose_duty_error(double nominal_ps, const std::optional<double>& mismatch_ps);

}  // namespace measure
