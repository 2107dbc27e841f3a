// ----------------------------------------------------------------------------
// ripple_jitter.cpp  slicer clock jitter per code under supply ripple
// ----------------------------------------------------------------------------
#include "edge_jitter.hpp"
#include "fourier.hpp"
#include "options.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

// NAME=v(a) is timed where v(a) rises through half the supply, as a CMOS
// input on that supply sees it; NAME=v(a)-v(b) where the difference rises
// through zero.
struct Signal {
    std::string name;
    std::string plus;
    std::string minus;
};

Signal parse_signal(const std::string& text) {
    const auto equals = text.find('=');
    if (equals == std::string::npos || equals == 0 || equals + 1 == text.size())
        throw std::runtime_error("signal '" + text + "' is not NAME=v(a) or NAME=v(a)-v(b)");
    Signal signal;
    signal.name = text.substr(0, equals);
    const std::string expression = text.substr(equals + 1);
    const auto dash = expression.find(")-");
    if (dash == std::string::npos) {
        signal.plus = expression;
    } else {
        signal.plus = expression.substr(0, dash + 1);
        signal.minus = expression.substr(dash + 2);
        if (signal.minus.empty()) throw std::runtime_error("signal '" + text + "' has an empty second term");
    }
    return signal;
}

struct Trace {
    std::vector<double> v;
    std::vector<double> threshold;
};

Trace trace_of(const measure::Table& table, const Signal& signal, const std::vector<double>& supply) {
    Trace trace{table.column(signal.plus), {}};
    if (signal.minus.empty()) {
        for (double s : supply) trace.threshold.push_back(0.5 * s);
    } else {
        const auto& minus = table.column(signal.minus);
        for (std::size_t i = 0; i < trace.v.size(); ++i) trace.v[i] -= minus[i];
        trace.threshold.assign(trace.v.size(), 0.0);
    }
    return trace;
}

struct CodeResult {
    double jitter = 0.0;
    double fitted = 0.0;
    std::size_t edges = 0;
    std::map<std::string, measure::GridJitter> trains;
    std::map<std::string, measure::GridJitter> probes;
    double ripple_mvpp = 0.0;
    double ripple_raw_mvpp = 0.0;
};

// A clock that skips edges fails here, and the message names where.
measure::GridJitter judged(const std::vector<double>& edges, double period, double freq, const std::string& name,
                           int code) {
    try {
        return measure::grid_jitter(edges, period, freq);
    } catch (const std::exception& error) {
        throw std::runtime_error(name + " at code " + std::to_string(code) + ", " + std::to_string(edges.size())
                                 + " rising edges: " + error.what());
    }
}

}  // namespace

