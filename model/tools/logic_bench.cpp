// ----------------------------------------------------------------------------
// logic_bench.cpp  self-checking cases of the training logic on the model
// ----------------------------------------------------------------------------
#include "inputs.hpp"
#include "link.hpp"
#include "prbs_source.hpp"
#include "trainer.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <exception>
#include <functional>
#include <string>
#include <vector>

namespace {

using model::CornerInputs;
using model::LaneConditions;
using model::LaneResult;
using model::Link;
using model::Trainer;
using model::TrainerOptions;

// ----------------------------------------------------------------------------
// Fixed figures
// ----------------------------------------------------------------------------

constexpr int codes = model::pi_codes;

// Six reference-filter time constants at ss (5 kohm x 1 pF, +15% and +10%)
// in 1.6 ns word cycles, rounded up.
constexpr double reference_tau_ss_ns = 5.0 * 1.15 * 1.10;
const int settle_min_cycles = static_cast<int>(std::ceil(6 * reference_tau_ss_ns / 1.6));

// Reference sweep of the bench itself: settling and counted 1.25 GHz cycles a code.
constexpr int reference_settle_cycles = 8;
constexpr int reference_count_cycles = 64;

// Trim codes by which the logic's second sweep raises the even threshold and
// lowers the odd one (SEARCH_TRIM_SHIFT of lane_logic).
constexpr int search_trim_shift = 8;

// Training of one lane must end within this many word cycles, two sweeps included.
constexpr long lane_cycle_budget = 7500;

// Activity register of the logic: tx_idle and offset_cal voting.
constexpr std::uint8_t activity_register = 0x40;
constexpr std::uint32_t control_tx_zeros = 1u << 2;

// Bits moved through the link model, by the logic and by the bench's own sweeps
double training_bits = 0;
double reference_bits = 0;

// ----------------------------------------------------------------------------
// Eye maps
// ----------------------------------------------------------------------------

struct EyeMap {
    std::array<long, codes> errors{};
    std::array<bool, codes> clean{};
};

struct Run {
    int start = 0;
    int length = 0;

    int end() const { return (start + length - 1) % codes; }
    bool contains(int code) const { return length > 0 && (code - start + codes) % codes < length; }
};

// Longest circular run of clean codes, the first found from code 0 on a tie.
Run longest_run(const std::array<bool, codes>& clean) {
    Run best;
    int length = 0;
    for (int index = 0; index < 2 * codes; ++index) {
        if (!clean[static_cast<std::size_t>(index % codes)]) {
            length = 0;
            continue;
        }
        length = std::min(length + 1, codes);
        if (length > best.length) best = {(index - length + 1 + 2 * codes) % codes, length};
    }
    return best;
}

// Code c and code c + 32 sample the same phase of the eye, so the logic takes
// a code as clean only when both were.
std::array<bool, codes> folded(const std::array<bool, codes>& clean) {
    std::array<bool, codes> both{};
    for (int code = 0; code < codes; ++code)
        both[static_cast<std::size_t>(code)] =
            clean[static_cast<std::size_t>(code)] && clean[static_cast<std::size_t>((code + codes / 2) % codes)];
    return both;
}

Run run_containing(const std::array<bool, codes>& clean, int code) {
    if (!clean[static_cast<std::size_t>(code)]) return {};
    int start = code;
    int length = 1;
    while (length < codes && clean[static_cast<std::size_t>((start - 1 + codes) % codes)]) {
        start = (start - 1 + codes) % codes;
        ++length;
    }
    while (length < codes && clean[static_cast<std::size_t>((start + length) % codes)]) ++length;
    return {start, length};
}

int circular_distance(int a, int b) {
    const int d = ((a - b) % codes + codes) % codes;
    return std::min(d, codes - d);
}

// Self-synchronising count over received bits, the same rule as the logic's
// checker but written apart from it: a bit is wrong when it differs from the
// sum of its two taps, and a stretch of 32 bits without a one fails the code.
struct StreamCheck {
    int tap_a;
    int tap_b;
    std::vector<std::uint8_t> bits;

    explicit StreamCheck(int order) : tap_a(order == 31 ? 28 : 6), tap_b(order == 31 ? 31 : 7) {}

