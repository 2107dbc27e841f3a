// ----------------------------------------------------------------------------
// bench_eye.hpp  victim eyes as the lane bench measures them
// ----------------------------------------------------------------------------
#pragma once

#include "eye.hpp"
#include "inputs.hpp"
#include "link.hpp"

#include <cstddef>
#include <cstdint>
#include <vector>

namespace model {

// ----------------------------------------------------------------------------
// Lane bench pattern and window
// ----------------------------------------------------------------------------

constexpr int bench_victim_order          = 7;
constexpr std::uint32_t bench_victim_seed = 0x7f;
constexpr std::size_t bench_bits          = 400;
constexpr double bench_from_ps            = 5800;   // judged window, from t_ref
constexpr double bench_to_ps              = 33400;

struct BenchEyes {
    measure::Eye output;   // preamp output
    measure::Eye input;    // preamp input, pad against reference
};

// Both eyes from one run on a 1 ps grid, with the same bits, window and
// phase search. The neighbours are PRBS9 and PRBS11 from the lane's seed.
BenchEyes bench_eyes(const CornerInputs& inputs, const LaneConditions& lane, FrontEndOptions options);

// ----------------------------------------------------------------------------
// Worst neighbour phase
// ----------------------------------------------------------------------------

struct PhasePick {
    std::size_t height = 0;   // least output eye height
    std::size_t width = 0;    // least eye width
    std::size_t chosen = 0;   // the one of the two with less headroom
    int reason = 1;           // 1 height, 2 width
};

// Headroom is each worst figure over its limit. The first phase wins a tie,
// and height wins a tie of headrooms.
PhasePick worst_neighbour_phase(const std::vector<double>& heights_mv, const std::vector<double>& widths_ui,
                                double height_limit_mv, double width_limit_ui);

}  // namespace model
