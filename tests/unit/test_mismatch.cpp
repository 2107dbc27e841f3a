// ----------------------------------------------------------------------------
// test_mismatch.cpp  transistor list and seeded threshold offsets
// ----------------------------------------------------------------------------
#include "mismatch.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cmath>
#include <exception>
#include <string>

using Catch::Matchers::WithinAbs;

namespace {

const std::string netlist =
    "* cells\n"
    ".subckt unit node bit vdd vss weight=1\n"
    "NMsw node bit cap vdd pmos_lvt l=20n nfin=1 m={weight}\n"
    "Ccap cap vss 1f\n"
    ".ends unit\n"
    ".subckt top inp inn clk vdd vss\n"
    "NMtail tail clk vss vss nmos_lvt l=20n nfin=8   $ remark\n"
    "NMinp xp inp tail vss nmos_slvt l=20n\n"
    "+ nfin=6\n"
    "Xa xp b vdd vss unit weight=4\n"
    "Xb xn b vdd vss unit\n"
    "Rload xp vdd 1k\n"
    ".ends top\n";

double spread(double fins) {
    double sum = 0;
    double squares = 0;
    const int count = 20000;
    for (int i = 0; i < count; ++i) {
        const double x = measure::threshold_shift(0.010, fins, 7, i);
        sum += x;
        squares += x * x;
    }
    const double mean = sum / count;
    return std::sqrt(squares / count - mean * mean);
}

}  // namespace

TEST_CASE("lists_transistors_through_subcircuits", "[mismatch]") {
    const auto devices = measure::transistors_of(netlist, "top");
    REQUIRE(devices.size() == 4);
    CHECK(devices[0].path == "nmtail");
    CHECK_THAT(devices[0].fins, WithinAbs(8, 0));
    CHECK(devices[1].path == "nminp");
    CHECK_THAT(devices[1].fins, WithinAbs(6, 0));
    CHECK(devices[2].path == "xa.nmsw");
    CHECK_THAT(devices[2].fins, WithinAbs(4, 0));
    CHECK(devices[3].path == "xb.nmsw");
    CHECK_THAT(devices[3].fins, WithinAbs(1, 0));
}

TEST_CASE("rejects_missing_cells_and_sizes", "[mismatch]") {
    CHECK_THROWS_AS(measure::transistors_of(netlist, "nokit_cell"), std::exception);
    CHECK_THROWS_AS(measure::transistors_of(".subckt a x\nNM1 x x 0 0 nmos_lvt l=20n\n.ends a\n", "a"), std::exception);
    CHECK_THROWS_AS(measure::transistors_of(".subckt a x\nNM1 x x 0 0 nmos_lvt nfin={w}\n.ends a\n", "a"),
                    std::exception);
    CHECK_THROWS_AS(measure::transistors_of(".subckt a x\nNM1 x x 0 0 nmos_lvt nfin=two\n.ends a\n", "a"),
                    std::exception);
    CHECK_THROWS_AS(measure::transistors_of(".subckt a x\nM1 x x 0 0 nmos_lvt nfin=2\n.ends a\n", "a"), std::exception);
    CHECK_THROWS_AS(measure::transistors_of(".subckt a x\nX1 x b\n.ends a\n", "a"), std::exception);
    CHECK_THROWS_AS(measure::transistors_of(".subckt a x\nR1 x 0 1k\n.ends a\n", "a"), std::exception);
}

TEST_CASE("normal_numbers_repeat_and_have_unit_spread", "[mismatch]") {
    CHECK(measure::standard_normal(3, 11) == measure::standard_normal(3, 11));
    CHECK(measure::standard_normal(3, 11) != measure::standard_normal(4, 11));
    CHECK(measure::standard_normal(3, 11) != measure::standard_normal(3, 12));
    double sum = 0;
    double squares = 0;
    const int count = 20000;
    for (int i = 0; i < count; ++i) {
        const double x = measure::standard_normal(1, i);
        sum += x;
        squares += x * x;
    }
    CHECK_THAT(sum / count, WithinAbs(0.0, 0.03));
    CHECK_THAT(std::sqrt(squares / count), WithinAbs(1.0, 0.03));
}

TEST_CASE("shift_scales_with_one_over_root_fins", "[mismatch]") {
    CHECK_THAT(measure::threshold_shift(0.010, 4, 5, 9),
               WithinAbs(0.5 * measure::threshold_shift(0.010, 1, 5, 9), 1e-15));
    CHECK_THAT(spread(1), WithinAbs(0.010, 0.0003));
    CHECK_THAT(spread(16), WithinAbs(0.0025, 0.0001));
    CHECK_THAT(measure::threshold_shift(0.0, 6, 5, 9), WithinAbs(0.0, 0));
    CHECK_THROWS_AS(measure::threshold_shift(0.010, 0, 5, 9), std::exception);
}
