// ----------------------------------------------------------------------------
// test_bits.cpp  PRBS sources, bit sampling and comparison
// ----------------------------------------------------------------------------
#include "bits.hpp"

#include "scratch_folder.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <algorithm>
#include <cmath>
#include <exception>
#include <fstream>
#include <set>
#include <string>
#include <vector>

using Catch::Matchers::WithinAbs;

namespace {

std::string as_text(const std::vector<int>& bits) {
    std::string text;
    for (const int bit : bits) text += bit ? '1' : '0';
    return text;
}

std::vector<int> flipped(std::vector<int> bits, const std::vector<std::size_t>& positions) {
    for (const auto i : positions) bits[i] ^= 1;
    return bits;
}

std::vector<int> slice(const std::vector<int>& bits, std::size_t start, std::size_t count) {
    return std::vector<int>(bits.begin() + static_cast<long>(start), bits.begin() + static_cast<long>(start + count));
}

// clock of 800 ps period rising at 1 ns, one rising edge a word, 20 ps edges
measure::Table clocked_words(const std::vector<std::vector<int>>& words) {
    measure::Table table;
    table.names = {"time", "clk"};
    for (std::size_t j = 0; j < words.front().size(); ++j) table.names.push_back("d" + std::to_string(j));
    table.columns.assign(table.names.size(), {});

    const double period = 800e-12;
    const double edge = 20e-12;
    const double high = 0.7;
    const auto ramp = [&](double t, double start) { return std::clamp((t - start) / edge, 0.0, 1.0); };
    const std::size_t points = static_cast<std::size_t>((0.9e-9 + period * words.size()) / 5e-12);
    for (std::size_t n = 0; n <= points; ++n) {
        const double t = n * 5e-12;
        table.columns[0].push_back(t);

        // clock high from 1 ns + k period for half a period
        const double phase = std::fmod(t - 1e-9 + 10 * period, period);
        double clock = phase < period / 2 ? ramp(phase, -edge / 2) : 1.0 - ramp(phase, period / 2 - edge / 2);
        if (t < 1e-9 - edge) clock = 0.0;
        table.columns[1].push_back(clock * high);

        // word k holds from 200 ps after rising edge k - 1 to 200 ps after edge k
        const long word = std::clamp(static_cast<long>(std::floor((t - 1e-9 - 200e-12) / period)) + 1, 0L,
                                     static_cast<long>(words.size()) - 1);
        for (std::size_t j = 0; j < words.front().size(); ++j)
            table.columns[2 + j].push_back(words[static_cast<std::size_t>(word)][j] * high);
    }
    return table;
}

}  // namespace

// ----------------------------------------------------------------------------
// PRBS
// ----------------------------------------------------------------------------

TEST_CASE("prbs7_known_prefix", "[bits]") {
    const auto bits = measure::prbs(7, 0x7f, 24);
    CHECK(as_text(bits) == "000000100000110000101000");
}

TEST_CASE("prbs_follows_its_polynomial_not_the_reciprocal", "[bits]") {
    const int orders[] = {7, 9, 11, 31};
    const int taps[] = {6, 5, 9, 28};
    for (int n = 0; n < 4; ++n) {
        const int order = orders[n];
        const auto bits = measure::prbs(order, 1, 400);
        bool reciprocal_holds = true;
        for (std::size_t i = static_cast<std::size_t>(order); i < bits.size(); ++i) {
            CHECK(bits[i] == (bits[i - order] ^ bits[i - taps[n]]));
            if (bits[i] != (bits[i - order] ^ bits[i - (order - taps[n])])) reciprocal_holds = false;
        }
        CHECK(!reciprocal_holds);
    }
}

