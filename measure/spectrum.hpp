// ----------------------------------------------------------------------------
// spectrum.hpp  transfer functions and their inverse transforms
// ----------------------------------------------------------------------------
#pragma once

#include "waveform.hpp"

#include <complex>
#include <string>
#include <vector>

namespace measure {

using Complex = std::complex<double>;

// A one-sided transfer function on a uniform grid f_k = k * step, from 0 Hz.
struct Spectrum {
    double step = 0.0;
    std::vector<Complex> values;

    double frequency(std::size_t k) const { return static_cast<double>(k) * step; }
};

// A real signal sampled at t_n = n * step.
struct Samples {
    double step = 0.0;
    std::vector<double> values;

    double time(std::size_t n) const { return static_cast<double>(n) * step; }
};

// Builds the transfer from a table's real and imaginary columns. Throws unless
// the scale starts at 0 Hz and rises in equal steps.
Spectrum read_spectrum(const Table& table, const std::string& real_name, const std::string& imag_name);

// In-place FFT by FFTW without scaling; the inverse uses exp(+j...). Throws
// unless the size is a power of two. FFTW's planner is not thread-safe, so
// calls must not run on several threads at once.
void fft(std::vector<Complex>& data, bool inverse);

// Integral of v(t) exp(-j 2 pi f t) dt for a waveform linear between its
// points and zero outside them.
Complex fourier_transform(const std::vector<double>& time, const std::vector<double>& value, double frequency);

// Output of the transfer driven by the stimulus, by inverse FFT, sampled no
// coarser than max_step. Throws if the stimulus does not start and end at zero
// or outlasts the period 1/step of the spectrum.
Samples response(const Spectrum& transfer, const std::vector<double>& time, const std::vector<double>& stimulus,
                 double max_step);

// Largest |value - reference| over the reference samples inside the span of
// time, in percent of the largest |reference| there.
double largest_error_pct(const Samples& reference, const std::vector<double>& time, const std::vector<double>& value);

// Transient pulse against the inverse FFT of S21 driven by the same source.
// The S21 table holds frequency, s21_re and s21_im; the pulse table holds time,
// stimulus (the source's open-circuit voltage) and response.
double pulse_error_pct(const std::string& s21_path, const std::string& pulse_path);

}  // namespace measure
