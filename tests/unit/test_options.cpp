// ----------------------------------------------------------------------------
// test_options.cpp  command-line options of the tools
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "options.hpp"

#include <vector>

namespace {

measure::Options parse(const std::vector<const char*>& words) {
    std::vector<const char*> argv{"tool"};
    argv.insert(argv.end(), words.begin(), words.end());
    return measure::Options(static_cast<int>(argv.size()), argv.data(), {"wave", "from", "supply", "steps"});
}

}  // namespace

TEST_CASE(reads_names_numbers_and_repeats) {
    const auto options = parse({"--wave", "w.txt", "--from", "-1.5e-9", "--supply", "a:v:i", "--supply", "b:v:i"});
    CHECK(options.text("wave") == "w.txt");
    CHECK_NEAR(options.number("from"), -1.5e-9, 1e-21);
    CHECK(options.texts("supply").size() == 2);
    CHECK(options.integer("steps", 200) == 200);
    CHECK(!options.has("steps"));
    CHECK_THROWS(options.text("supply"));
    CHECK_THROWS(options.text("steps"));
}

TEST_CASE(rejects_unknown_and_unpaired_options) {
    CHECK_THROWS(parse({"--colour", "red"}));
    CHECK_THROWS(parse({"--wave"}));
    CHECK_THROWS(parse({"--wave", "--from", "1"}));
    CHECK_THROWS(parse({"wave", "w.txt"}));
}

TEST_CASE(rejects_garbled_numbers) {
    CHECK_THROWS(parse({"--from", "1e-9x"}).number("from"));
    CHECK_THROWS(parse({"--from", "nan"}).number("from"));
    CHECK_THROWS(parse({"--steps", "3.5"}).integer("steps"));
    CHECK(parse({"--steps", "64"}).integer("steps") == 64);
}

TEST_CASE(splits_lists) {
    const auto fields = measure::split_list("rx:v(a):i(vm)", ':');
    CHECK(fields.size() == 3 && fields[2] == "i(vm)");
    CHECK(measure::split_list("d0,,d2", ',').size() == 3);
}

TEST_MAIN("options")
