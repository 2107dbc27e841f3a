// ----------------------------------------------------------------------------
// test_model_inputs.cpp  reading a corner's model inputs folder
// ----------------------------------------------------------------------------
#include "inputs.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <exception>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <unistd.h>
#include <vector>

using Catch::Matchers::WithinAbs;

namespace fs = std::filesystem;

namespace {

const std::vector<std::string> input_files = {"pulses.txt", "levels.txt", "preamp_dc.txt", "preamp_step.txt",
                                              "clock.txt", "clock_scalars.txt", "slicer.txt", "offsets.txt"};

std::string synthetic_folder() {
    return (fs::path(__FILE__).parent_path() / ".." / "cases" / "model_synthetic").string();
}

// A private copy of the synthetic folder, removed when the test ends.
struct Scratch {
    fs::path folder;

    Scratch() {
        static int count = 0;
        folder = fs::temp_directory_path() / ("test_model_inputs_" + std::to_string(::getpid()) + "_" + std::to_string(count++));
        fs::remove_all(folder);
        fs::create_directories(folder);
        for (const auto& name : input_files) fs::copy_file(fs::path(synthetic_folder()) / name, folder / name);
    }
    ~Scratch() { fs::remove_all(folder); }

    std::string read(const std::string& name) const {
        std::ifstream in(folder / name);
        std::stringstream text;
        text << in.rdbuf();
        return text.str();
    }
    void write(const std::string& name, const std::string& text) const {
        std::ofstream(folder / name) << text;
    }
    // replaces the first occurrence of `from`
    void edit(const std::string& name, const std::string& from, const std::string& to) const {
        auto text = read(name);
        const auto at = text.find(from);
        if (at == std::string::npos) FAIL("no '" + from + "' in " + name);
        write(name, text.replace(at, from.size(), to));
    }
    std::string path() const { return folder.string(); }
};

}  // namespace

// ----------------------------------------------------------------------------
// Good folder
// ----------------------------------------------------------------------------

TEST_CASE("synthetic_folder_loads", "[model_inputs]") {
    const auto inputs = model::load_corner(synthetic_folder());
    REQUIRE(inputs.clock.even_ps.size() == 64);
    REQUIRE(inputs.offsets.size() == 16);
    CHECK_THAT(inputs.levels.zeros_mv, WithinAbs(-175, 1e-12));
    CHECK_THAT(inputs.levels.supply_gain, WithinAbs(0.25, 1e-12));
    CHECK_THAT(inputs.clock.even_ps[0], WithinAbs(60, 1e-9));
    CHECK_THAT(inputs.clock.odd_ps[0], WithinAbs(160.5, 1e-9));
    CHECK_THAT(inputs.clock_scalars.ripple_mvpp, WithinAbs(31.5, 1e-12));
    CHECK_THAT(inputs.preamp_step.y.back(), WithinAbs(1.0, 1e-12));
    CHECK(inputs.pulses.time_ps.front() <= -100);
    CHECK(inputs.pulses.time_ps.back() >= 1500);
}

TEST_CASE("curve_interpolates_and_holds_its_ends", "[model_inputs]") {
    const model::Curve curve{{0, 10, 20}, {0, 100, 50}};
    CHECK_THAT(curve.at(5), WithinAbs(50, 1e-12));
    CHECK_THAT(curve.at(15), WithinAbs(75, 1e-12));
    CHECK_THAT(curve.at(-3), WithinAbs(0, 1e-12));
    CHECK_THAT(curve.at(25), WithinAbs(50, 1e-12));
}

// ----------------------------------------------------------------------------
// Missing and garbled inputs
// ----------------------------------------------------------------------------

TEST_CASE("every_missing_file_fails", "[model_inputs]") {
    for (const auto& name : input_files) {
        const Scratch scratch;
        model::load_corner(scratch.path());
        fs::remove(scratch.folder / name);
        CHECK_THROWS_AS(model::load_corner(scratch.path()), std::exception);
    }
}

TEST_CASE("missing_folder_fails", "[model_inputs]") {
    CHECK_THROWS_AS(model::load_corner("/nonexistent/model_inputs"), std::exception);
}

