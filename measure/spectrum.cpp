// ----------------------------------------------------------------------------
// spectrum.cpp  transfer functions and their inverse transforms
// ----------------------------------------------------------------------------
#include "spectrum.hpp"

#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <memory>
#include <stdexcept>
#include <type_traits>

namespace measure {

namespace {

constexpr double pi = 3.14159265358979323846;

bool is_power_of_two(std::size_t n) { return n > 0 && (n & (n - 1)) == 0; }

// sin(x)/x and (sin(x) - x cos(x))/x^2, by series near zero
double sinc(double x) {
    if (std::fabs(x) < 1e-2) return 1.0 - x * x / 6.0 + x * x * x * x / 120.0;
    return std::sin(x) / x;
}

double slope_kernel(double x) {
    if (std::fabs(x) < 1e-2) return x / 3.0 - x * x * x / 30.0 + x * x * x * x * x / 840.0;
    return (std::sin(x) - x * std::cos(x)) / (x * x);
}

}  // namespace

// ----------------------------------------------------------------------------
// Spectrum from a table
// ----------------------------------------------------------------------------

Spectrum read_spectrum(const Table& table, const std::string& real_name, const std::string& imag_name) {
    const auto& f = table.scale();
    const auto& re = table.column(real_name);
    const auto& im = table.column(imag_name);

    const double step = f[1] - f[0];
    if (!(step > 0.0)) throw std::runtime_error("spectrum: frequency step is not positive");
    if (std::fabs(f[0]) > 1e-6 * step) throw std::runtime_error("spectrum: grid does not start at 0 Hz");
    for (std::size_t k = 0; k < f.size(); ++k)
        if (std::fabs(f[k] - static_cast<double>(k) * step) > 1e-3 * step)
            throw std::runtime_error("spectrum: frequency grid is not uniform at point " + std::to_string(k));

    Spectrum spectrum;
    spectrum.step = step;
    spectrum.values.reserve(f.size());
    for (std::size_t k = 0; k < f.size(); ++k) spectrum.values.emplace_back(re[k], im[k]);
    return spectrum;
}

// ----------------------------------------------------------------------------
// FFT by FFTW
// ----------------------------------------------------------------------------

// FFTW_ESTIMATE plans from the size alone, so the data is not touched while
// planning and every run takes the same plan, whatever the machine's load.
void fft(std::vector<Complex>& data, bool inverse) {
    const std::size_t n = data.size();
    if (!is_power_of_two(n)) throw std::runtime_error("fft: size " + std::to_string(n) + " is not a power of two");
    if (n > static_cast<std::size_t>(std::numeric_limits<int>::max()))
        throw std::runtime_error("fft: size " + std::to_string(n) + " is too large");

    auto* points = reinterpret_cast<fftw_complex*>(data.data());
    const int sign = inverse ? FFTW_BACKWARD : FFTW_FORWARD;
    const std::unique_ptr<std::remove_pointer_t<fftw_plan>, decltype(&fftw_destroy_plan)> plan(
        fftw_plan_dft_1d(static_cast<int>(n), points, points, sign, FFTW_ESTIMATE), &fftw_destroy_plan);
    if (!plan) throw std::runtime_error("fft: FFTW made no plan for size " + std::to_string(n));
    fftw_execute(plan.get());
}

// ----------------------------------------------------------------------------
// Fourier transform of a piecewise-linear waveform
// ----------------------------------------------------------------------------

// Each segment is written about its midpoint tm with half-width a, as
// v = vm + s*tau, so that its integral is exp(-j w tm) (2a vm sinc(wa) - j 2a^2 s g(wa)).
Complex fourier_transform(const std::vector<double>& time, const std::vector<double>& value, double frequency) {
    if (time.size() != value.size() || time.size() < 2)
        throw std::runtime_error("fourier_transform: time and value differ in length or are too short");

    const double omega = 2.0 * pi * frequency;
    Complex sum(0.0, 0.0);
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double width = time[i] - time[i - 1];
        if (!(width > 0.0)) throw std::runtime_error("fourier_transform: time does not rise");
        const double half = 0.5 * width;
        const double middle = time[i - 1] + half;
        const double mean = 0.5 * (value[i] + value[i - 1]);
        const double slope = (value[i] - value[i - 1]) / width;
        const double x = omega * half;
        const Complex segment(2.0 * half * mean * sinc(x), -2.0 * half * half * slope * slope_kernel(x));
        sum += segment * std::polar(1.0, -omega * middle);
    }
    return sum;
}

