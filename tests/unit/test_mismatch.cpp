// ----------------------------------------------------------------------------
// test_mismatch.cpp  transistor list and seeded threshold offsets
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "mismatch.hpp"

#include <cmath>
#include <string>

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

TEST_CASE(lists_transistors_through_subcircuits) {
    const auto devices = measure::transistors_of(netlist, "top");
    CHECK(devices.size() == 4);
    CHECK(devices[0].path == "nmtail");
    CHECK_NEAR(devices[0].fins, 8, 0);
    CHECK(devices[1].path == "nminp");
    CHECK_NEAR(devices[1].fins, 6, 0);
    CHECK(devices[2].path == "xa.nmsw");
    CHECK_NEAR(devices[2].fins, 4, 0);
    CHECK(devices[3].path == "xb.nmsw");
    CHECK_NEAR(devices[3].fins, 1, 0);
}

TEST_CASE(rejects_missing_cells_and_sizes) {
    CHECK_THROWS(measure::transistors_of(netlist, "nokit_cell"));
    CHECK_THROWS(measure::transistors_of(".subckt a x\nNM1 x x 0 0 nmos_lvt l=20n\n.ends a\n", "a"));
    CHECK_THROWS(measure::transistors_of(".subckt a x\nNM1 x x 0 0 nmos_lvt nfin={w}\n.ends a\n", "a"));
    CHECK_THROWS(measure::transistors_of(".subckt a x\nNM1 x x 0 0 nmos_lvt nfin=two\n.ends a\n", "a"));
    CHECK_THROWS(measure::transistors_of(".subckt a x\nM1 x x 0 0 nmos_lvt nfin=2\n.ends a\n", "a"));
    CHECK_THROWS(measure::transistors_of(".subckt a x\nX1 x b\n.ends a\n", "a"));
    CHECK_THROWS(measure::transistors_of(".subckt a x\nR1 x 0 1k\n.ends a\n", "a"));
}

TEST_CASE(normal_numbers_repeat_and_have_unit_spread) {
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
    CHECK_NEAR(sum / count, 0.0, 0.03);
    CHECK_NEAR(std::sqrt(squares / count), 1.0, 0.03);
}

TEST_CASE(shift_scales_with_one_over_root_fins) {
    CHECK_NEAR(measure::threshold_shift(0.010, 4, 5, 9), 0.5 * measure::threshold_shift(0.010, 1, 5, 9), 1e-15);
    CHECK_NEAR(spread(1), 0.010, 0.0003);
    CHECK_NEAR(spread(16), 0.0025, 0.0001);
    CHECK_NEAR(measure::threshold_shift(0.0, 6, 5, 9), 0.0, 0);
    CHECK_THROWS(measure::threshold_shift(0.010, 0, 5, 9));
}

TEST_MAIN("mismatch")
