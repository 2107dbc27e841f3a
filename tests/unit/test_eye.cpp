// ----------------------------------------------------------------------------
// test_eye.cpp  eye height, width and centre
// ----------------------------------------------------------------------------
#include "bits.hpp"
#include "eye.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <algorithm>
#include <cmath>
#include <exception>
#include <vector>

using Catch::Matchers::WithinAbs;

namespace {

constexpr double ui = 100e-12;
constexpr double ps = 1e-12;

struct Wave {
    std::vector<double> time;
    std::vector<double> v;
};

// NRZ levels, bit k starting at start + k ui + skew(k) with a linear edge of
// `rise` from the previous level, on a 1 ps grid
Wave nrz(const std::vector<double>& levels, double start, double rise, double skew_even, double skew_odd) {
    Wave wave;
    const double end = start + (levels.size() + 2) * ui;
    for (double t = 0.0; t <= end; t += ps) {
        double value = 0.0;
        double previous = 0.0;
        for (std::size_t k = 0; k < levels.size(); ++k) {
            const double edge = start + k * ui + (k % 2 ? skew_odd : skew_even);
            if (t < edge) break;
            value += (levels[k] - previous) * std::min((t - edge) / rise, 1.0);
            previous = levels[k];
        }
        wave.time.push_back(t);
        wave.v.push_back(value);
    }
    return wave;
}

std::vector<double> levels_of(const std::vector<int>& bits, double high, double low) {
    std::vector<double> levels;
    for (const int bit : bits) levels.push_back(bit ? high : low);
    return levels;
}

measure::EyeSetup setup_at(double t0, int max_offset) {
    measure::EyeSetup setup;
    setup.ui = ui;
    setup.t0 = t0;
    setup.from = 6e-9;
    setup.to = 28e-9;
    setup.max_offset = max_offset;
    setup.phase_steps = 200;
    return setup;
}

// first bit of the given value at or after `from`
std::size_t next_bit(const std::vector<int>& bits, int value, std::size_t from) {
    for (std::size_t k = from; k < bits.size(); ++k)
        if (bits[k] == value) return k;
    return bits.size();
}

}  // namespace

// ----------------------------------------------------------------------------
// Known eyes
// ----------------------------------------------------------------------------

// Edges of 40 ps crossing mid-level at 20 ps, with +-5 ps of pattern skew:
// open from 25 ps to 115 ps, so 0.9 UI centred at 70 ps.
TEST_CASE("clean_eye_with_skewed_edges", "[eye]") {
    const auto bits = measure::prbs(7, 0x7f, 300);
    const double start = 1e-9 + 3 * ui;
    const auto wave = nrz(levels_of(bits, 0.1, -0.1), start, 40 * ps, 5 * ps, -5 * ps);

    const auto eye = measure::measure_eye(wave.time, wave.v, bits, setup_at(1e-9, 5));
    CHECK_THAT(eye.height, WithinAbs(0.2, 1e-9));
    CHECK_THAT(eye.width_ui, WithinAbs(0.9, 0.002));
    CHECK_THAT(eye.centre / ps, WithinAbs(70.0, 0.3));
    CHECK(eye.bit_offset == 3);
    CHECK_THAT((eye.centre_time - start) / ps, WithinAbs(70.0, 0.3));
    CHECK(eye.bits >= 219);
    CHECK(eye.bits <= 221);
}

TEST_CASE("negative_offset_is_found", "[eye]") {
    const auto bits = measure::prbs(7, 0x7f, 300);
    const double start = 1.3e-9;
    const auto wave = nrz(levels_of(bits, 0.1, -0.1), start, 40 * ps, 5 * ps, -5 * ps);

    const auto eye = measure::measure_eye(wave.time, wave.v, bits, setup_at(start + 2 * ui, 3));
    CHECK(eye.bit_offset == -2);
    CHECK_THAT(eye.height, WithinAbs(0.2, 1e-9));
    CHECK_THAT((eye.centre_time - start) / ps, WithinAbs(70.0, 0.3));
}

