// ----------------------------------------------------------------------------
// test_mismatch_sizes.cpp  fin counts written as parameter products
// ----------------------------------------------------------------------------
#include "mismatch.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <exception>
#include <string>

using Catch::Matchers::WithinAbs;

namespace {

const std::string netlist =
    "* cells\n"
    ".subckt stage inp outp tail vss params: scale=1\n"
    "NM1 outp inp tail vss nmos_slvt l=20n nfin={40*scale}\n"
    "NM3 tail inp vss vss nmos_lvt l=20n nfin={scale*32} m=2\n"
    ".ends stage\n"
    ".subckt chain inp outp vss\n"
    "X1 inp mid t1 vss stage scale=2\n"
    "X2 mid outp t2 vss stage\n"
    ".ends chain\n";

}  // namespace

TEST_CASE("products_take_the_instance_parameter", "[mismatch_sizes]") {
    const auto devices = measure::transistors_of(netlist, "chain");
    REQUIRE(devices.size() == 4);
    CHECK(devices[0].path == "x1.nm1");
    CHECK_THAT(devices[0].fins, WithinAbs(80, 0));
    CHECK(devices[1].path == "x1.nm3");
    CHECK_THAT(devices[1].fins, WithinAbs(128, 0));
    CHECK(devices[2].path == "x2.nm1");
    CHECK_THAT(devices[2].fins, WithinAbs(40, 0));
    CHECK_THAT(devices[3].fins, WithinAbs(64, 0));
}

TEST_CASE("rejects_unknown_or_garbled_factors", "[mismatch_sizes]") {
    CHECK_THROWS_AS(measure::transistors_of(".subckt a x\nNM1 x x 0 0 nmos_lvt nfin={40*w}\n.ends a\n", "a"),
                    std::exception);
    CHECK_THROWS_AS(measure::transistors_of(".subckt a x k=2\nNM1 x x 0 0 nmos_lvt nfin={40**k}\n.ends a\n", "a"),
                    std::exception);
    CHECK_THROWS_AS(measure::transistors_of(".subckt a x k=2\nNM1 x x 0 0 nmos_lvt nfin={4x*k}\n.ends a\n", "a"),
                    std::exception);
    CHECK_THROWS_AS(measure::transistors_of(".subckt a x k=0\nNM1 x x 0 0 nmos_lvt nfin={40*k}\n.ends a\n", "a"),
                    std::exception);
    CHECK_THROWS_AS(measure::transistors_of(".subckt a x k=2\nNM1 x x 0 0 nmos_lvt nfin={40+k}\n.ends a\n", "a"),
                    std::exception);
}