    long errors_from(std::size_t first) const {
        long errors = 0;
        for (std::size_t n = std::max<std::size_t>(first, 31); n < bits.size(); ++n)
            errors += bits[n] != (bits[n - static_cast<std::size_t>(tap_a)] ^ bits[n - static_cast<std::size_t>(tap_b)]);
        return errors;
    }

    bool ones_throughout(std::size_t first) const {
        int zeros = 0;
        for (std::size_t n = first; n < bits.size(); ++n) {
            zeros = bits[n] ? 0 : zeros + 1;
            if (zeros >= 32) return false;
        }
        return true;
    }
};

std::uint32_t prbs_start(int order) { return order == 31 ? 0x7fffffffu : 0x7fu; }

// Sweeps every code on a fresh link with the given trims, independently of the
// logic, and counts errors over as many bits as the logic's window.
EyeMap reference_map(const CornerInputs& inputs, const LaneConditions& lane, int trim_even, int trim_odd, int order) {
    Link link(inputs, {lane});
    const auto sent = model::prbs_bits(order, prbs_start(order),
                                       static_cast<std::size_t>(8 * codes * (reference_settle_cycles + reference_count_cycles)));
    std::size_t next = 0;
    EyeMap map;
    for (int code = 0; code < codes; ++code) {
        StreamCheck check(order);
        for (int cycle = 0; cycle < reference_settle_cycles + reference_count_cycles; ++cycle) {
            std::uint8_t word = 0;
            for (int i = 0; i < 8; ++i) word = static_cast<std::uint8_t>(word | sent[next++] << i);
            const std::uint8_t received = link.cycle(0, word, code, trim_even, trim_odd, false);
            reference_bits += 8;
            for (int i = 0; i < 8; ++i) check.bits.push_back(static_cast<std::uint8_t>(received >> i & 1));
        }
        const std::size_t first = 8 * reference_settle_cycles;
        const auto index = static_cast<std::size_t>(code);
        map.errors[index] = check.errors_from(first);
        map.clean[index] = map.errors[index] == 0 && check.ones_throughout(first);
    }
    return map;
}

// Map that the logic itself measured, from its trace: 64 points of the sweep
// in code order, 64 more when a second sweep at shifted trims followed, and
// the two edge codes of an even run.
struct LogicSweep {
    bool complete = false;
    bool shifted = false;
    EyeMap map;
    long edge_low_errors = -1;
    long edge_high_errors = -1;
};

bool sweep_at(const LaneResult& result, std::size_t first, EyeMap& map) {
    if (result.trace.size() < first + codes) return false;
    for (int code = 0; code < codes; ++code) {
        const auto& point = result.trace[first + static_cast<std::size_t>(code)];
        if (point.pi_code != code) return false;
        map.errors[static_cast<std::size_t>(code)] = point.errors;
        map.clean[static_cast<std::size_t>(code)] = point.errors == 0;
    }
    return true;
}

// The trainer records a trace point when pi_code changes. An even run whose
// low edge is code 63 measures that edge without a change after the sweep, so
// the sweep's last point then holds the edge's count.
LogicSweep sweep_of(const LaneResult& result) {
    LogicSweep sweep;
    if (!sweep_at(result, 0, sweep.map)) return sweep;
    sweep.complete = true;
    sweep.shifted = sweep_at(result, codes, sweep.map);
    const std::size_t edges = sweep.shifted ? 2 * codes : codes;
    const Run run = longest_run(folded(sweep.map.clean));
    if (run.length == 0 || run.length == codes || run.length % 2 != 0) return sweep;
    const int edge_low = (run.start + codes - 1) % codes;
    const int edge_high = (run.end() + 1) % codes;
    const auto& trace = result.trace;
    if (trace.size() >= edges + 2 && trace[edges].pi_code == edge_low && trace[edges + 1].pi_code == edge_high) {
        sweep.edge_low_errors = trace[edges].errors;
        sweep.edge_high_errors = trace[edges + 1].errors;
    } else if (edge_low == codes - 1 && trace.size() >= edges + 1 && trace[edges].pi_code == edge_high) {
        sweep.edge_low_errors = trace[edges - 1].errors;
        sweep.edge_high_errors = trace[edges].errors;
    }
    return sweep;
}

int shifted_trim(int trim, int shift) {
    return std::clamp(trim + shift, 0, model::trim_codes - 1);
}

// Centre of the longest folded run at half-code resolution. An even run rounds
// toward the edge code that failed with fewer errors, a tie rounds down.
int centre_code(const LogicSweep& sweep) {
    const Run run = longest_run(folded(sweep.map.clean));
    if (run.length == codes) return codes / 2;
    int code = (run.end() - run.length / 2 + codes) % codes;
    if (run.length % 2 == 0 && sweep.edge_high_errors < sweep.edge_low_errors) code = (code + 1) % codes;
    return code;
}

// ----------------------------------------------------------------------------
// Offsets
// ----------------------------------------------------------------------------

double largest_trim_step(const model::Curve& trim) {
    double step = 0;
    for (int code = 0; code + 1 < model::trim_codes; ++code)
        step = std::max(step, std::fabs(trim.at(code + 1) - trim.at(code)));
    return step;
}

double trim_reach(const model::Curve& trim) {
    return std::min(std::fabs(trim.at(0) - trim.at(32)), std::fabs(trim.at(model::trim_codes - 1) - trim.at(32)));
}

// Threshold left over after trim against the idle level at the preamp input.
double residual_mv(const CornerInputs& inputs, int trim, double offset_mv, bool odd) {
    const auto& curve = odd ? inputs.slicer.odd_mv : inputs.slicer.even_mv;
    return curve.at(trim) + offset_mv - inputs.levels.idle_mv;
}

// The supply ripple reaches the idle input, and a vote of 64 decisions 200 ps
// apart spans P = 6.5 ripple periods. The part period left over moves the share
// of ones by up to 1/(2P), which near the threshold is the ripple's amplitude
// times sin(pi / 2P), so a search may end that much beyond one trim step.
double vote_ripple_mv(const CornerInputs& inputs) {
    const double amplitude = inputs.levels.supply_gain * inputs.clock_scalars.ripple_mvpp / 2;
    const double periods = 64 * 2 * model::ui_ps * 1e-12 * model::ripple_hz;
    return amplitude * std::sin(model::pi / (2 * periods));
}

double residual_limit_mv(const CornerInputs& inputs, bool odd) {
    return largest_trim_step(odd ? inputs.slicer.odd_mv : inputs.slicer.even_mv) + vote_ripple_mv(inputs);
}

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

struct Tally {
    int cases = 0;
    int failures = 0;
    int timeouts_flagged = 0;
};

struct Verdict {
    bool pass = true;
    std::string detail;