TEST_CASE("offset_outside_the_search_gives_a_closed_eye", "[eye]") {
    const auto bits = measure::prbs(7, 0x7f, 300);
    const auto wave = nrz(levels_of(bits, 0.1, -0.1), 1e-9 + 3 * ui, 40 * ps, 5 * ps, -5 * ps);

    const auto eye = measure::measure_eye(wave.time, wave.v, bits, setup_at(1e-9, 1));
    CHECK(eye.height < 0.0);
    CHECK(eye.width_ui == 0.0);
}

// Edges 60 ps into the expected bit: the open span runs across the bit
// boundary and the centre lands 30 ps into the next bit.
TEST_CASE("eye_across_the_bit_boundary", "[eye]") {
    const auto bits = measure::prbs(7, 0x7f, 300);
    const double start = 1e-9 + 3 * ui + 60 * ps;
    const auto wave = nrz(levels_of(bits, 0.1, -0.1), start, 40 * ps, 5 * ps, -5 * ps);

    const auto eye = measure::measure_eye(wave.time, wave.v, bits, setup_at(1e-9, 5));
    CHECK_THAT(eye.width_ui, WithinAbs(0.9, 0.002));
    CHECK(eye.bit_offset == 4);
    CHECK_THAT(eye.centre / ps, WithinAbs(30.0, 0.3));
    CHECK_THAT((eye.centre_time - start) / ps, WithinAbs(70.0, 0.3));
}

// ----------------------------------------------------------------------------
// Worst one, worst zero and best phase
// ----------------------------------------------------------------------------

TEST_CASE("weak_one_early_and_weak_zero_late", "[eye]") {
    const auto bits = measure::prbs(7, 0x7f, 300);
    const double start = 1e-9;
    auto levels = levels_of(bits, 0.1, -0.1);
    levels[next_bit(bits, 1, 60)] = 0.03;
    levels[next_bit(bits, 0, 200)] = -0.06;
    const auto wave = nrz(levels, start, 20 * ps, 0.0, 0.0);
    const auto setup = setup_at(start, 2);

    const auto opening = measure::eye_opening(wave.time, wave.v, bits, setup, 0, 60 * ps);
    CHECK_THAT(opening.height, WithinAbs(0.03 - (-0.06), 1e-9));
    CHECK_THAT(measure::measure_eye(wave.time, wave.v, bits, setup).height, WithinAbs(0.09, 1e-9));
}

TEST_CASE("weak_zero_early_and_weak_one_late", "[eye]") {
    const auto bits = measure::prbs(7, 0x7f, 300);
    const double start = 1e-9;
    auto levels = levels_of(bits, 0.1, -0.1);
    levels[next_bit(bits, 0, 60)] = -0.02;
    levels[next_bit(bits, 1, 200)] = 0.05;
    const auto wave = nrz(levels, start, 20 * ps, 0.0, 0.0);
    const auto setup = setup_at(start, 2);

    const auto opening = measure::eye_opening(wave.time, wave.v, bits, setup, 0, 60 * ps);
    CHECK_THAT(opening.height, WithinAbs(0.05 - (-0.02), 1e-9));
    CHECK_THAT(measure::measure_eye(wave.time, wave.v, bits, setup).height, WithinAbs(0.07, 1e-9));
}

TEST_CASE("best_phase_early_or_late_in_the_bit", "[eye]") {
    const auto bits = measure::prbs(7, 0x7f, 300);
    const double start = 1e-9;
    for (const double peak : {30 * ps, 80 * ps}) {
        // each bit swings 50 mV, rising to 100 mV at the peak phase
        Wave wave;
        for (double t = 0.0; t <= start + 302 * ui; t += ps) {
            const double k = std::floor((t - start) / ui);
            double value = 0.0;
            if (k >= 0 && k < bits.size()) {
                const double phase = t - start - k * ui;
                const double size = 0.05 + 0.05 * std::max(0.0, 1.0 - std::fabs(phase - peak) / (50 * ps));
                value = bits[static_cast<std::size_t>(k)] ? size : -size;
            }
            wave.time.push_back(t);
            wave.v.push_back(value);
        }
        const auto eye = measure::measure_eye(wave.time, wave.v, bits, setup_at(start, 2));
        CHECK_THAT(eye.height, WithinAbs(0.2, 2e-3));
        CHECK(eye.bit_offset == 0);
    }
}