// ----------------------------------------------------------------------------
// Response by inverse FFT
// ----------------------------------------------------------------------------

Samples response(const Spectrum& transfer, const std::vector<double>& time, const std::vector<double>& stimulus,
                 double max_step) {
    const std::size_t bins = transfer.values.size();
    if (bins < 2 || !(transfer.step > 0.0)) throw std::runtime_error("response: spectrum has fewer than two points");
    if (!(max_step > 0.0)) throw std::runtime_error("response: time step must be positive");
    if (time.size() != stimulus.size() || time.size() < 2)
        throw std::runtime_error("response: stimulus time and value differ in length or are too short");

    const double period = 1.0 / transfer.step;
    if (time.front() < 0.0 || time.back() >= period)
        throw std::runtime_error("response: stimulus lies outside one period of the frequency step");

    double peak = 0.0;
    for (double v : stimulus) peak = std::max(peak, std::fabs(v));
    if (peak == 0.0) throw std::runtime_error("response: stimulus is zero");
    if (std::fabs(stimulus.front()) > 1e-6 * peak || std::fabs(stimulus.back()) > 1e-6 * peak)
        throw std::runtime_error("response: stimulus does not start and end at zero");

    // grid size
    std::size_t n = 1;
    while (n < 2 * bins || period / static_cast<double>(n) > max_step) n <<= 1;

    // Hermitian spectrum of the output
    std::vector<Complex> data(n, Complex(0.0, 0.0));
    data[0] = (transfer.values[0] * fourier_transform(time, stimulus, 0.0)).real();
    for (std::size_t k = 1; k < bins; ++k) {
        const Complex output = transfer.values[k] * fourier_transform(time, stimulus, transfer.frequency(k));
        data[k] = output;
        data[n - k] = std::conj(output);
    }
    fft(data, true);

    Samples samples;
    samples.step = period / static_cast<double>(n);
    samples.values.reserve(n);
    for (const auto& point : data) samples.values.push_back(transfer.step * point.real());
    return samples;
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

double largest_error_pct(const Samples& reference, const std::vector<double>& time, const std::vector<double>& value) {
    if (time.size() != value.size() || time.size() < 2)
        throw std::runtime_error("largest_error_pct: time and value differ in length or are too short");

    double peak = 0.0;
    double error = 0.0;
    std::size_t compared = 0;
    for (std::size_t n = 0; n < reference.values.size(); ++n) {
        const double t = reference.time(n);
        if (t < time.front() || t > time.back()) continue;
        peak = std::max(peak, std::fabs(reference.values[n]));
        error = std::max(error, std::fabs(interpolate(time, value, t) - reference.values[n]));
        ++compared;
    }
    if (compared < 2) throw std::runtime_error("largest_error_pct: waveforms do not overlap");
    if (peak == 0.0) throw std::runtime_error("largest_error_pct: reference is zero");
    return 100.0 * error / peak;
}

double pulse_error_pct(const std::string& s21_path, const std::string& pulse_path) {
    const Spectrum s21 = read_spectrum(read_table(s21_path), "s21_re", "s21_im");
    const Table pulse = read_table(pulse_path);
    const auto& time = pulse.scale();

    // S21 is referred to the incident wave, half the source's open-circuit voltage
    std::vector<double> incident = pulse.column("stimulus");
    for (double& v : incident) v *= 0.5;

    const Samples expected = response(s21, time, incident, 0.5e-12);
    return largest_error_pct(expected, time, pulse.column("response"));
}

}  // namespace measure