    void require(bool condition, const std::string& what) {
        if (condition) return;
        pass = false;
        detail += (detail.empty() ? "" : "; ") + what;
    }
};

std::string lane_text(int lane, const LaneResult& r) {
    char text[200];
    std::snprintf(text, sizeof text, "lane %d state %d pi %d trims %d/%d flags %d%d%d cycles %ld", lane, r.state,
                  r.pi_code, r.trim_even, r.trim_odd, r.offset_timeout, r.window_timeout, r.other_timeout, r.cycles);
    return text;
}

void report(Tally& tally, const std::string& name, const Verdict& verdict, long cycles, const std::string& note) {
    ++tally.cases;
    if (!verdict.pass) ++tally.failures;
    std::printf("case %-26s %-4s cycles %-6ld %s%s%s\n", name.c_str(), verdict.pass ? "pass" : "FAIL", cycles,
                note.c_str(), verdict.detail.empty() ? "" : " | ", verdict.detail.c_str());
}

std::vector<LaneResult> train(Link& link, bool prbs31, std::vector<double> rx_phase_ps = {}) {
    TrainerOptions options;
    options.prbs31 = prbs31;
    options.rx_phase_ps = std::move(rx_phase_ps);
    Trainer trainer(link, options);
    auto results = trainer.train();
    training_bits += trainer.bits();
    return results;
}

// Trained lane: flags clear, codes where the model says they belong.
void check_trained(Verdict& verdict, const CornerInputs& inputs, const LaneConditions& lane, const LaneResult& r,
                   int order, int index) {
    const std::string who = "lane " + std::to_string(index) + ": ";
    verdict.require(r.trained(), who + "not trained (" + lane_text(index, r) + ")");
    verdict.require(r.cycles >= 0 && r.cycles <= lane_cycle_budget, who + "training took " + std::to_string(r.cycles) + " cycles");
    if (!r.trained()) return;

    const double left_even = residual_mv(inputs, r.trim_even, lane.offset_even_mv, false);
    const double left_odd = residual_mv(inputs, r.trim_odd, lane.offset_odd_mv, true);
    verdict.require(std::fabs(left_even) <= residual_limit_mv(inputs, false), who + "even residual " + std::to_string(left_even) + " mV");
    verdict.require(std::fabs(left_odd) <= residual_limit_mv(inputs, true), who + "odd residual " + std::to_string(left_odd) + " mV");

    // the logic's own rule on its own sweep
    const LogicSweep sweep = sweep_of(r);
    verdict.require(sweep.complete, who + "trace holds no full sweep");
    if (sweep.complete) {
        const int expected = centre_code(sweep);
        verdict.require(r.pi_code == expected, who + "code " + std::to_string(r.pi_code) + " is not the centre "
                                                   + std::to_string(expected) + " of the logic's longest run");
    }

    // the code against an independent sweep with the trims of the logic's last sweep
    const int shift = sweep.shifted ? search_trim_shift : 0;
    const EyeMap reference = reference_map(inputs, lane, shifted_trim(r.trim_even, shift),
                                           shifted_trim(r.trim_odd, -shift), order);
    const Run chosen = run_containing(folded(reference.clean), r.pi_code);
    verdict.require(chosen.length > 0, who + "code " + std::to_string(r.pi_code) + " fails in the reference sweep");
    if (chosen.length == 0) return;
    const int centre = (chosen.start + chosen.length / 2) % codes;
    const int centre_low = (chosen.start + (chosen.length - 1) / 2) % codes;
    verdict.require(std::min(circular_distance(r.pi_code, centre), circular_distance(r.pi_code, centre_low)) <= 1,
                    who + "code " + std::to_string(r.pi_code) + " is off the centre of reference run "
                        + std::to_string(chosen.start) + "+" + std::to_string(chosen.length));
}

// Skew that moves the middle of the longest clean (or failing) run of the
// reference sweep onto code 0, wrapped into +-0.5 UI.
double skew_to_code_zero(const CornerInputs& inputs, const LaneConditions& lane, int order, bool clean_middle) {
    const EyeMap map = reference_map(inputs, lane, 32, 32, order);
    std::array<bool, codes> wanted{};
    for (int code = 0; code < codes; ++code)
        wanted[static_cast<std::size_t>(code)] = map.clean[static_cast<std::size_t>(code)] == clean_middle;
    const Run run = longest_run(wanted);
    const Link link(inputs, {lane});
    const double middle = link.front_end(0).instant_ps((run.start + run.length / 2) % codes, false);
    const double zero = link.front_end(0).instant_ps(0, false);
    double skew = std::fmod(zero - middle, model::ui_ps);
    if (skew >= model::ui_ps / 2) skew -= model::ui_ps;
    if (skew < -model::ui_ps / 2) skew += model::ui_ps;
    return lane.skew_ps + skew;
}

void case_sixteen_lanes(Tally& tally, const CornerInputs& inputs) {
    std::vector<LaneConditions> lanes(model::logic_lanes);
    std::vector<double> rx_phase(model::logic_lanes);
    for (int k = 0; k < model::logic_lanes; ++k) {
        auto& lane = lanes[static_cast<std::size_t>(k)];
        lane.skew_ps = -model::ui_ps / 2 + model::ui_ps * k / (model::logic_lanes - 1);
        const auto& offset = inputs.offsets[static_cast<std::size_t>(k) % inputs.offsets.size()];
        lane.offset_even_mv = offset.even_mv;
        lane.offset_odd_mv = offset.odd_mv;
        lane.seed = static_cast<std::uint32_t>(k + 1) * 0x9e3u;
        rx_phase[static_cast<std::size_t>(k)] = 53.0 * k;
    }
    Link link(inputs, lanes);
    const auto results = train(link, false, rx_phase);

    Verdict verdict;
    long cycles = 0;
    for (int k = 0; k < model::logic_lanes; ++k) {
        const auto& r = results[static_cast<std::size_t>(k)];
        check_trained(verdict, inputs, lanes[static_cast<std::size_t>(k)], r, 7, k);
        cycles = std::max(cycles, r.cycles);
        std::printf("    lane %2d skew %6.1f ps offsets %6.1f %6.1f mV -> pi %2d trims %2d %2d cycles %ld\n", k,
                    lanes[static_cast<std::size_t>(k)].skew_ps, lanes[static_cast<std::size_t>(k)].offset_even_mv,
                    lanes[static_cast<std::size_t>(k)].offset_odd_mv, r.pi_code, r.trim_even, r.trim_odd, r.cycles);
    }
    report(tally, "sixteen_lanes_skew", verdict, cycles, "skews -50 to +50 ps, PRBS7");
}

// A lane that can't train must stop with its own flag within the cycle budget.
void case_cannot_train(Tally& tally, const CornerInputs& inputs, const std::string& name, const LaneConditions& lane,
                       bool expect_offset, bool expect_window, const std::string& note) {
    Link link(inputs, {lane});
    const auto r = train(link, false).front();
    Verdict verdict;
    verdict.require(!r.done, "lane reports done");
    verdict.require(r.cycles >= 0 && r.cycles <= lane_cycle_budget, "no flag within " + std::to_string(lane_cycle_budget) + " cycles");
    if (expect_offset) verdict.require(r.offset_timeout, "offset_timeout not set");
    if (expect_window) verdict.require(r.window_timeout, "window_timeout not set");
    verdict.require(!r.other_timeout, "a state's cycle limit fired");
    if (verdict.pass) ++tally.timeouts_flagged;
    report(tally, name, verdict, r.cycles, note + " (" + lane_text(0, r) + ")");
}

void case_start_after_zeros(Tally& tally, const CornerInputs& inputs) {
    LaneConditions lane;
    lane.offset_even_mv = 20;
    lane.offset_odd_mv = -15;
    Link link(inputs, {lane});
    Trainer trainer(link, {});
    trainer.reset();
    trainer.write_register(model::reg::lane_enable, 1);
    trainer.write_register(model::reg::control, control_tx_zeros);
    trainer.run(2048);
    trainer.write_register(model::reg::control, model::reg::start);

    // first cycle with tx_idle, first cycle of offset_cal's votes
    long idle_cycle = -1;
    long vote_cycle = -1;
    long end_cycle = -1;
    std::uint32_t status = 0;
    for (long cycle = 1; cycle <= lane_cycle_budget && end_cycle < 0; ++cycle) {
        trainer.run(1);
        const std::uint32_t activity = trainer.read_register(activity_register);
        if (idle_cycle < 0 && (activity & 1u)) idle_cycle = cycle;
        if (vote_cycle < 0 && (activity & 2u)) vote_cycle = cycle;
        status = trainer.read_register(model::reg::status);
        if ((status & 0xf0u) != 0) end_cycle = cycle;
    }

    LaneResult r;
    r.state = static_cast<int>(status & 0xfu);
    r.done = status >> 4 & 1u;
    r.offset_timeout = status >> 5 & 1u;
    r.window_timeout = status >> 6 & 1u;
    r.other_timeout = status >> 7 & 1u;
    r.pi_code = static_cast<int>(status >> 8 & 0x3fu);
    r.trim_even = static_cast<int>(status >> 16 & 0x3fu);
    r.trim_odd = static_cast<int>(status >> 24 & 0x3fu);
    r.cycles = end_cycle;

    Verdict verdict;
    verdict.require(idle_cycle > 0, "tx_idle never asserted");
    verdict.require(vote_cycle > 0, "offset_cal never voted");
    const long wait = vote_cycle - idle_cycle;
    verdict.require(idle_cycle > 0 && vote_cycle > 0 && wait >= settle_min_cycles,
                    "first decision " + std::to_string(wait) + " cycles after tx_idle, under " + std::to_string(settle_min_cycles));
    verdict.require(r.trained(), "not trained");
    if (r.trained()) {
        const double left_even = residual_mv(inputs, r.trim_even, lane.offset_even_mv, false);
        const double left_odd = residual_mv(inputs, r.trim_odd, lane.offset_odd_mv, true);
        verdict.require(std::fabs(left_even) <= residual_limit_mv(inputs, false), "even residual " + std::to_string(left_even) + " mV");
        verdict.require(std::fabs(left_odd) <= residual_limit_mv(inputs, true), "odd residual " + std::to_string(left_odd) + " mV");
    }
    training_bits += trainer.bits();
    report(tally, "start_after_zeros", verdict, r.cycles,
           "2048 cycles of zeros, first decision " + std::to_string(wait) + " cycles after tx_idle (at least "
               + std::to_string(settle_min_cycles) + ")");
}

void case_offset_44mv(Tally& tally, const CornerInputs& inputs) {
    LaneConditions lane;
    lane.offset_even_mv = 44;
    lane.offset_odd_mv = -44;
    Link link(inputs, {lane});
    const auto r = train(link, false).front();
    Verdict verdict;
    check_trained(verdict, inputs, lane, r, 7, 0);
    report(tally, "offset_44mv", verdict, r.cycles, "even +44 mV, odd -44 mV (" + lane_text(0, r) + ")");
}

// Code 0 in the middle of a crossing, or a clean run across codes 63 and 0.
// The folded map repeats every 32 codes, so the run across the wrap has a twin
// that the scan from code 0 meets first, and the lane must train on the twin.
void case_code_zero(Tally& tally, const CornerInputs& inputs, bool clean_at_zero, int order) {
    LaneConditions lane;
    lane.skew_ps = skew_to_code_zero(inputs, lane, order, clean_at_zero);
    Link link(inputs, {lane});
    const LaneResult r = train(link, order == 31).front();

    Verdict verdict;
    check_trained(verdict, inputs, lane, r, order, 0);
    const EyeMap reference = reference_map(inputs, lane, r.trim_even, r.trim_odd, order);
    const LogicSweep sweep = sweep_of(r);
    const Run run = sweep.complete ? longest_run(folded(sweep.map.clean)) : Run{};
    if (clean_at_zero) {
        verdict.require(reference.clean[0] && reference.clean[63], "codes 63 and 0 not both clean in the reference sweep");
        verdict.require(sweep.complete && sweep.map.clean[0] && sweep.map.clean[63],
                        "codes 63 and 0 not both clean in the logic's sweep");
        verdict.require(run.length > 0 && !run.contains(0), "the logic's run is not the twin of the run across the wrap");
    } else {
        verdict.require(!reference.clean[0], "code 0 is clean in the reference sweep");
        verdict.require(sweep.complete && sweep.map.errors[0] > 0, "the logic counted no error at code 0");
    }
    char note[240];
    std::snprintf(note, sizeof note, "skew %.1f ps, PRBS%d, code 0 errors %ld, run %d+%d, code %d", lane.skew_ps, order,
                  sweep.complete ? sweep.map.errors[0] : -1L, run.start, run.length, r.pi_code);
    report(tally, std::string(clean_at_zero ? "wrap_run" : "crossing_at_code0") + "_prbs" + std::to_string(order),
           verdict, r.cycles, note);
}

// An even clean run whose edge codes fail with unequal counts: the code must
// be the half-code centre rounded toward the edge with fewer errors. The
// reference sweep runs at mid trim and the logic at its calibrated trims, so a
// skew whose reference run is even can still give the logic an odd run. The
// skews are therefore tried in order of edge contrast, and the first whose
// sweep by the logic shows an even run with unequal edges is judged.
void case_even_run(Tally& tally, const CornerInputs& inputs) {
    std::vector<std::pair<double, double>> candidates;  // contrast, skew
    for (int k = 0; k < 48; ++k) {
        LaneConditions trial;
        trial.skew_ps = 0.25 * k;
        const EyeMap map = reference_map(inputs, trial, 32, 32, 7);
        const Run run = longest_run(folded(map.clean));
        if (run.length % 2 != 0 || run.length == codes) continue;
        const double low = static_cast<double>(map.errors[static_cast<std::size_t>((run.start + codes - 1) % codes)]);
        const double high = static_cast<double>(map.errors[static_cast<std::size_t>((run.end() + 1) % codes)]);
        candidates.emplace_back(std::fabs(low - high) / (low + high), trial.skew_ps);
    }
    std::stable_sort(candidates.begin(), candidates.end(),
                     [](const auto& a, const auto& b) { return a.first > b.first; });
    if (candidates.empty()) {
        Verdict verdict;
        verdict.require(false, "no skew gave an even reference run");
        report(tally, "even_run_unequal_edges", verdict, -1, "no candidate skew");
        return;
    }

    for (std::size_t tried = 0; tried < candidates.size(); ++tried) {
        LaneConditions lane;
        lane.skew_ps = candidates[tried].second;
        Link link(inputs, {lane});
        const auto r = train(link, false).front();
        const LogicSweep sweep = sweep_of(r);
        const Run run = sweep.complete ? longest_run(folded(sweep.map.clean)) : Run{};
        const bool even = run.length > 0 && run.length % 2 == 0 && sweep.edge_low_errors >= 0
                          && sweep.edge_low_errors != sweep.edge_high_errors;
        if (!even && tried + 1 < candidates.size()) continue;

        Verdict verdict;
        check_trained(verdict, inputs, lane, r, 7, 0);
        verdict.require(sweep.complete, "trace holds no full sweep");
        verdict.require(run.length > 0 && run.length % 2 == 0,
                        "the logic's longest run has odd length " + std::to_string(run.length));
        verdict.require(sweep.edge_low_errors >= 0 && sweep.edge_low_errors != sweep.edge_high_errors,
                        "edge codes not measured or equal");
        const int expected = sweep.complete ? centre_code(sweep) : -1;
        verdict.require(r.pi_code == expected, "code " + std::to_string(r.pi_code) + " against " + std::to_string(expected));
        char note[240];
        std::snprintf(note, sizeof note, "skew %.2f ps (%zu of %zu tried), run %d+%d, edge errors %ld/%ld, code %d expected %d",
                      lane.skew_ps, tried + 1, candidates.size(), run.start, run.length, sweep.edge_low_errors,
                      sweep.edge_high_errors, r.pi_code, expected);
        report(tally, "even_run_unequal_edges", verdict, r.cycles, note);
        return;
    }
}

// Each case runs on its own, so one that throws is a listed failure.
void guarded(Tally& tally, const std::string& name, const std::function<void()>& body) {
    try {
        body();
    } catch (const std::exception& error) {
        ++tally.cases;
        ++tally.failures;
        std::printf("case %-26s FAIL cycles -1     %s\n", name.c_str(), error.what());
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: logic_bench INPUTS_FOLDER\n");
        return 2;
    }
    CornerInputs inputs;
    try {
        inputs = model::load_corner(argv[1]);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }
    if (inputs.offsets.empty()) {
        std::fprintf(stderr, "logic_bench: no slicer offsets in %s\n", argv[1]);
        return 1;
    }

    const double reach = std::min(trim_reach(inputs.slicer.even_mv), trim_reach(inputs.slicer.odd_mv));
    std::printf("inputs %s, trim reach %.1f mV, largest step %.2f mV, vote ripple allowance %.2f mV\n", argv[1], reach,
                std::max(largest_trim_step(inputs.slicer.even_mv), largest_trim_step(inputs.slicer.odd_mv)),
                vote_ripple_mv(inputs));

    Tally tally;
    guarded(tally, "sixteen_lanes_skew", [&] { case_sixteen_lanes(tally, inputs); });

    // 30 mV past the farther end of the even trim, so neither way reaches it
    const auto& even = inputs.slicer.even_mv;
    LaneConditions beyond;
    beyond.offset_even_mv = std::max(std::fabs(even.at(0)), std::fabs(even.at(model::trim_codes - 1))) + 30;
    guarded(tally, "offset_beyond_reach", [&] {
        case_cannot_train(tally, inputs, "offset_beyond_reach", beyond, true, false,
                          "even offset " + std::to_string(static_cast<int>(beyond.offset_even_mv)) + " mV");
    });
    LaneConditions closed;
    closed.eye_scale = 0;
    guarded(tally, "no_window", [&] {
        case_cannot_train(tally, inputs, "no_window", closed, false, true, "victim pulse scaled to 0");
    });
    LaneConditions dead;
    dead.stuck_at_zero = true;
    guarded(tally, "dead_lane", [&] {
        case_cannot_train(tally, inputs, "dead_lane", dead, false, true, "rx_data stuck at 0");
    });

    guarded(tally, "start_after_zeros", [&] { case_start_after_zeros(tally, inputs); });
    guarded(tally, "offset_44mv", [&] { case_offset_44mv(tally, inputs); });
    for (const int order : {7, 31}) {
        guarded(tally, "crossing_at_code0", [&] { case_code_zero(tally, inputs, false, order); });
        guarded(tally, "wrap_run", [&] { case_code_zero(tally, inputs, true, order); });
    }
    guarded(tally, "even_run_unequal_edges", [&] { case_even_run(tally, inputs); });

    std::printf("bits through the link model: %.3g by the logic, %.3g by the reference sweeps\n", training_bits,
                reference_bits);
    std::printf("failures = %d\n", tally.failures);
    std::printf("cases = %d\n", tally.cases);
    std::printf("timeouts_flagged = %d\n", tally.timeouts_flagged);
    return 0;
}