TEST_CASE("prbs_is_maximal_length", "[bits]") {
    for (const int order : {7, 9, 11}) {
        const std::size_t period = (std::size_t{1} << order) - 1;
        const auto bits = measure::prbs(order, 0x55 & ((1u << order) - 1), 2 * period + order);
        std::set<unsigned> windows;
        std::size_t ones = 0;
        for (std::size_t i = 0; i < period; ++i) {
            CHECK(bits[i + period] == bits[i]);
            ones += static_cast<std::size_t>(bits[i]);
            unsigned window = 0;
            for (int j = 0; j < order; ++j) window = (window << 1) | static_cast<unsigned>(bits[i + j]);
            windows.insert(window);
        }
        CHECK(ones == (period + 1) / 2);
        REQUIRE(windows.size() == period);
    }
}

TEST_CASE("prbs_rejects_bad_seed_and_order", "[bits]") {
    CHECK_THROWS_AS(measure::prbs(7, 0, 10), std::exception);
    CHECK_THROWS_AS(measure::prbs(7, 0x80, 10), std::exception);
    CHECK_THROWS_AS(measure::prbs(8, 1, 10), std::exception);
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

TEST_CASE("compare_finds_shift_and_counts_errors", "[bits]") {
    const auto sent = measure::prbs(7, 0x7f, 400);
    std::vector<int> received(12, 1);
    const auto payload = flipped(slice(sent, 53, 254), {0, 100, 253});
    received.insert(received.end(), payload.begin(), payload.end());

    const auto result = measure::compare_aligned(sent, received, 12);
    CHECK(result.errors == 3);
    CHECK(result.bits == 254);
    CHECK(result.shift == 53);
}

TEST_CASE("compare_picks_fewest_errors_in_either_order", "[bits]") {
    const auto pattern = measure::prbs(11, 0x3a5, 100);
    const auto filler = measure::prbs(9, 0x1ff, 30);
    const auto build = [&](const std::vector<std::vector<int>>& copies) {
        std::vector<int> sent;
        for (const auto& copy : copies) {
            sent.insert(sent.end(), filler.begin(), filler.end());
            sent.insert(sent.end(), copy.begin(), copy.end());
        }
        return sent;
    };
    const auto two = flipped(pattern, {5, 50});
    const auto four = flipped(pattern, {1, 2, 3, 99});
    const auto five = flipped(pattern, {10, 20, 30, 40, 60});

    const auto middle = measure::compare_aligned(build({five, two, four}), pattern, 0);
    CHECK(middle.errors == 2);
    CHECK(middle.shift == 160);

    const auto first = measure::compare_aligned(build({two, five, four}), pattern, 0);
    CHECK(first.errors == 2);
    CHECK(first.shift == 30);

    const auto last = measure::compare_aligned(build({four, five, two}), pattern, 0);
    CHECK(last.errors == 2);
    CHECK(last.shift == 290);
}

TEST_CASE("compare_counts_inverted_data_as_errors", "[bits]") {
    const auto sent = measure::prbs(7, 0x7f, 300);
    auto received = slice(sent, 20, 200);
    for (auto& bit : received) bit ^= 1;
    const auto result = measure::compare_aligned(sent, received, 0);
    CHECK(result.errors > 50);
}

TEST_CASE("compare_rejects_short_streams", "[bits]") {
    const auto sent = measure::prbs(7, 0x7f, 100);
    CHECK_THROWS_AS(measure::compare_aligned(sent, slice(sent, 0, 10), 10), std::exception);
    CHECK_THROWS_AS(measure::compare_aligned(sent, measure::prbs(7, 0x7f, 120), 10), std::exception);
    CHECK_THROWS_AS(measure::compare_aligned(sent, {}, 0), std::exception);
}

TEST_CASE("read_bits_ignores_whitespace", "[bits]") {
    const test_files::ScratchFolder scratch("test_bits");
    const auto bits = measure::read_bits(scratch.write("bits_ok.txt", "0101 1\n10\n\t1"));
    CHECK(as_text(bits) == "01011101");
}

TEST_CASE("read_bits_rejects_garbage", "[bits]") {
    const test_files::ScratchFolder scratch("test_bits");
    CHECK_THROWS_AS(measure::read_bits(scratch.write("bits_bad.txt", "0101x1\n")), std::exception);
    CHECK_THROWS_AS(measure::read_bits(scratch.write("bits_two.txt", "01 2\n")), std::exception);
    CHECK_THROWS_AS(measure::read_bits(scratch.write("bits_empty.txt", " \n\n")), std::exception);
    CHECK_THROWS_AS(measure::read_bits(scratch.path("no_such_bits.txt")), std::exception);
}

// ----------------------------------------------------------------------------
// Sampling
// ----------------------------------------------------------------------------

TEST_CASE("crossings_interpolate_in_each_direction", "[bits]") {
    const std::vector<double> t{0.0, 1e-9, 1.02e-9, 2e-9, 2.04e-9, 3e-9};
    const std::vector<double> v{0.0, 0.0, 0.7, 0.7, 0.0, 0.0};
    const auto up = measure::crossings(t, v, 0.35, measure::Edge::rising, 0.0);
    const auto down = measure::crossings(t, v, 0.35, measure::Edge::falling, 0.0);
    REQUIRE(up.size() == 1);
    REQUIRE(down.size() == 1);
    CHECK_THAT(up[0] / 1e-12, WithinAbs(1010.0, 1e-3));
    CHECK_THAT(down[0] / 1e-12, WithinAbs(2020.0, 1e-3));
    REQUIRE(measure::crossings(t, v, 0.35, measure::Edge::rising, 1.5e-9).empty());
    CHECK_THROWS_AS(measure::crossings(t, v, 0.35, measure::Edge::rising, 4e-9), std::exception);
}

TEST_CASE("sample_words_follow_the_chosen_edge", "[bits]") {
    const std::vector<std::vector<int>> words{{1, 0, 0, 0}, {0, 1, 0, 1}, {1, 1, 0, 0}, {0, 0, 1, 1}};
    const auto table = clocked_words(words);
    const std::vector<std::string> data{"d0", "d1", "d2", "d3"};

    // data move 200 ps after each rising edge, so a falling edge sees the next word
    const auto rising = measure::sample_words(table, "clk", measure::Edge::rising, data, 0.35, 0.0);
    const auto falling = measure::sample_words(table, "clk", measure::Edge::falling, data, 0.35, 0.0);
    CHECK(as_text(rising) == "1000010111000011");
    CHECK(as_text(falling) == "0101110000110011");

    const auto late = measure::sample_words(table, "clk", measure::Edge::rising, data, 0.35, 1.5e-9);
    CHECK(as_text(late) == "010111000011");
}

TEST_CASE("sample_words_keep_the_column_order", "[bits]") {
    const std::vector<std::vector<int>> words{{1, 0, 0, 0}, {0, 1, 0, 1}};
    const auto table = clocked_words(words);
    const auto bits = measure::sample_words(table, "clk", measure::Edge::rising, {"d3", "d2", "d1", "d0"}, 0.35, 0.0);
    CHECK(as_text(bits) == "00011010");
}

TEST_CASE("sample_words_reject_missing_columns_and_edges", "[bits]") {
    const auto table = clocked_words({{1, 0}, {0, 1}});
    CHECK_THROWS_AS(measure::sample_words(table, "clk", measure::Edge::rising, {"d0", "d9"}, 0.35, 0.0),
                    std::exception);
    CHECK_THROWS_AS(measure::sample_words(table, "nope", measure::Edge::rising, {"d0"}, 0.35, 0.0), std::exception);
    CHECK_THROWS_AS(measure::sample_words(table, "clk", measure::Edge::rising, {}, 0.35, 0.0), std::exception);
    CHECK_THROWS_AS(measure::sample_words(table, "clk", measure::Edge::rising, {"d0"}, 0.9, 0.0), std::exception);
    CHECK_THROWS_AS(measure::parse_edge("both"), std::exception);
}
