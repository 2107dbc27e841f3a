// ----------------------------------------------------------------------------
// test_model_inputs.cpp  reading a corner's model inputs folder
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "inputs.hpp"

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <unistd.h>
#include <vector>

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
        if (at == std::string::npos) check::fail("no '" + from + "' in " + name, __FILE__, __LINE__);
        write(name, text.replace(at, from.size(), to));
    }
    std::string path() const { return folder.string(); }
};

}  // namespace

// ----------------------------------------------------------------------------
// Good folder
// ----------------------------------------------------------------------------

TEST_CASE(synthetic_folder_loads) {
    const auto inputs = model::load_corner(synthetic_folder());
    CHECK(inputs.clock.even_ps.size() == 64);
    CHECK(inputs.offsets.size() == 16);
    CHECK_NEAR(inputs.levels.zeros_mv, -175, 1e-12);
    CHECK_NEAR(inputs.levels.supply_gain, 0.25, 1e-12);
    CHECK_NEAR(inputs.clock.even_ps[0], 60, 1e-9);
    CHECK_NEAR(inputs.clock.odd_ps[0], 160.5, 1e-9);
    CHECK_NEAR(inputs.clock_scalars.ripple_mvpp, 31.5, 1e-12);
    CHECK_NEAR(inputs.preamp_step.y.back(), 1.0, 1e-12);
    CHECK(inputs.pulses.time_ps.front() <= -100 && inputs.pulses.time_ps.back() >= 1500);
}

TEST_CASE(curve_interpolates_and_holds_its_ends) {
    const model::Curve curve{{0, 10, 20}, {0, 100, 50}};
    CHECK_NEAR(curve.at(5), 50, 1e-12);
    CHECK_NEAR(curve.at(15), 75, 1e-12);
    CHECK_NEAR(curve.at(-3), 0, 1e-12);
    CHECK_NEAR(curve.at(25), 50, 1e-12);
}

// ----------------------------------------------------------------------------
// Missing and garbled inputs
// ----------------------------------------------------------------------------

TEST_CASE(every_missing_file_fails) {
    for (const auto& name : input_files) {
        const Scratch scratch;
        model::load_corner(scratch.path());
        fs::remove(scratch.folder / name);
        CHECK_THROWS(model::load_corner(scratch.path()));
    }
}

TEST_CASE(missing_folder_fails) {
    CHECK_THROWS(model::load_corner("/nonexistent/model_inputs"));
}

TEST_CASE(garbled_number_fails) {
    const Scratch scratch;
    scratch.edit("pulses.txt", "\n0 ", "\n0.0.1 ");
    CHECK_THROWS(model::load_corner(scratch.path()));
}

TEST_CASE(header_of_the_column_names_is_read) {
    const Scratch scratch;
    scratch.write("offsets.txt", "# offsets\nseed even_mv odd_mv\n1 -1.75 1.75\n2 3.5 -2.25\n");
    const auto inputs = model::load_corner(scratch.path());
    CHECK(inputs.offsets.size() == 2);
    CHECK_NEAR(inputs.offsets[1].even_mv, 3.5, 1e-12);
}

TEST_CASE(header_of_other_names_fails) {
    {
        const Scratch scratch;
        scratch.write("offsets.txt", "seed even odd\n1 -1.75 1.75\n");
        CHECK_THROWS(model::load_corner(scratch.path()));
    }
    {
        const Scratch scratch;
        scratch.write("offsets.txt", "1 -1.75 1.75\nseed even_mv odd_mv\n");
        CHECK_THROWS(model::load_corner(scratch.path()));
    }
}

TEST_CASE(short_row_fails) {
    const Scratch scratch;
    scratch.edit("preamp_dc.txt", "\n0 ", "\n");
    CHECK_THROWS(model::load_corner(scratch.path()));
}

TEST_CASE(empty_file_fails) {
    const Scratch scratch;
    scratch.write("offsets.txt", "# nothing here\n");
    CHECK_THROWS(model::load_corner(scratch.path()));
}

TEST_CASE(missing_key_fails) {
    const Scratch scratch;
    scratch.edit("levels.txt", "idle_mv", "idle_voltage");
    CHECK_THROWS(model::load_corner(scratch.path()));
}

TEST_CASE(garbled_key_line_fails) {
    const Scratch scratch;
    scratch.edit("clock_scalars.txt", "duty_error_ps         = 1.5", "duty_error_ps 1.5");
    CHECK_THROWS(model::load_corner(scratch.path()));
}

TEST_CASE(repeated_key_fails) {
    const Scratch scratch;
    scratch.write("levels.txt", scratch.read("levels.txt") + "zeros_mv = -170\n");
    CHECK_THROWS(model::load_corner(scratch.path()));
}

TEST_CASE(value_out_of_range_fails) {
    {
        const Scratch scratch;
        scratch.edit("clock.txt", "\n5 ", "\n64 ");
        CHECK_THROWS(model::load_corner(scratch.path()));
    }
    {
        const Scratch scratch;
        scratch.edit("clock.txt", "60.0000", "260.0000");
        CHECK_THROWS(model::load_corner(scratch.path()));
    }
    {
        const Scratch scratch;
        scratch.edit("clock_scalars.txt", "= 31.5", "= -31.5");
        CHECK_THROWS(model::load_corner(scratch.path()));
    }
    {
        const Scratch scratch;
        scratch.edit("preamp_step.txt", "300 0.99999969", "300 0.5");
        CHECK_THROWS(model::load_corner(scratch.path()));
    }
}

TEST_CASE(missing_code_fails) {
    const Scratch scratch;
    scratch.edit("slicer.txt", "\n63 ", "\n# 63 ");
    CHECK_THROWS(model::load_corner(scratch.path()));
}

TEST_CASE(coarse_pulse_step_fails) {
    const Scratch scratch;
    scratch.edit("pulses.txt", "\n2 ", "\n# 2 ");
    CHECK_THROWS(model::load_corner(scratch.path()));
}

TEST_MAIN("model_inputs")
