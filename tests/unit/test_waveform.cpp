// ----------------------------------------------------------------------------
// test_waveform.cpp  reading ngspice tables
// ----------------------------------------------------------------------------
#include "waveform.hpp"

#include "scratch_folder.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cstdio>
#include <exception>
#include <fstream>
#include <string>
#include <vector>

using Catch::Matchers::WithinAbs;

namespace {

}  // namespace

TEST_CASE("reads_header_and_rows", "[waveform]") {
    const test_files::ScratchFolder scratch("test_waveform");
    const auto path = scratch.write("wave_ok.txt", " time v(a) v(b)\n 0 1 2\n 1e-12 3 4\n 2e-12 5 -6\n");
    const auto table = measure::read_table(path);
    CHECK(table.rows() == 3);
    CHECK_THAT(table.column("v(b)")[2], WithinAbs(-6.0, 0.0));
    CHECK_THAT(table.scale()[1], WithinAbs(1e-12, 1e-24));
}

TEST_CASE("interpolates_between_points", "[waveform]") {
    const std::vector<double> x{0.0, 1.0, 3.0};
    const std::vector<double> y{0.0, 2.0, -2.0};
    CHECK_THAT(measure::interpolate(x, y, 0.5), WithinAbs(1.0, 1e-12));
    CHECK_THAT(measure::interpolate(x, y, 2.0), WithinAbs(0.0, 1e-12));
    CHECK_THROWS_AS(measure::interpolate(x, y, 3.5), std::exception);
}

TEST_CASE("missing_file_fails", "[waveform]") {
    const test_files::ScratchFolder scratch("test_waveform");
    CHECK_THROWS_AS(measure::read_table(scratch.path("no_such_table.txt")), std::exception);
}

TEST_CASE("garbled_row_fails", "[waveform]") {
    const test_files::ScratchFolder scratch("test_waveform");
    CHECK_THROWS_AS(measure::read_table(scratch.write("wave_bad.txt", "time v(a)\n0 1\n1e-12 x\n")), std::exception);
    CHECK_THROWS_AS(measure::read_table(scratch.write("wave_short.txt", "time v(a)\n0 1\n1e-12\n")), std::exception);
    CHECK_THROWS_AS(measure::read_table(scratch.write("wave_back.txt", "time v(a)\n0 1\n0 2\n")), std::exception);
}

TEST_CASE("unknown_column_fails", "[waveform]") {
    const test_files::ScratchFolder scratch("test_waveform");
    const auto table = measure::read_table(scratch.write("wave_cols.txt", "time v(a)\n0 1\n1 2\n"));
    CHECK_THROWS_AS(table.column("v(z)"), std::exception);
}
