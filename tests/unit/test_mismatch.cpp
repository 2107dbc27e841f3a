// ----------------------------------------------------------------------------
// test_mismatch.cpp  transistor list and seeded threshold offsets
// ----------------------------------------------------------------------------
#include "mismatch.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cmath>
#include <cstdio>
#include <exception>
#include <sstream>
#include <string>
#include <vector>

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

// An alter script that gives device i of the top cell, under each instance,
// the shift value_mv[i] / sqrt(fins), with the instance's sign.
std::string alter_script(const std::vector<double>& value_mv) {
    const std::vector<std::pair<std::string, double>> devices{{"nmtail", 8}, {"NMinp", 6}, {"xa.nmsw", 4}, {"xb.nmsw", 1}};
    std::string text = "*ng_script\n\n";
    for (const auto& [instance, sign] : std::vector<std::pair<std::string, double>>{{"xeven", 1}, {"xodd", -1}}) {
        for (std::size_t i = 0; i < devices.size(); ++i) {
            char line[96];
            std::snprintf(line, sizeof line, "alter @n.%s.%s[delvtrand] = %.9e\n", instance.c_str(),
                          devices[i].first.c_str(), sign * value_mv[i] * 1e-3 / std::sqrt(devices[i].second));
            text += line;
        }
    }
    return text;
}

std::vector<measure::AlteredShift> alters_of(const std::string& text) {
    std::istringstream in(text);
    return measure::read_alters(in);
}

const std::vector<std::string> instances{"xeven", "xodd"};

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

// ----------------------------------------------------------------------------
// Shifts as written
// ----------------------------------------------------------------------------

TEST_CASE("reads_alter_lines", "[mismatch]") {
    const auto shifts = alters_of(alter_script({4, 8, 12, 16}));
    REQUIRE(shifts.size() == 8);
    CHECK(shifts[1].instance == "xeven");
    CHECK(shifts[1].path == "nminp");
    CHECK_THAT(shifts[1].shift, WithinAbs(8e-3 / std::sqrt(6.0), 1e-12));
    CHECK(shifts[7].instance == "xodd");
    CHECK(shifts[7].path == "xb.nmsw");
    CHECK_THAT(shifts[7].shift, WithinAbs(-16e-3, 1e-12));
}

TEST_CASE("applied_sigma_is_taken_at_one_fin", "[mismatch]") {
    // 10 mV at one fin on every device, both signs: eight values each of
    // +10 and -10 mV over two seeds, so the sample sigma is 10 sqrt(16/15)
    const auto devices = measure::transistors_of(netlist, "top");
    const std::vector<std::vector<measure::AlteredShift>> seeds{alters_of(alter_script({10, 10, 10, 10})),
                                                                alters_of(alter_script({10, 10, 10, 10}))};
    CHECK_THAT(measure::applied_sigma(seeds, devices, instances) * 1e3, WithinAbs(10 * std::sqrt(16.0 / 15.0), 1e-6));

    // unequal values at one fin: 0, 20, 40, 60 mV and their negatives
    const std::vector<std::vector<measure::AlteredShift>> spread{alters_of(alter_script({0, 20, 40, 60}))};
    const double expected = std::sqrt(2 * (0 + 400 + 1600 + 3600) / 7.0);
    CHECK_THAT(measure::applied_sigma(spread, devices, instances) * 1e3, WithinAbs(expected, 1e-6));
}

TEST_CASE("incomplete_or_garbled_alters_fail", "[mismatch]") {
    const auto devices = measure::transistors_of(netlist, "top");
    const auto good = alter_script({10, 10, 10, 10});

    // a device left out, altered twice, unknown, or under another instance
    auto missing = alters_of(good);
    missing.pop_back();
    CHECK_THROWS_AS(measure::applied_sigma({missing}, devices, instances), std::exception);
    auto twice = alters_of(good);
    twice.back() = twice.front();
    CHECK_THROWS_AS(measure::applied_sigma({twice}, devices, instances), std::exception);
    auto unknown = alters_of(good);
    unknown.back().path = "xc.nmsw";
    CHECK_THROWS_AS(measure::applied_sigma({unknown}, devices, instances), std::exception);
    CHECK_THROWS_AS(measure::applied_sigma({alters_of(good)}, devices, {"xeven"}), std::exception);
    CHECK_THROWS_AS(measure::applied_sigma({}, devices, instances), std::exception);

    CHECK_THROWS_AS(alters_of("*ng_script\nalter @n.xeven.nmtail[delvtrand] 3e-3\n"), std::exception);
    CHECK_THROWS_AS(alters_of("*ng_script\nalter @n.xeven.nmtail[delvtrand] = 3e-3x\n"), std::exception);
    CHECK_THROWS_AS(alters_of("*ng_script\nalter @n.nmtail[delvtrand] = 3e-3\n"), std::exception);
    CHECK_THROWS_AS(alters_of("*ng_script\nalter @n.xeven.nmtail[vth0] = 3e-3\n"), std::exception);
    CHECK_THROWS_AS(alters_of("*ng_script\nlet x = 1\n"), std::exception);
    CHECK_THROWS_AS(alters_of("*ng_script\n"), std::exception);
}
