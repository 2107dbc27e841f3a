// ----------------------------------------------------------------------------
// edge_jitter.cpp  clock edges against an ideal period grid
// ----------------------------------------------------------------------------
#include "edge_jitter.hpp"

#include "options.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace measure {

namespace {

constexpr double pi = 3.14159265358979323846;

// Least squares of y on the given columns, by the normal equations and
// Gaussian elimination with partial pivoting.
std::vector<double> least_squares(const std::vector<std::vector<double>>& columns, const std::vector<double>& y) {
    const std::size_t n = columns.size();
    std::vector<std::vector<double>> a(n, std::vector<double>(n, 0.0));
    std::vector<double> b(n, 0.0);
    for (std::size_t i = 0; i < y.size(); ++i) {
        for (std::size_t r = 0; r < n; ++r) {
            for (std::size_t c = 0; c < n; ++c) a[r][c] += columns[r][i] * columns[c][i];
            b[r] += columns[r][i] * y[i];
        }
    }
    for (std::size_t col = 0; col < n; ++col) {
        std::size_t pivot = col;
        for (std::size_t r = col + 1; r < n; ++r)
            if (std::fabs(a[r][col]) > std::fabs(a[pivot][col])) pivot = r;
        if (std::fabs(a[pivot][col]) < 1e-12 * static_cast<double>(y.size()))
            throw std::runtime_error("fit: the points do not determine every term");
        std::swap(a[col], a[pivot]);
        std::swap(b[col], b[pivot]);
        for (std::size_t r = col + 1; r < n; ++r) {
            const double factor = a[r][col] / a[col][col];
            for (std::size_t c = col; c < n; ++c) a[r][c] -= factor * a[col][c];
            b[r] -= factor * b[col];
        }
    }
    std::vector<double> x(n, 0.0);
    for (std::size_t r = n; r-- > 0;) {
        double sum = b[r];
        for (std::size_t c = r + 1; c < n; ++c) sum -= a[r][c] * x[c];
        x[r] = sum / a[r][r];
    }
    return x;
}

// offset, cosine and sine of y(t) at freq
std::vector<double> fit_tone(const std::vector<double>& t, const std::vector<double>& y, double freq) {
    const double omega = 2.0 * pi * freq;
    std::vector<std::vector<double>> columns(3);
    for (double x : t) {
        columns[0].push_back(1.0);
        columns[1].push_back(std::cos(omega * x));
        columns[2].push_back(std::sin(omega * x));
    }
    return least_squares(columns, y);
}

}  // namespace

std::vector<CodeWindow> read_code_windows(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open");
    std::vector<CodeWindow> windows;
    std::set<int> codes;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream stream(line);
        std::string word;
        if (!(stream >> word) || word[0] == '#') continue;
        if (word != "window") throw std::runtime_error(path + ": unknown line '" + line + "'");
        std::string code_text, from_text, to_text, extra;
        if (!(stream >> code_text >> from_text >> to_text) || (stream >> extra))
            throw std::runtime_error(path + ": garbled window line '" + line + "'");
        CodeWindow window;
        window.code = static_cast<int>(parse_integer(code_text, "window code"));
        window.from = parse_number(from_text, "window start");
        window.to = parse_number(to_text, "window end");
        if (window.code < 0 || window.code > 63) throw std::runtime_error(path + ": code out of range in '" + line + "'");
        if (!(window.to > window.from)) throw std::runtime_error(path + ": window ends before it starts in '" + line + "'");
        if (!windows.empty() && window.from < windows.back().to)
            throw std::runtime_error(path + ": window overlaps the one before in '" + line + "'");
        if (!codes.insert(window.code).second)
            throw std::runtime_error(path + ": code " + std::to_string(window.code) + " appears twice");
        windows.push_back(window);
    }
    if (windows.empty()) throw std::runtime_error(path + ": no window lines");
    return windows;
}

std::vector<double> grid_residuals(const std::vector<double>& edges, double period) {
    if (!(period > 0.0)) throw std::runtime_error("grid: period must be positive");
    if (edges.size() < 2) throw std::runtime_error("grid: fewer than two edges");
    for (std::size_t i = 1; i < edges.size(); ++i) {
        const double gap = edges[i] - edges[i - 1];
        if (gap < 0.5 * period || gap > 1.5 * period)
            throw std::runtime_error("grid: edges " + text_of(edges[i - 1]) + " and " + text_of(edges[i])
                                     + " s are not one period apart, an edge is missing or extra");
    }
    std::vector<double> residuals;
    double sum = 0.0;
    for (std::size_t i = 0; i < edges.size(); ++i) {
        residuals.push_back(edges[i] - static_cast<double>(i) * period);
        sum += residuals.back();
    }
    const double mean = sum / static_cast<double>(residuals.size());
    for (double& r : residuals) r -= mean;
    return residuals;
}

