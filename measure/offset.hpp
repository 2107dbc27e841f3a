// ----------------------------------------------------------------------------
// offset.hpp  slicer trim results of the offset bench
// ----------------------------------------------------------------------------
#pragma once

#include <istream>
#include <ostream>
#include <string>
#include <vector>

namespace measure {

// One slicer at one mismatch seed, thresholds in mV at the preamp input:
// at the code that the search found, at codes 32, 0, 63 and 31.
struct SlicerTrim {
    long seed = 0;
    std::string slicer;
    int code = 0;
    double at_code_mv = 0;
    double mid_mv = 0;
    double low_mv = 0;
    double high_mv = 0;
    double carry_mv = 0;
    int beyond = 0;    // thresholds at codes 0 and 63 kept at the far edge of their window
};

// Reads the bench's lines "result SEED SLICER CODE AT_CODE MID LOW HIGH
// CARRY OUTSIDE BEYOND end" and ignores every other line. A threshold beyond
// the far edge at code 0 or 63 stays at that edge, a lower bound of the
// reach. Throws on a garbled result,
// on a threshold that lay outside its bisection window (OUTSIDE > 0), on a
// seed without both slicers or with one twice, and when no result is found.
std::vector<SlicerTrim> read_trim_results(std::istream& in);

struct OffsetSummary {
    double residual_mv = 0;    // largest |threshold at the code found|
    double reach_mv = 0;       // least of high - mid and mid - low
    double step_max_mv = 0;    // largest of the mean steps and the carry step
    double step_min_mv = 0;    // least of the same
    int seeds = 0;
    int beyond = 0;            // reach thresholds kept at a window edge
};

// Mean steps are (high - mid)/31 and (mid - low)/32, the carry step is
// mid - carry (code 31 to 32).
OffsetSummary summarise(const std::vector<SlicerTrim>& results);

// Model inputs: "code even_mv odd_mv" at codes 0, 31, 32 and 63 from the
// run without mismatch, and "seed even_mv odd_mv" at code 32 for each seed.
void write_slicer_table(const std::vector<SlicerTrim>& nominal, std::ostream& out);
void write_offset_table(const std::vector<SlicerTrim>& seeds, std::ostream& out);

}  // namespace measure
