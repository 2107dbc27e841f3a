// ----------------------------------------------------------------------------
// test_options.cpp  command-line options of the tools
// ----------------------------------------------------------------------------
#include "options.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <exception>
#include <vector>

using Catch::Matchers::WithinAbs;

namespace {

measure::Options parse(const std::vector<const char*>& words) {
    std::vector<const char*> argv{"tool"};
    argv.insert(argv.end(), words.begin(), words.end());
    return measure::Options(static_cast<int>(argv.size()), argv.data(), {"wave", "from", "supply", "steps"});
}

}  // namespace

TEST_CASE("reads_names_numbers_and_repeats", "[options]") {
    const auto options = parse({"--wave", "w.txt", "--from", "-1.5e-9", "--supply", "a:v:i", "--supply", "b:v:i"});
    CHECK(options.text("wave") == "w.txt");
    CHECK_THAT(options.number("from"), WithinAbs(-1.5e-9, 1e-21));
    REQUIRE(options.texts("supply").size() == 2);
    CHECK(options.integer("steps", 200) == 200);
    CHECK(!options.has("steps"));
    CHECK_THROWS_AS(options.text("supply"), std::exception);
    CHECK_THROWS_AS(options.text("steps"), std::exception);
}

TEST_CASE("rejects_unknown_and_unpaired_options", "[options]") {
    CHECK_THROWS_AS(parse({"--colour", "red"}), std::exception);
    CHECK_THROWS_AS(parse({"--wave"}), std::exception);
    CHECK_THROWS_AS(parse({"--wave", "--from", "1"}), std::exception);
    CHECK_THROWS_AS(parse({"wave", "w.txt"}), std::exception);
}

TEST_CASE("rejects_garbled_numbers", "[options]") {
    CHECK_THROWS_AS(parse({"--from", "1e-9x"}).number("from"), std::exception);
    CHECK_THROWS_AS(parse({"--from", "nan"}).number("from"), std::exception);
    CHECK_THROWS_AS(parse({"--steps", "3.5"}).integer("steps"), std::exception);
    CHECK(parse({"--steps", "64"}).integer("steps") == 64);
}

TEST_CASE("splits_lists", "[options]") {
    const auto fields = measure::split_list("rx:v(a):i(vm)", ':');
    REQUIRE(fields.size() == 3);
    CHECK(fields[2] == "i(vm)");
    REQUIRE(measure::split_list("d0,,d2", ',').size() == 3);
}