GridJitter grid_jitter(const std::vector<double>& edges, double period, double freq) {
    if (edges.size() < 6) throw std::runtime_error("grid: fewer than six edges in the window");
    if (!(freq > 0.0)) throw std::runtime_error("grid: tone frequency must be positive");
    const auto residuals = grid_residuals(edges, period);

    // The line is fitted together with the tone, so that a window of whole
    // ripple periods does not hand part of the ripple to the slope.
    const double omega = 2.0 * pi * freq;
    std::vector<std::vector<double>> columns(4);
    for (std::size_t i = 0; i < edges.size(); ++i) {
        columns[0].push_back(1.0);
        columns[1].push_back(static_cast<double>(i));
        columns[2].push_back(std::cos(omega * edges[i]));
        columns[3].push_back(std::sin(omega * edges[i]));
    }
    const auto fit = least_squares(columns, residuals);

    GridJitter jitter;
    jitter.edges = edges.size();
    double least = 0.0;
    double greatest = 0.0;
    for (std::size_t i = 0; i < edges.size(); ++i) {
        const double distance = residuals[i] - fit[0] - fit[1] * static_cast<double>(i);
        if (i == 0 || distance < least) least = distance;
        if (i == 0 || distance > greatest) greatest = distance;
    }
    jitter.peak_to_peak = greatest - least;
    jitter.fitted_peak_to_peak = 2.0 * std::hypot(fit[2], fit[3]);
    jitter.drift = fit[1] * static_cast<double>(edges.size() - 1);
    return jitter;
}

std::vector<double> rising_crossings(const std::vector<double>& time, const std::vector<double>& v,
                                     const std::vector<double>& threshold, double from, double to) {
    if (time.size() != v.size() || time.size() != threshold.size() || time.size() < 2)
        throw std::runtime_error("crossings: vectors differ in length or are too short");
    if (!(to > from)) throw std::runtime_error("crossings: window end must follow its start");
    std::vector<double> edges;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double before = v[i - 1] - threshold[i - 1];
        const double after = v[i] - threshold[i];
        if (before < 0.0 && after >= 0.0) {
            const double t = time[i - 1] + (time[i] - time[i - 1]) * (-before) / (after - before);
            if (t >= from && t <= to) edges.push_back(t);
        }
    }
    return edges;
}

std::vector<double> sliding_mean(const std::vector<double>& time, const std::vector<double>& v,
                                 const std::vector<double>& at, double span) {
    if (time.size() != v.size() || time.size() < 2) throw std::runtime_error("sliding mean: bad waveform vectors");
    if (!(span > 0.0)) throw std::runtime_error("sliding mean: span must be positive");

    // running integral by trapezoids
    std::vector<double> integral(time.size(), 0.0);
    for (std::size_t i = 1; i < time.size(); ++i)
        integral[i] = integral[i - 1] + 0.5 * (v[i] + v[i - 1]) * (time[i] - time[i - 1]);

    // integral up to t, exact for a waveform linear between its points
    const auto integral_at = [&](double t) {
        if (t < time.front() || t > time.back())
            throw std::runtime_error("sliding mean: " + text_of(t) + " s is outside the waveform");
        const auto upper = std::upper_bound(time.begin(), time.end(), t);
        const std::size_t i = upper == time.end() ? time.size() - 1 : static_cast<std::size_t>(upper - time.begin());
        const std::size_t j = i - 1;
        const double dt = t - time[j];
        const double vt = interpolate(time, v, t);
        return integral[j] + 0.5 * (v[j] + vt) * dt;
    };

    std::vector<double> means;
    for (double t : at) means.push_back((integral_at(t + 0.5 * span) - integral_at(t - 0.5 * span)) / span);
    return means;
}

double ring_deviation(const std::vector<double>& time, const std::vector<double>& v, double freq, double span,
                      double fit_from, double fit_to, double judge_from, double judge_to) {
    if (!(fit_to > fit_from) || !(judge_to > judge_from)) throw std::runtime_error("ring: empty window");
    const double step = span / 20.0;
    const auto grid = [&](double from, double to) {
        std::vector<double> points;
        const int count = static_cast<int>(std::floor((to - from) / step));
        for (int i = 0; i <= count; ++i) points.push_back(from + step * i);
        return points;
    };
    const auto fit_times = grid(fit_from, fit_to);
    const auto tone = fit_tone(fit_times, sliding_mean(time, v, fit_times, span), freq);

    const double omega = 2.0 * pi * freq;
    const auto judge_times = grid(judge_from, judge_to);
    const auto judged = sliding_mean(time, v, judge_times, span);
    double largest = 0.0;
    for (std::size_t i = 0; i < judge_times.size(); ++i) {
        const double t = judge_times[i];
        const double model = tone[0] + tone[1] * std::cos(omega * t) + tone[2] * std::sin(omega * t);
        largest = std::max(largest, std::fabs(judged[i] - model));
    }
    return largest;
}

Worst worst_code(const std::map<int, double>& values) {
    if (values.empty()) throw std::runtime_error("worst: no values");
    Worst worst{values.begin()->first, values.begin()->second};
    for (const auto& [code, value] : values)
        if (value > worst.value) worst = {code, value};
    return worst;
}

}  // namespace measure