TEST_CASE("wrong_bit_closes_the_eye", "[eye]") {
    const auto bits = measure::prbs(7, 0x7f, 300);
    auto levels = levels_of(bits, 0.1, -0.1);
    levels[next_bit(bits, 1, 150)] = -0.15;
    const auto wave = nrz(levels, 1e-9, 20 * ps, 0.0, 0.0);

    const auto eye = measure::measure_eye(wave.time, wave.v, bits, setup_at(1e-9, 0));
    CHECK_THAT(eye.height, WithinAbs(-0.05, 1e-9));
    CHECK(eye.width_ui == 0.0);
}

// ----------------------------------------------------------------------------
// Width at the slicer's own threshold
// ----------------------------------------------------------------------------

// Levels +100 and -50 mV with 40 ps edges: some threshold separates ones from
// zeros at every phase, but a slicer fixed at +70 mV sees a rising one only
// 32 ps into the bit and a falling one only until 8 ps into the next, so it
// opens over 76 ps. At -70 mV it never opens.
TEST_CASE("fixed_threshold_narrows_the_eye", "[eye]") {
    const auto bits = measure::prbs(7, 0x7f, 300);
    const auto wave = nrz(levels_of(bits, 0.1, -0.05), 1e-9, 40 * ps, 0.0, 0.0);
    auto setup = setup_at(1e-9, 1);

    setup.threshold = 0.07;
    const auto eye = measure::measure_eye(wave.time, wave.v, bits, setup);
    CHECK_THAT(eye.width_ui, WithinAbs(1.0, 0.002));
    CHECK_THAT(eye.width_threshold_ui, WithinAbs(0.76, 0.003));
    CHECK_THAT(eye.height, WithinAbs(0.15, 1e-9));

    setup.threshold = 0.025;
    CHECK_THAT(measure::measure_eye(wave.time, wave.v, bits, setup).width_threshold_ui, WithinAbs(1.0, 0.002));

    setup.threshold = -0.07;
    CHECK(measure::measure_eye(wave.time, wave.v, bits, setup).width_threshold_ui == 0.0);
}

// ----------------------------------------------------------------------------
// Bad input
// ----------------------------------------------------------------------------

TEST_CASE("bad_input_fails", "[eye]") {
    const auto bits = measure::prbs(7, 0x7f, 300);
    const auto wave = nrz(levels_of(bits, 0.1, -0.1), 1e-9, 20 * ps, 0.0, 0.0);

    auto setup = setup_at(1e-9, 0);
    setup.to = 40e-9;
    CHECK_THROWS_AS(measure::measure_eye(wave.time, wave.v, bits, setup), std::exception);

    setup = setup_at(1e-9, 0);
    setup.from = setup.to;
    CHECK_THROWS_AS(measure::measure_eye(wave.time, wave.v, bits, setup), std::exception);

    setup = setup_at(1e-9, 0);
    setup.ui = 0.0;
    CHECK_THROWS_AS(measure::measure_eye(wave.time, wave.v, bits, setup), std::exception);

    setup = setup_at(1e-9, 0);
    setup.phase_steps = 2;
    CHECK_THROWS_AS(measure::measure_eye(wave.time, wave.v, bits, setup), std::exception);

    CHECK_THROWS_AS(measure::measure_eye(wave.time, wave.v, {}, setup_at(1e-9, 0)), std::exception);
    CHECK_THROWS_AS(measure::measure_eye(wave.time, wave.v, std::vector<int>(300, 1), setup_at(1e-9, 0)),
                    std::exception);
}