TEST_CASE("garbled_number_fails", "[model_inputs]") {
    const Scratch scratch;
    scratch.edit("pulses.txt", "\n0 ", "\n0.0.1 ");
    CHECK_THROWS_AS(model::load_corner(scratch.path()), std::exception);
}

TEST_CASE("header_of_the_column_names_is_read", "[model_inputs]") {
    const Scratch scratch;
    scratch.write("offsets.txt", "# offsets\nseed even_mv odd_mv\n1 -1.75 1.75\n2 3.5 -2.25\n");
    const auto inputs = model::load_corner(scratch.path());
    REQUIRE(inputs.offsets.size() == 2);
    CHECK_THAT(inputs.offsets[1].even_mv, WithinAbs(3.5, 1e-12));
}

TEST_CASE("header_of_other_names_fails", "[model_inputs]") {
    {
        const Scratch scratch;
        scratch.write("offsets.txt", "seed even odd\n1 -1.75 1.75\n");
        CHECK_THROWS_AS(model::load_corner(scratch.path()), std::exception);
    }
    {
        const Scratch scratch;
        scratch.write("offsets.txt", "1 -1.75 1.75\nseed even_mv odd_mv\n");
        CHECK_THROWS_AS(model::load_corner(scratch.path()), std::exception);
    }
}

TEST_CASE("short_row_fails", "[model_inputs]") {
    const Scratch scratch;
    scratch.edit("preamp_dc.txt", "\n0 ", "\n");
    CHECK_THROWS_AS(model::load_corner(scratch.path()), std::exception);
}

TEST_CASE("empty_file_fails", "[model_inputs]") {
    const Scratch scratch;
    scratch.write("offsets.txt", "# nothing here\n");
    CHECK_THROWS_AS(model::load_corner(scratch.path()), std::exception);
}

TEST_CASE("missing_key_fails", "[model_inputs]") {
    const Scratch scratch;
    scratch.edit("levels.txt", "idle_mv", "idle_voltage");
    CHECK_THROWS_AS(model::load_corner(scratch.path()), std::exception);
}

TEST_CASE("garbled_key_line_fails", "[model_inputs]") {
    const Scratch scratch;
    scratch.edit("clock_scalars.txt", "duty_error_ps         = 1.5", "duty_error_ps 1.5");
    CHECK_THROWS_AS(model::load_corner(scratch.path()), std::exception);
}

TEST_CASE("repeated_key_fails", "[model_inputs]") {
    const Scratch scratch;
    scratch.write("levels.txt", scratch.read("levels.txt") + "zeros_mv = -170\n");
    CHECK_THROWS_AS(model::load_corner(scratch.path()), std::exception);
}

TEST_CASE("value_out_of_range_fails", "[model_inputs]") {
    {
        const Scratch scratch;
        scratch.edit("clock.txt", "\n5 ", "\n64 ");
        CHECK_THROWS_AS(model::load_corner(scratch.path()), std::exception);
    }
    {
        const Scratch scratch;
        scratch.edit("clock.txt", "60.0000", "260.0000");
        CHECK_THROWS_AS(model::load_corner(scratch.path()), std::exception);
    }
    {
        const Scratch scratch;
        scratch.edit("clock_scalars.txt", "= 31.5", "= -31.5");
        CHECK_THROWS_AS(model::load_corner(scratch.path()), std::exception);
    }
    {
        const Scratch scratch;
        scratch.edit("preamp_step.txt", "300 0.99999969", "300 0.5");
        CHECK_THROWS_AS(model::load_corner(scratch.path()), std::exception);
    }
}

TEST_CASE("missing_code_fails", "[model_inputs]") {
    const Scratch scratch;
    scratch.edit("slicer.txt", "\n63 ", "\n# 63 ");
    CHECK_THROWS_AS(model::load_corner(scratch.path()), std::exception);
}

TEST_CASE("coarse_pulse_step_fails", "[model_inputs]") {
    const Scratch scratch;
    scratch.edit("pulses.txt", "\n2 ", "\n# 2 ");
    CHECK_THROWS_AS(model::load_corner(scratch.path()), std::exception);
}