int main(int argc, char** argv) {
    return measure::run_tool("ripple_jitter", [&] {
        const measure::Options options(argc, argv, {"part", "period", "freq", "supply", "train", "probe"});
        const double period = options.number("period");
        const double freq = options.number("freq");
        std::vector<Signal> trains;
        std::vector<Signal> probes;
        for (const auto& text : options.texts("train")) trains.push_back(parse_signal(text));
        for (const auto& text : options.texts("probe")) probes.push_back(parse_signal(text));
        if (trains.empty()) throw std::runtime_error("no --train given");
        const auto parts = options.texts("part");
        if (parts.empty()) throw std::runtime_error("no --part given");

        std::map<int, CodeResult> results;
        std::complex<double> phasor_sum = 0.0;
        int phasor_count = 0;
        double ring = 0.0;

        for (const auto& part : parts) {
            const auto files = measure::split_list(part, ',');
            if (files.size() != 2) throw std::runtime_error("--part '" + part + "' is not WAVE,WINDOWS");
            const auto table = measure::read_table(files[0]);
            const auto windows = measure::read_code_windows(files[1]);
            const auto& time = table.scale();
            const auto& supply = table.column(options.text("supply"));

            std::vector<Trace> train_traces;
            std::vector<Trace> probe_traces;
            for (const auto& signal : trains) train_traces.push_back(trace_of(table, signal, supply));
            for (const auto& signal : probes) probe_traces.push_back(trace_of(table, signal, supply));

            for (const auto& window : windows) {
                if (results.count(window.code))
                    throw std::runtime_error("code " + std::to_string(window.code) + " is judged twice");
                CodeResult& result = results[window.code];

                // slicer clock trains and probes
                result.edges = 0;
                for (std::size_t i = 0; i < trains.size(); ++i) {
                    const auto edges = measure::rising_crossings(time, train_traces[i].v, train_traces[i].threshold,
                                                                 window.from, window.to);
                    const auto jitter = judged(edges, period, freq, trains[i].name, window.code);
                    result.trains[trains[i].name] = jitter;
                    result.jitter = std::max(result.jitter, jitter.peak_to_peak);
                    result.fitted = std::max(result.fitted, jitter.fitted_peak_to_peak);
                    result.edges = i == 0 ? jitter.edges : std::min(result.edges, jitter.edges);
                }
                for (std::size_t i = 0; i < probes.size(); ++i) {
                    const auto edges = measure::rising_crossings(time, probe_traces[i].v, probe_traces[i].threshold,
                                                                 window.from, window.to);
                    result.probes[probes[i].name] = judged(edges, period, freq, probes[i].name, window.code);
                }

                // ripple over the window's whole periods
                const double cycles = (window.to - window.from) * freq;
                const long whole = std::lround(cycles);
                if (whole < 1 || std::fabs(cycles - static_cast<double>(whole)) > 1e-3)
                    throw std::runtime_error("window of code " + std::to_string(window.code)
                                             + " does not hold whole ripple periods");
                const double end = window.from + static_cast<double>(whole) / freq;
                const auto tone = measure::fourier_component(time, supply, freq, window.from, end);
                result.ripple_mvpp = 2.0 * tone.amplitude * 1e3;
                result.ripple_raw_mvpp = measure::peak_to_peak(time, supply, window.from, end) * 1e3;
                phasor_sum += std::polar(tone.amplitude, tone.phase);
                ++phasor_count;
            }

            // Ring left in the first window against the last one's tone. The
            // run stops just after the last window, so the average of its end
            // reaches past the waveform and is left out of the fit.
            const double fit_to = std::min(windows.back().to, time.back() - 0.5 * period);
            ring = std::max(ring, measure::ring_deviation(time, supply, freq, period, windows.back().from, fit_to,
                                                          windows.front().from, windows.front().to));
        }

        // per code
        std::map<int, double> jitters;
        std::map<int, double> fitted;
        std::map<int, double> ripples;
        double raw = 0.0;
        for (const auto& [code, result] : results) {
            const std::string suffix = "_code" + std::to_string(code);
            measure::print_figure("jitter_pp_ps" + suffix, result.jitter * 1e12);
            measure::print_figure("jitter_fit_pp_ps" + suffix, result.fitted * 1e12);
            for (const auto& [name, jitter] : result.trains) {
                measure::print_figure("jitter_" + name + "_pp_ps" + suffix, jitter.peak_to_peak * 1e12);
                measure::print_figure("drift_" + name + "_ps" + suffix, jitter.drift * 1e12);
            }
            for (const auto& [name, jitter] : result.probes) {
                measure::print_figure(name + "_pp_ps" + suffix, jitter.peak_to_peak * 1e12);
                measure::print_figure(name + "_fit_pp_ps" + suffix, jitter.fitted_peak_to_peak * 1e12);
            }
            measure::print_figure("edges" + suffix, static_cast<double>(result.edges));
            measure::print_figure("ripple_mvpp" + suffix, result.ripple_mvpp);
            measure::print_figure("ripple_raw_mvpp" + suffix, result.ripple_raw_mvpp);
            jitters[code] = result.jitter;
            fitted[code] = result.fitted;
            ripples[code] = result.ripple_mvpp;
            raw = std::max(raw, result.ripple_raw_mvpp);
        }

        // worst code and the ripple over every judged window
        const auto worst = measure::worst_code(jitters);
        const auto worst_fitted = measure::worst_code(fitted);
        const double ripple = 2.0 * std::abs(phasor_sum) / phasor_count * 1e3;
        const auto [least, greatest] = std::minmax_element(
            ripples.begin(), ripples.end(), [](const auto& a, const auto& b) { return a.second < b.second; });
        measure::print_figure("jitter_pp_ps", worst.value * 1e12);
        measure::print_figure("jitter_worst_code", worst.code);
        measure::print_figure("jitter_fit_pp_ps", worst_fitted.value * 1e12);
        measure::print_figure("jitter_fit_worst_code", worst_fitted.code);
        measure::print_figure("ripple_mvpp", ripple);
        measure::print_figure("ripple_min_mvpp", least->second);
        measure::print_figure("ripple_max_mvpp", greatest->second);
        measure::print_figure("ripple_raw_mvpp", raw);
        measure::print_figure("ring_mv", ring * 1e3);
        measure::print_figure("ring_ratio", ripple > 0.0 ? ring * 1e3 / (0.5 * ripple) : 0.0);
    });
}
