// ----------------------------------------------------------------------------
// test_offset.cpp  offset bench results and figures
// ----------------------------------------------------------------------------
#include "offset.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <exception>
#include <sstream>
#include <string>
#include <vector>

using Catch::Matchers::WithinAbs;

namespace {

// seed 1: even up 62, down 60, carry step 2; odd up 66, down 56, carry 1.8
const std::string even_line = "result 1 even 33 -1.0 -2.0 -62.0 60.0 -4.0 0 0 end\n";
const std::string odd_line = "result 1 odd 30 0.5 4.0 -52.0 70.0 2.2 0 0 end\n";

std::vector<measure::SlicerTrim> parse(const std::string& text) {
    std::istringstream in(text);
    return measure::read_trim_results(in);
}

}  // namespace

TEST_CASE("reads_results_among_other_lines", "[offset]") {
    const auto results = parse("Note: run starting\n" + even_line + "divider = 0.5\n" + odd_line + "deck_done\n");
    REQUIRE(results.size() == 2);
    CHECK(results[0].slicer == "even");
    CHECK(results[0].code == 33);
    CHECK(results[0].seed == 1);
    CHECK_THAT(results[1].high_mv, WithinAbs(70.0, 0));
    CHECK_THAT(results[1].carry_mv, WithinAbs(2.2, 0));
}

TEST_CASE("summary_has_known_figures_in_either_order", "[offset]") {
    for (const auto& text : {even_line + odd_line, odd_line + even_line}) {
        const auto summary = measure::summarise(parse(text));
        CHECK_THAT(summary.residual_mv, WithinAbs(1.0, 1e-12));
        CHECK_THAT(summary.reach_mv, WithinAbs(56.0, 1e-12));
        CHECK_THAT(summary.step_max_mv, WithinAbs(66.0 / 31.0, 1e-12));
        CHECK_THAT(summary.step_min_mv, WithinAbs(56.0 / 32.0, 1e-12));
        CHECK(summary.seeds == 1);
    }
}

TEST_CASE("worst_residual_is_the_largest_magnitude_over_seeds", "[offset]") {
    const std::string second = "result 2 even 31 2.5 1.0 -60.0 62.0 -1.0 0 0 end\n"
                               "result 2 odd 32 -3.0 0.0 -60.0 62.0 -2.0 0 0 end\n";
    CHECK_THAT(measure::summarise(parse(even_line + odd_line + second)).residual_mv, WithinAbs(3.0, 1e-12));
    CHECK_THAT(measure::summarise(parse(second + even_line + odd_line)).residual_mv, WithinAbs(3.0, 1e-12));
    CHECK(measure::summarise(parse(second + even_line + odd_line)).seeds == 2);
}

TEST_CASE("rejects_garbled_or_incomplete_results", "[offset]") {
    CHECK_THROWS_AS(parse(""), std::exception);
    CHECK_THROWS_AS(parse("no results here\n"), std::exception);
    CHECK_THROWS_AS(parse(even_line), std::exception);
    CHECK_THROWS_AS(parse(even_line + even_line + odd_line), std::exception);
    CHECK_THROWS_AS(parse("result 1 even 33 -1.0 -2.0 -62.0 60.0 -4.0 0\n" + odd_line), std::exception);
    CHECK_THROWS_AS(parse("result 1 even 33 -1.0 -2.0 -62.0 60.0 -4.0 1 0 end\n" + odd_line), std::exception);
    CHECK_THROWS_AS(parse("result 1 even 33 -1.0 -2.0 -62.0 60.0 -4.0 0 3 end\n" + odd_line), std::exception);
    CHECK_THROWS_AS(parse("result 1 even 33 -1.0 -2.0 -6x 60.0 -4.0 0 0 end\n" + odd_line), std::exception);
    CHECK_THROWS_AS(parse("result 1 even 64 -1.0 -2.0 -62.0 60.0 -4.0 0 0 end\n" + odd_line), std::exception);
    CHECK_THROWS_AS(parse("result 1 left 33 -1.0 -2.0 -62.0 60.0 -4.0 0 0 end\n" + odd_line), std::exception);
}

TEST_CASE("counts_reach_thresholds_kept_at_the_far_edge", "[offset]") {
    const auto summary = measure::summarise(parse("result 1 even 33 -1.0 -2.0 -132.0 60.0 -4.0 0 1 end\n" + odd_line));
    CHECK(summary.beyond == 1);
    CHECK_THAT(summary.reach_mv, WithinAbs(56.0, 1e-12));
    CHECK(measure::summarise(parse(even_line + odd_line)).beyond == 0);
}

TEST_CASE("writes_model_tables", "[offset]") {
    std::ostringstream slicer;
    measure::write_slicer_table(parse(odd_line + even_line), slicer);
    CHECK(slicer.str() == "code   even_mv    odd_mv\n"
                          "0         -62.000    -52.000\n"
                          "31         -4.000      2.200\n"
                          "32         -2.000      4.000\n"
                          "63         60.000     70.000\n");
    std::ostringstream bounded;
    measure::write_slicer_table(parse("result 1 even 33 -1.0 -2.0 -132.0 60.0 -4.0 0 1 end\n" + odd_line), bounded);
    CHECK(bounded.str().rfind("# codes 0 and 63", 0) == 0);
    std::ostringstream offsets;
    measure::write_offset_table(parse("result 2 even 31 2.5 1.0 -60.0 62.0 -1.0 0 0 end\n"
                                      "result 2 odd 32 -3.0 0.0 -60.0 62.0 -2.0 0 0 end\n" + even_line + odd_line), offsets);
    CHECK(offsets.str() == "seed   even_mv    odd_mv\n"
                           "1          -2.000      4.000\n"
                           "2           1.000      0.000\n");
    std::ostringstream unused;
    CHECK_THROWS_AS(measure::write_slicer_table(parse(even_line + odd_line + "result 2 even 31 2.5 1.0 -60.0 62.0 -1.0 0 0 end\n"
                                                                          "result 2 odd 32 -3.0 0.0 -60.0 62.0 -2.0 0 0 end\n"), unused),
                    std::exception);
}
