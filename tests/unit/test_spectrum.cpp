// ----------------------------------------------------------------------------
// test_spectrum.cpp  FFT, transforms and the channel pulse check
// ----------------------------------------------------------------------------
#include "spectrum.hpp"

#include "scratch_folder.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>

#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

using Catch::Matchers::WithinAbs;

namespace {

constexpr double pi = 3.14159265358979323846;

using measure::Complex;

// ----------------------------------------------------------------------------
// Known signals
// ----------------------------------------------------------------------------

// Trapezoid starting at start: rise, flat top, fall.
struct Trapezoid {
    double start = 20e-12;
    double edge = 20e-12;
    double top = 80e-12;
    double height = 1.0;

    std::vector<double> times() const {
        return {0.0, start, start + edge, start + edge + top, start + 2 * edge + top, 3e-9};
    }
    std::vector<double> values() const { return {0.0, 0.0, height, height, 0.0, 0.0}; }

    double at(double t) const {
        const double rise = (t - start) / edge;
        const double fall = (t - start - edge - top) / edge;
        if (rise <= 0.0) return 0.0;
        if (rise < 1.0) return height * rise;
        if (fall <= 0.0) return height;
        if (fall < 1.0) return height * (1.0 - fall);
        return 0.0;
    }
};

// Output of 1/(1 + s tau) for the trapezoid, as four ramps
double lowpass_output(const Trapezoid& pulse, double tau, double t) {
    const auto ramp = [tau](double x) { return x <= 0.0 ? 0.0 : x - tau * (1.0 - std::exp(-x / tau)); };
    const double t1 = pulse.start;
    const double t2 = pulse.start + pulse.edge + pulse.top;
    return pulse.height / pulse.edge
           * (ramp(t - t1) - ramp(t - t1 - pulse.edge) - ramp(t - t2) + ramp(t - t2 - pulse.edge));
}

measure::Spectrum make_spectrum(double step, std::size_t points, const std::function<Complex(double)>& transfer) {
    measure::Spectrum spectrum;
    spectrum.step = step;
    for (std::size_t k = 0; k < points; ++k) spectrum.values.push_back(transfer(static_cast<double>(k) * step));
    return spectrum;
}

Complex delay(double f, double seconds) { return std::polar(1.0, -2.0 * pi * f * seconds); }

// Largest error of the samples against a closed form over [0, until], as a share of 1
double worst_against(const measure::Samples& samples, const std::function<double(double)>& exact, double until) {
    double worst = 0.0;
    for (std::size_t n = 0; n < samples.values.size() && samples.time(n) <= until; ++n)
        worst = std::max(worst, std::fabs(samples.values[n] - exact(samples.time(n))));
    return worst;
}

// ----------------------------------------------------------------------------
// Table files
// ----------------------------------------------------------------------------

std::string s21_text(double step, std::size_t points, double seconds, double gain) {
    std::string text = " frequency s21_re s21_im\n";
    char line[160];
    for (std::size_t k = 0; k < points; ++k) {
        const double f = static_cast<double>(k) * step;
        const Complex h = gain * delay(f, seconds);
        std::snprintf(line, sizeof line, " %.12e %.12e %.12e\n", f, h.real(), h.imag());
        text += line;
    }
    return text;
}

// Source of 2 V open circuit, so the incident wave is the trapezoid itself
std::string pulse_text(const Trapezoid& pulse, double seconds, double gain) {
    std::string text = " time stimulus response\n";
    char line[160];
    for (int n = 0; n <= 3000; ++n) {
        const double t = n * 1e-12;
        std::snprintf(line, sizeof line, " %.12e %.12e %.12e\n", t, 2.0 * pulse.at(t), gain * pulse.at(t - seconds));
        text += line;
    }
    return text;
}

}  // namespace

// ----------------------------------------------------------------------------
// FFT
// ----------------------------------------------------------------------------

TEST_CASE("fft_matches_direct_dft", "[spectrum]") {
    const std::vector<Complex> input{{1.0, 0.0}, {2.0, -1.0}, {0.0, 3.0}, {-1.0, 0.5},
                                     {4.0, 0.0}, {0.5, 0.5}, {-2.0, 1.0}, {3.0, -3.0}};
    auto output = input;
    measure::fft(output, false);
    for (std::size_t k = 0; k < input.size(); ++k) {
        Complex sum(0.0, 0.0);
        for (std::size_t n = 0; n < input.size(); ++n)
            sum += input[n] * std::polar(1.0, -2.0 * pi * static_cast<double>(k * n) / 8.0);
        CHECK_THAT(output[k].real(), WithinAbs(sum.real(), 1e-12));
        CHECK_THAT(output[k].imag(), WithinAbs(sum.imag(), 1e-12));
    }

    // inverse undoes it, times the size
    measure::fft(output, true);
    for (std::size_t n = 0; n < input.size(); ++n) {
        CHECK_THAT(output[n].real() / 8.0, WithinAbs(input[n].real(), 1e-12));
        CHECK_THAT(output[n].imag() / 8.0, WithinAbs(input[n].imag(), 1e-12));
    }
}

