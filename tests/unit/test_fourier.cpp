// ----------------------------------------------------------------------------
// test_fourier.cpp  single-frequency component and raw peak-to-peak
// ----------------------------------------------------------------------------
#include "fourier.hpp"

#include "sampled_wave.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cmath>
#include <exception>
#include <functional>
#include <vector>

using Catch::Matchers::WithinAbs;

namespace {

constexpr double pi = 3.14159265358979323846;

using test_signals::sampled;

double two_tone(double t) {
    return 0.7 + 0.015 * std::cos(2 * pi * 510e6 * t + 0.4) + 0.020 * std::cos(2 * pi * 1.3e9 * t + 1.1);
}

double one_tone(double t) {
    return 0.7 + 0.015 * std::cos(2 * pi * 510e6 * t + 0.4);
}

}  // namespace

// 15 mV at 510 MHz under 20 mV at 1.3 GHz and 0.7 V of DC. The 1.3 GHz tone
// is not periodic in the 29 periods used, so it leaks by about 0.2%.
TEST_CASE("two_tone_gives_the_510_mhz_amplitude", "[fourier]") {
    const auto wave = sampled(two_tone, 62e-9);
    const auto tone = measure::fourier_component(wave.time, wave.v, 510e6, 3.1e-9, 60e-9);
    CHECK(tone.periods == 29);
    CHECK_THAT(2.0 * tone.amplitude * 1e3, WithinAbs(30.0, 0.1));
    CHECK_THAT(tone.phase, WithinAbs(0.4, 0.01));
    CHECK_THAT((tone.to - tone.from) * 1e9, WithinAbs(29 / 0.51, 1e-6));
}

TEST_CASE("only_whole_periods_are_used", "[fourier]") {
    const auto wave = sampled(one_tone, 10e-9);
    const auto tone = measure::fourier_component(wave.time, wave.v, 510e6, 1e-9, 1e-9 + 2.7 / 510e6);
    CHECK(tone.periods == 2);
    CHECK_THAT(2.0 * tone.amplitude * 1e3, WithinAbs(30.0, 0.01));
}

TEST_CASE("exact_whole_window_keeps_every_period", "[fourier]") {
    const auto wave = sampled(one_tone, 30e-9);
    const auto tone = measure::fourier_component(wave.time, wave.v, 510e6, 2e-9, 2e-9 + 12 / 510e6);
    CHECK(tone.periods == 12);
    CHECK_THAT(2.0 * tone.amplitude * 1e3, WithinAbs(30.0, 0.01));
}

TEST_CASE("raw_peak_to_peak_of_one_tone", "[fourier]") {
    const auto wave = sampled(one_tone, 10e-9);
    CHECK_THAT(measure::peak_to_peak(wave.time, wave.v, 1e-9, 9e-9) * 1e3, WithinAbs(30.0, 0.01));
    CHECK_THAT(measure::peak_to_peak(wave.time, wave.v, 1e-9, 1.01e-9) * 1e3,
               WithinAbs(std::fabs(one_tone(1.01e-9) - one_tone(1e-9)) * 1e3, 1e-3));
}

TEST_CASE("bad_window_fails", "[fourier]") {
    const auto wave = sampled(one_tone, 10e-9);
    CHECK_THROWS_AS(measure::fourier_component(wave.time, wave.v, 510e6, 1e-9, 12e-9), std::exception);
    CHECK_THROWS_AS(measure::fourier_component(wave.time, wave.v, 510e6, 1e-9, 2.5e-9), std::exception);
    CHECK_THROWS_AS(measure::fourier_component(wave.time, wave.v, 0.0, 1e-9, 9e-9), std::exception);
    CHECK_THROWS_AS(measure::fourier_component(wave.time, wave.v, 510e6, 5e-9, 4e-9), std::exception);
    CHECK_THROWS_AS(measure::peak_to_peak(wave.time, wave.v, -1e-9, 9e-9), std::exception);
}
