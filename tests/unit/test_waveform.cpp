// ----------------------------------------------------------------------------
// test_waveform.cpp  reading ngspice tables
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "waveform.hpp"

#include <cstdio>
#include <fstream>
#include <string>

namespace {

std::string write_file(const std::string& name, const std::string& text) {
    const std::string path = "build/tmp_" + name;
    std::ofstream(path) << text;
    return path;
}

}  // namespace

TEST_CASE(reads_header_and_rows) {
    const auto path = write_file("wave_ok.txt", " time v(a) v(b)\n 0 1 2\n 1e-12 3 4\n 2e-12 5 -6\n");
    const auto table = measure::read_table(path);
    CHECK(table.rows() == 3);
    CHECK_NEAR(table.column("v(b)")[2], -6.0, 0.0);
    CHECK_NEAR(table.scale()[1], 1e-12, 1e-24);
}

TEST_CASE(interpolates_between_points) {
    const std::vector<double> x{0.0, 1.0, 3.0};
    const std::vector<double> y{0.0, 2.0, -2.0};
    CHECK_NEAR(measure::interpolate(x, y, 0.5), 1.0, 1e-12);
    CHECK_NEAR(measure::interpolate(x, y, 2.0), 0.0, 1e-12);
    CHECK_THROWS(measure::interpolate(x, y, 3.5));
}

TEST_CASE(missing_file_fails) {
    CHECK_THROWS(measure::read_table("build/no_such_table.txt"));
}

TEST_CASE(garbled_row_fails) {
    CHECK_THROWS(measure::read_table(write_file("wave_bad.txt", "time v(a)\n0 1\n1e-12 x\n")));
    CHECK_THROWS(measure::read_table(write_file("wave_short.txt", "time v(a)\n0 1\n1e-12\n")));
    CHECK_THROWS(measure::read_table(write_file("wave_back.txt", "time v(a)\n0 1\n0 2\n")));
}

TEST_CASE(unknown_column_fails) {
    const auto table = measure::read_table(write_file("wave_cols.txt", "time v(a)\n0 1\n1 2\n"));
    CHECK_THROWS(table.column("v(z)"));
}

TEST_MAIN("waveform")