TEST_CASE("fft_rejects_size_not_power_of_two", "[spectrum]") {
    std::vector<Complex> data(6);
    CHECK_THROWS_AS(measure::fft(data, false), std::exception);
}

// ----------------------------------------------------------------------------
// Transform of a piecewise-linear waveform
// ----------------------------------------------------------------------------

TEST_CASE("transform_of_triangle", "[spectrum]") {
    // peak 1 at T, zero at 0 and 2T: X(f) = T sinc^2(pi f T) exp(-j 2 pi f T)
    const double width = 50e-12;
    const std::vector<double> time{0.0, width, 2 * width};
    const std::vector<double> value{0.0, 1.0, 0.0};
    for (double f : {0.0, 1e6, 3.7e9, 10e9, 26e9}) {
        const double x = pi * f * width;
        const double magnitude = x == 0.0 ? width : width * std::pow(std::sin(x) / x, 2);
        const Complex expected = magnitude * delay(f, width);
        const Complex got = measure::fourier_transform(time, value, f);
        CHECK_THAT(got.real(), WithinAbs(expected.real(), 1e-9 * width));
        CHECK_THAT(got.imag(), WithinAbs(expected.imag(), 1e-9 * width));
    }
}

TEST_CASE("transform_rejects_bad_waveform", "[spectrum]") {
    CHECK_THROWS_AS(measure::fourier_transform({0.0, 1.0}, {0.0}, 1.0), std::exception);
    CHECK_THROWS_AS(measure::fourier_transform({0.0, 1.0, 1.0}, {0.0, 1.0, 0.0}, 1.0), std::exception);
}

// ----------------------------------------------------------------------------
// Response by inverse FFT
// ----------------------------------------------------------------------------

TEST_CASE("pure_delay_shifts_pulse", "[spectrum]") {
    const Trapezoid pulse;
    const double seconds = 137e-12;
    const auto spectrum = make_spectrum(50e6, 8001, [&](double f) { return delay(f, seconds); });
    const auto samples = measure::response(spectrum, pulse.times(), pulse.values(), 0.5e-12);

    // An ideal delay passes the corners whole, so cutting the band at 400 GHz
    // leaves about 0.6% of ringing there.
    CHECK(samples.step <= 0.5e-12);
    CHECK(worst_against(samples, [&](double t) { return pulse.at(t - seconds); }, 3e-9) < 1e-2);

    // a delay of the wrong sign lands the pulse elsewhere
    CHECK(worst_against(samples, [&](double t) { return pulse.at(t + seconds); }, 3e-9) > 0.9);
}

TEST_CASE("first_order_lowpass_matches_closed_form", "[spectrum]") {
    const Trapezoid pulse;
    const double tau = 1.0 / (2.0 * pi * 5e9);
    const auto spectrum = make_spectrum(50e6, 8001, [&](double f) { return 1.0 / Complex(1.0, 2.0 * pi * f * tau); });
    const auto samples = measure::response(spectrum, pulse.times(), pulse.values(), 0.5e-12);

    const auto exact = [&](double t) { return lowpass_output(pulse, tau, t); };
    CHECK(worst_against(samples, exact, 3e-9) < 1e-3);

    // doubled gain and swapped sign both show
    CHECK(worst_against(samples, [&](double t) { return 2.0 * exact(t); }, 3e-9) > 0.5);
    CHECK(worst_against(samples, [&](double t) { return -exact(t); }, 3e-9) > 1.0);
}

TEST_CASE("response_rejects_bad_stimulus", "[spectrum]") {
    const auto spectrum = make_spectrum(1e9, 101, [](double) { return Complex(1.0, 0.0); });
    const Trapezoid pulse;

    // outlasts the 1 ns period
    CHECK_THROWS_AS(measure::response(spectrum, pulse.times(), pulse.values(), 1e-12), std::exception);

    // does not return to zero
    const auto short_spectrum = make_spectrum(100e6, 101, [](double) { return Complex(1.0, 0.0); });
    CHECK_THROWS_AS(measure::response(short_spectrum, {0.0, 1e-9, 2e-9}, {0.0, 1.0, 1.0}, 1e-12), std::exception);
    CHECK_THROWS_AS(measure::response(short_spectrum, {0.0, 1e-9}, {0.0, 0.0}, 1e-12), std::exception);
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

TEST_CASE("largest_error_found_early_or_late", "[spectrum]") {
    measure::Samples reference;
    reference.step = 1e-12;
    reference.values.assign(101, 0.0);
    reference.values[50] = 2.0;
    const std::vector<double> time{0.0, 100e-12};

    // error of 0.5 early and 0.1 late, then the other way round
    std::vector<double> grid, early, late;
    for (int n = 0; n <= 100; ++n) {
        grid.push_back(n * 1e-12);
        early.push_back(reference.values[n] + (n == 10 ? 0.5 : 0.0) + (n == 90 ? 0.1 : 0.0));
        late.push_back(reference.values[n] + (n == 10 ? 0.1 : 0.0) + (n == 90 ? 0.5 : 0.0));
    }
    CHECK_THAT(measure::largest_error_pct(reference, grid, early), WithinAbs(25.0, 1e-9));
    CHECK_THAT(measure::largest_error_pct(reference, grid, late), WithinAbs(25.0, 1e-9));
    CHECK_THAT(measure::largest_error_pct(reference, grid, reference.values), WithinAbs(0.0, 1e-12));
    CHECK_THROWS_AS(measure::largest_error_pct(reference, {1e-9, 2e-9}, {0.0, 0.0}), std::exception);
}

// ----------------------------------------------------------------------------
// Spectrum tables and the whole check
// ----------------------------------------------------------------------------

TEST_CASE("spectrum_grid_must_start_at_zero_and_be_uniform", "[spectrum]") {
    const test_files::ScratchFolder scratch("test_spectrum");
    const auto good = measure::read_table(scratch.write("s21_good.txt", s21_text(1e9, 5, 0.0, 1.0)));
    REQUIRE(measure::read_spectrum(good, "s21_re", "s21_im").values.size() == 5);

    const auto offset = measure::read_table(
        scratch.write("s21_offset.txt", " frequency s21_re s21_im\n 1e9 1 0\n 2e9 1 0\n 3e9 1 0\n"));
    CHECK_THROWS_AS(measure::read_spectrum(offset, "s21_re", "s21_im"), std::exception);

    const auto uneven = measure::read_table(
        scratch.write("s21_uneven.txt", " frequency s21_re s21_im\n 0 1 0\n 1e9 1 0\n 2.5e9 1 0\n"));
    CHECK_THROWS_AS(measure::read_spectrum(uneven, "s21_re", "s21_im"), std::exception);
    CHECK_THROWS_AS(measure::read_spectrum(good, "s21_re", "s21_phase"), std::exception);
}

TEST_CASE("pulse_check_on_files", "[spectrum]") {
    const test_files::ScratchFolder scratch("test_spectrum");
    const Trapezoid pulse;
    const double seconds = 83e-12;
    const auto s21 = scratch.write("pulse_s21.txt", s21_text(25e6, 8001, seconds, 1.0));

    const auto right = scratch.write("pulse_right.txt", pulse_text(pulse, seconds, 1.0));
    CHECK(measure::pulse_error_pct(s21, right) < 2.0);

    // doubled gain, swapped sign, wrong delay
    CHECK_THAT(measure::pulse_error_pct(s21, scratch.write("pulse_double.txt", pulse_text(pulse, seconds, 2.0))),
               WithinAbs(100.0, 1.0));
    CHECK_THAT(measure::pulse_error_pct(s21, scratch.write("pulse_negative.txt", pulse_text(pulse, seconds, -1.0))),
               WithinAbs(200.0, 1.0));
    CHECK(measure::pulse_error_pct(s21, scratch.write("pulse_late.txt", pulse_text(pulse, seconds + 20e-12, 1.0))) > 50.0);
}

TEST_CASE("pulse_check_fails_on_missing_or_garbled_files", "[spectrum]") {
    const test_files::ScratchFolder scratch("test_spectrum");
    const Trapezoid pulse;
    const auto s21 = scratch.write("pulse_s21_ok.txt", s21_text(25e6, 4001, 50e-12, 1.0));
    const auto good = scratch.write("pulse_ok.txt", pulse_text(pulse, 50e-12, 1.0));
    CHECK_THROWS_AS(measure::pulse_error_pct(scratch.path("no_such_s21.txt"), good), std::exception);
    CHECK_THROWS_AS(measure::pulse_error_pct(s21, scratch.path("no_such_pulse.txt")), std::exception);
    CHECK_THROWS_AS(measure::pulse_error_pct(s21, scratch.write("pulse_garbled.txt", " time stimulus response\n 0 0 0\n 1e-12 x 0\n")),
                    std::exception);
    CHECK_THROWS_AS(measure::pulse_error_pct(s21, scratch.write("pulse_columns.txt", " time v(src) v(out)\n 0 0 0\n 1e-12 0 0\n")),
                    std::exception);
    CHECK_THROWS_AS(measure::pulse_error_pct(scratch.write("s21_garbled.txt", " frequency s21_re\n 0 1\n 1e9 nan?\n"), good),
                    std::exception);
}
