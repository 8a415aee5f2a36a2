#include "nepmeasure/clock.hpp"
#include "nepmeasure/edges.hpp"
#include "nepmeasure/error.hpp"
#include "nepmeasure/loop.hpp"
#include "nepmeasure/spur.hpp"
#include "nepmeasure/tuning.hpp"
#include "nepmeasure/waveform.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace nepmeasure;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

// CHECKS

struct TestFailure {
    std::string message;
};

std::string location(const char* file, int line)
{
    return std::string(file) + ":" + std::to_string(line) + ": ";
}

void check(bool condition, const char* text, const char* file, int line)
{
    if (!condition)
        throw TestFailure{location(file, line) + "check failed: " + text};
}

void check_near(double actual, double expected, double tolerance, const char* text, const char* file, int line)
{
    if (!(std::abs(actual - expected) <= tolerance)) {
        std::ostringstream message;
        message.precision(12);
        message << location(file, line) << text << " = " << actual << ", expected " << expected << " within "
                << tolerance;
        throw TestFailure{message.str()};
    }
}

void check_fails(const std::function<void()>& action, const std::string& fragment, const char* text, const char* file,
                 int line)
{
    try {
        action();
    } catch (const MeasureError& error) {
        if (std::string(error.what()).find(fragment) == std::string::npos)
            throw TestFailure{location(file, line) + text + " failed with '" + error.what() + "', expected '" + fragment
                              + "'"};
        return;
    }
    throw TestFailure{location(file, line) + text + " did not fail"};
}

#define CHECK(condition) check((condition), #condition, __FILE__, __LINE__)
#define CHECK_NEAR(actual, expected, tolerance) check_near((actual), (expected), (tolerance), #actual, __FILE__, __LINE__)
#define CHECK_FAILS(expression, fragment) check_fails([&] { (void)(expression); }, (fragment), #expression, __FILE__, __LINE__)

// SYNTHETIC WAVEFORMS

std::vector<double> every(double first, double step, int count)
{
    std::vector<double> times;
    for (int i = 0; i < count; ++i)
        times.push_back(first + step * i);
    return times;
}

std::vector<double> shifted(std::vector<double> times, const std::vector<double>& offsets)
{
    for (std::size_t i = 0; i < times.size(); ++i)
        times[i] += offsets[i % offsets.size()];
    return times;
}

// Trace through the given corners, with an extra sample inside each segment.
Trace piecewise(const std::string& name, const std::vector<std::pair<double, double>>& corners)
{
    Trace trace{name, {}, {}};
    for (std::size_t i = 0; i < corners.size(); ++i) {
        if (i > 0) {
            const auto& [t0, v0] = corners[i - 1];
            const auto& [t1, v1] = corners[i];
            trace.time.push_back(t0 + 0.37 * (t1 - t0));
            trace.value.push_back(v0 + 0.37 * (v1 - v0));
        }
        trace.time.push_back(corners[i].first);
        trace.value.push_back(corners[i].second);
    }
    return trace;
}

// Clock from 0 to 1.8 V whose level crossings at 0.9 V fall at the given times.
Trace clock(const std::string& name, const std::vector<double>& rises, const std::vector<double>& falls, double end,
            double ramp = 40 * ps)
{
    std::vector<std::pair<double, bool>> transitions;
    for (double time : rises)
        transitions.push_back({time, true});
    for (double time : falls)
        transitions.push_back({time, false});
    std::sort(transitions.begin(), transitions.end());

    std::vector<std::pair<double, double>> corners{{0.0, 0.0}};
    for (const auto& [middle, rising] : transitions) {
        corners.push_back({middle - ramp / 2, rising ? 0.0 : 1.8});
        corners.push_back({middle + ramp / 2, rising ? 1.8 : 0.0});
    }
    corners.push_back({end, corners.back().second});
    return piecewise(name, corners);
}

// Clock of a fixed period whose edges sit at the given offsets, one a cycle.
Trace clock_with_offsets(const std::string& name, double period, int cycles, const std::vector<double>& rise_offsets,
                         const std::vector<double>& fall_offsets)
{
    const auto rises = shifted(every(1 * ns, period, cycles), rise_offsets);
    const auto falls = shifted(every(1 * ns + period / 2, period, cycles), fall_offsets);
    return clock(name, rises, falls, 1 * ns + period * cycles + 0.3 * ns);
}

Trace sampled(const std::string& name, double end, double step, const std::function<double(double)>& signal)
{
    Trace trace{name, {}, {}};
    for (int i = 0; i * step <= end; ++i) {
        const double time = (i + 0.3 * std::sin(1.7 * i)) * step;   // uneven steps, as a simulator gives
        trace.time.push_back(std::max(time, 0.0));
        trace.value.push_back(signal(trace.time.back()));
    }
    return trace;
}

const Threshold middle{0.9, 0.1};

// EDGES

void edges_sine_rise_and_fall()
{
    const double period = 1250 * ps;
    const double delay = 100 * ps;
    const Trace sine = sampled("v(sine)", 10 * period, period / 100,
                               [&](double t) { return 0.9 + 0.9 * std::sin(2 * pi * (t - delay) / period); });

    const auto rises = edge_times(sine, middle, Direction::rise);
    const auto falls = edge_times(sine, middle, Direction::fall);
    CHECK(rises.size() == 10);
    CHECK(falls.size() == 10);
    CHECK_NEAR(rises.front(), delay, 0.05 * ps);
    CHECK_NEAR(rises.back(), delay + 9 * period, 0.05 * ps);
    CHECK_NEAR(falls.front(), delay + period / 2, 0.05 * ps);

    const auto both = find_edges(sine, middle, EdgeSelection::both);
    CHECK(both.size() == 20);
    for (std::size_t i = 0; i < both.size(); ++i)
        CHECK(both[i].direction == (i % 2 == 0 ? Direction::rise : Direction::fall));
}

void edges_hysteresis_and_level()
{
    // A dip back across the level while rising, and one that stays above the lower threshold
    const Trace chatter = piecewise("v(chatter)", {{0, 0.0},
                                                   {100 * ps, 0.0},
                                                   {110 * ps, 0.92},
                                                   {120 * ps, 0.88},
                                                   {130 * ps, 0.93},
                                                   {140 * ps, 1.8},
                                                   {500 * ps, 1.8},
                                                   {510 * ps, 0.87},
                                                   {520 * ps, 1.8},
                                                   {600 * ps, 1.8},
                                                   {650 * ps, 0.0},
                                                   {700 * ps, 0.0}});
    const auto rises = edge_times(chatter, middle, Direction::rise);
    const auto falls = edge_times(chatter, middle, Direction::fall);
    CHECK(rises.size() == 1);
    CHECK(falls.size() == 1);
    CHECK_NEAR(rises.front(), 124 * ps, 1e-3 * ps);   // last crossing before the upper threshold
    CHECK_NEAR(falls.front(), 625 * ps, 1e-3 * ps);
    CHECK(edge_times(chatter, Threshold{0.9, 0.0}, Direction::rise).size() == 3);

    // Level away from the middle of a 100 ps ramp
    const Trace ramp = piecewise("v(ramp)", {{0, 0.0}, {1000 * ps, 0.0}, {1100 * ps, 1.8}, {2000 * ps, 1.8},
                                             {2100 * ps, 0.0}, {2500 * ps, 0.0}});
    CHECK_NEAR(edge_times(ramp, Threshold{0.45, 0.1}, Direction::rise).front(), 1025 * ps, 1e-3 * ps);
    CHECK_NEAR(edge_times(ramp, Threshold{1.35, 0.1}, Direction::rise).front(), 1075 * ps, 1e-3 * ps);
    CHECK_NEAR(edge_times(ramp, Threshold{0.45, 0.1}, Direction::fall).front(), 2075 * ps, 1e-3 * ps);

    // A trace that starts high has no rise until it has been low
    const Trace high_start = piecewise("v(high)", {{0, 1.8}, {100 * ps, 1.8}, {200 * ps, 0.0}, {300 * ps, 0.0}});
    CHECK(edge_times(high_start, middle, Direction::rise).empty());
    CHECK(edge_times(high_start, middle, Direction::fall).size() == 1);
}

// PERIOD

void period_rise_fall_and_window()
{
    // Rises every 1250 ps, falls every 1260 ps
    const Trace tap = clock("v(tap)", every(1 * ns, 1250 * ps, 9), every(1.6 * ns, 1260 * ps, 9), 13 * ns);

    const PeriodResult rise = measure_period(tap, middle, Direction::rise);
    CHECK_NEAR(rise.period, 1250 * ps, 1e-3 * ps);
    CHECK_NEAR(rise.frequency, 800e6, 1e3);
    CHECK(rise.cycles == 8);

    const PeriodResult fall = measure_period(tap, middle, Direction::fall);
    CHECK_NEAR(fall.period, 1260 * ps, 1e-3 * ps);

    const PeriodResult inside = measure_period(restrict_to(tap, Window{2 * ns, 6 * ns}), middle, Direction::rise);
    CHECK(inside.cycles == 2);   // rises at 2.25, 3.5 and 4.75 ns
    CHECK_NEAR(inside.period, 1250 * ps, 1e-3 * ps);

    CHECK_FAILS(measure_period(restrict_to(tap, Window{2 * ns, 3 * ns}), middle, Direction::rise), "1 rising edge");
    CHECK_FAILS(restrict_to(tap, Window{20 * ns, 30 * ns}), "fewer than two samples");
}

// PHASE

Trace reference_clock(int cycles)
{
    return clock("v(ref)", every(1 * ns, 10 * ns, cycles), every(6 * ns, 10 * ns, cycles), 10 * ns * cycles + 3 * ns, 80 * ps);
}

Trace feedback_clock(const std::vector<double>& errors)
{
    const int cycles = static_cast<int>(errors.size());
    return clock("v(fb)", shifted(every(1 * ns, 10 * ns, cycles), errors), every(6 * ns, 10 * ns, cycles),
                 10 * ns * cycles + 3 * ns, 80 * ps);
}

void phase_sign_of_lag_and_lead()
{
    const Trace reference = reference_clock(15);
    const Trace lagging = feedback_clock(std::vector<double>(15, 40 * ps));

    const PhaseResult lag = measure_phase(reference, lagging, middle, 10);
    CHECK_NEAR(lag.start_error, 40 * ps, 1e-3 * ps);
    CHECK_NEAR(lag.static_phase, 40 * ps, 1e-3 * ps);
    CHECK_NEAR(lag.lock_error, 40 * ps, 1e-3 * ps);
    CHECK(lag.pairs == 15);

    const PhaseResult lead = measure_phase(lagging, reference, middle, 10);
    CHECK_NEAR(lead.static_phase, -40 * ps, 1e-3 * ps);
    CHECK_NEAR(lead.lock_error, 40 * ps, 1e-3 * ps);
}

void phase_worst_first_and_last()
{
    const Trace reference = reference_clock(9);
    const std::vector<double> settling{300 * ps, -90 * ps, 40 * ps, 60 * ps};

    // Worst of the last five first
    std::vector<double> first = settling;
    for (double error : {-30, 10, 5, -8, 3})
        first.push_back(error * ps);
    const PhaseResult worst_first = measure_phase(reference, feedback_clock(first), middle, 5);
    CHECK_NEAR(worst_first.start_error, 300 * ps, 1e-3 * ps);
    CHECK_NEAR(worst_first.lock_error, 30 * ps, 1e-3 * ps);
    CHECK_NEAR(worst_first.static_phase, -4 * ps, 1e-3 * ps);

    // Worst of the last five last
    std::vector<double> last = settling;
    for (double error : {3, -8, 5, 10, -30})
        last.push_back(error * ps);
    const PhaseResult worst_last = measure_phase(reference, feedback_clock(last), middle, 5);
    CHECK_NEAR(worst_last.lock_error, 30 * ps, 1e-3 * ps);
    CHECK_NEAR(worst_last.static_phase, -4 * ps, 1e-3 * ps);

    // Positive worst among negatives
    std::vector<double> positive = settling;
    for (double error : {-3, 12, -5, -10, -2})
        positive.push_back(error * ps);
    CHECK_NEAR(measure_phase(reference, feedback_clock(positive), middle, 5).lock_error, 12 * ps, 1e-3 * ps);
}

void phase_unpaired_edges_fail()
{
    const Trace reference = reference_clock(12);

    // One missing feedback cycle
    auto rises = every(1 * ns, 10 * ns, 12);
    auto falls = every(6 * ns, 10 * ns, 12);
    rises.erase(rises.begin() + 6);
    falls.erase(falls.begin() + 6);
    const Trace missing = clock("v(fb)", rises, falls, 123 * ns);
    CHECK_FAILS(measure_phase(reference, missing, middle, 5), "no v(fb) edge within half a period");

    // Feedback at twice the rate
    const Trace fast = clock("v(fb)", every(1 * ns, 5 * ns, 24), every(3.5 * ns, 5 * ns, 24), 123 * ns);
    CHECK_FAILS(measure_phase(reference, fast, middle, 5), "has no v(ref) edge");

    // Too few pairs for the last K
    const Trace matched = feedback_clock(std::vector<double>(12, 10 * ps));
    CHECK(measure_phase(reference, matched, middle, 11).pairs == 12);
    CHECK_FAILS(measure_phase(reference, matched, middle, 12), "13 are needed");
}

// SKEW

std::vector<Trace> taps_with_offsets(const std::vector<std::vector<double>>& rise_ps,
                                     const std::vector<std::vector<double>>& fall_ps)
{
    std::vector<Trace> taps;
    for (std::size_t tap = 0; tap < rise_ps.front().size(); ++tap) {
        std::vector<double> rise, fall;
        for (std::size_t cycle = 0; cycle < rise_ps.size(); ++cycle) {
            rise.push_back(rise_ps[cycle][tap] * ps);
            fall.push_back(fall_ps[cycle][tap] * ps);
        }
        taps.push_back(clock_with_offsets("v(tap" + std::to_string(tap) + ")", 1250 * ps,
                                          static_cast<int>(rise_ps.size()), rise, fall));
    }
    return taps;
}

void skew_worst_first_and_last()
{
    const std::vector<std::vector<double>> quiet(6, std::vector<double>(4, 0.0));

    // Spreads 30 and 25 ps before the last four cycles, then 9, 2, 3 and 4 ps
    const std::vector<std::vector<double>> first{
        {0, 30, 0, 0}, {-25, 0, 0, 0}, {0, 2, -7, 1}, {0, 1, 2, 0}, {0, -3, 0, 0}, {0, 0, 0, 4}};
    const SkewResult worst_first = measure_skew(taps_with_offsets(first, quiet), middle, EdgeSelection::rise, 4);
    CHECK_NEAR(worst_first.skew, 9 * ps, 1e-3 * ps);
    CHECK_NEAR(worst_first.mean_skew, 4.5 * ps, 1e-3 * ps);
    CHECK(worst_first.cycles == 4);

    // Then 4, 3, 2 and 9 ps, with the lead tap the earliest
    const std::vector<std::vector<double>> last{
        {0, 30, 0, 0}, {-25, 0, 0, 0}, {0, 4, 0, 1}, {0, 1, 3, 0}, {0, 1, 2, 0}, {0, 0, 9, 4}};
    const SkewResult worst_last = measure_skew(taps_with_offsets(last, quiet), middle, EdgeSelection::rise, 4);
    CHECK_NEAR(worst_last.skew, 9 * ps, 1e-3 * ps);
    CHECK_NEAR(worst_last.mean_skew, 4.5 * ps, 1e-3 * ps);

    // All six cycles
    CHECK_NEAR(measure_skew(taps_with_offsets(first, quiet), middle, EdgeSelection::rise, 6).skew, 30 * ps, 1e-3 * ps);
}

void skew_rise_fall_and_both()
{
    const std::vector<std::vector<double>> rise{{0, 1, 2, 3}, {0, 1, 2, 3}, {0, 1, 2, 3}, {0, 1, 2, 3}};
    const std::vector<std::vector<double>> fall{{0, -4, 8, 0}, {0, -4, 8, 0}, {0, -4, 8, 0}, {5, -4, 8, 0}};
    const auto taps = taps_with_offsets(rise, fall);

    CHECK_NEAR(measure_skew(taps, middle, EdgeSelection::rise, 3).skew, 3 * ps, 1e-3 * ps);
    const SkewResult falls = measure_skew(taps, middle, EdgeSelection::fall, 3);
    CHECK_NEAR(falls.skew, 12 * ps, 1e-3 * ps);
    CHECK_NEAR(falls.mean_skew, 12 * ps, 1e-3 * ps);

    // Last four edges are rise, fall, rise, fall
    const SkewResult both = measure_skew(taps, middle, EdgeSelection::both, 4);
    CHECK_NEAR(both.skew, 12 * ps, 1e-3 * ps);
    CHECK_NEAR(both.mean_skew, 7.5 * ps, 1e-3 * ps);
}

void skew_wrong_rate_or_idle_tap_fails()
{
    const double period = 1250 * ps;
    const Trace lead = clock_with_offsets("v(tap0)", period, 24, {0.0}, {0.0});
    const Trace good = clock_with_offsets("v(tap1)", period, 24, {2 * ps}, {2 * ps});
    CHECK_NEAR(measure_skew({lead, good}, middle, EdgeSelection::rise, 20).skew, 2 * ps, 1e-3 * ps);

    const Trace idle = piecewise("v(idle)", {{0, 0.01}, {35 * ns, 0.01}});
    CHECK_FAILS(measure_skew({lead, good, idle}, middle, EdgeSelection::rise, 20), "v(idle) has 0 rising edges");

    const Trace half_rate = clock_with_offsets("v(slow)", 2 * period, 12, {0.0}, {0.0});
    CHECK_FAILS(measure_skew({lead, half_rate}, middle, EdgeSelection::rise, 10), "v(slow) has no rising edge");

    const Trace double_rate = clock_with_offsets("v(fast)", period / 2, 48, {0.0}, {0.0});
    CHECK_FAILS(measure_skew({lead, double_rate}, middle, EdgeSelection::rise, 20), "toggles at another rate");

    const Trace late = clock_with_offsets("v(late)", period, 24, {400 * ps}, {400 * ps});
    CHECK_FAILS(measure_skew({lead, late}, middle, EdgeSelection::rise, 20), "quarter period");

    CHECK_FAILS(measure_skew({lead, good}, middle, EdgeSelection::rise, 25), "24 rising edges");
}

// SPUR

void spur_sine_ripple()
{
    const double fref = 100e6;
    const double ripple = 3e-3;
    const Trace vctrl = sampled("v(vctrl)", 73 * ns, 50 * ps, [&](double t) {
        return 0.9 + ripple * std::sin(2 * pi * fref * t + 0.7) + 5e-3 * std::sin(2 * pi * 2 * fref * t);
    });

    const SpurResult result = measure_spur(vctrl, fref, 240e6, Window{});
    CHECK(result.periods == 7);
    CHECK_NEAR(result.ripple, ripple, 0.01e-3);
    CHECK_NEAR(result.spur_dbc, 20 * std::log10(240e6 * ripple / (2 * fref)), 0.05);   // -48.87 dBc

    const SpurResult window = measure_spur(vctrl, fref, 240e6, Window{12 * ns, 55 * ns});
    CHECK(window.periods == 4);
    CHECK_NEAR(window.ripple, ripple, 0.01e-3);
}

void spur_pump_kicks()
{
    // 20 mV kicks, 40 ps flat top and 10 ps ramps, every reference period, sampled only at corners
    const double fref = 100e6;
    const double height = 20e-3, top = 40 * ps, ramp = 10 * ps;
    std::vector<std::pair<double, double>> corners{{0, 0.9}};
    for (int k = 0; k < 6; ++k) {
        const double start = 2 * ns + k * 10 * ns;
        corners.push_back({start, 0.9});
        corners.push_back({start + ramp, 0.9 + height});
        corners.push_back({start + ramp + top, 0.9 + height});
        corners.push_back({start + 2 * ramp + top, 0.9});
    }
    corners.push_back({60 * ns, 0.9});
    const Trace vctrl = piecewise("v(vctrl)", corners);

    // Trapezoid: a rectangle of width top + ramp convolved with one of width ramp
    const auto sinc = [](double x) { return std::sin(x) / x; };
    const double expected = 2 * height * (top + ramp) * fref * sinc(pi * fref * (top + ramp)) * sinc(pi * fref * ramp);

    const SpurResult result = measure_spur(vctrl, fref, 240e6, Window{});
    CHECK(result.periods == 6);
    CHECK(result.points_per_period >= 64 && (result.points_per_period & (result.points_per_period - 1)) == 0);
    CHECK_NEAR(result.ripple, expected, 0.002 * expected);   // about 0.2 mV
}

void spur_failures()
{
    const Trace vctrl = sampled("v(vctrl)", 50 * ns, 50 * ps, [](double t) { return 0.9 + 1e-3 * std::sin(2 * pi * 1e8 * t); });
    CHECK_FAILS(measure_spur(vctrl, 100e6, 240e6, Window{20 * ns, 55 * ns}), "4 are needed");
    CHECK_FAILS(measure_spur(vctrl, 100e6, 0.0, Window{}), "gain must be positive");
    CHECK_FAILS(measure_spur(vctrl, -1.0, 240e6, Window{}), "frequency must be positive");

    const Trace flat = piecewise("v(flat)", {{0, 0.9}, {50 * ns, 0.9}});
    CHECK_FAILS(measure_spur(flat, 100e6, 240e6, Window{}), "no component");
}

// TUNING
// Linear bands f = offset + gain V, in MHz, tabulated from 0.35 to 1.35 V in 0.1 V steps.

struct LinearBand {
    double offset;
    double gain;
};

TuningTable linear_table(const std::vector<LinearBand>& bands)
{
    TuningTable table;
    for (std::size_t band = 0; band < band_count; ++band) {
        for (int step = 0; step <= 10; ++step) {
            const double control = 0.35 + 0.1 * step;
            table.bands[band].control.push_back(control);
            table.bands[band].frequency.push_back((bands[band].offset + bands[band].gain * control) * 1e6);
        }
    }
    return table;
}

// Band b spans 0.45 to 1.25 V as low to low + 400 MHz.
std::vector<LinearBand> bands_from_lows(const std::vector<double>& lows)
{
    std::vector<LinearBand> bands;
    for (double low : lows)
        bands.push_back({low - 0.45 * 500, 500});
    return bands;
}

void tuning_range_overlap_and_lock()
{
    // Overlaps 100 (low(b + 1) + 400 - low(b)) / 400: 75, 50, 50, 50, 50, 62.5 and 62.5%
    const auto table = linear_table(bands_from_lows({1300, 1200, 1000, 800, 600, 400, 250, 100}));
    const TuningResult result = analyse_tuning(table, ControlWindow{}, 0.85, {500e6, 1150e6});

    CHECK_NEAR(result.fmin, 100e6, 1.0);
    CHECK_NEAR(result.fmax, 1700e6, 1.0);
    CHECK_NEAR(result.overlap_pct, 50.0, 1e-9);

    // At 0.85 V each band gives low + 200 MHz. The slowest band that reaches the
    // target would be band 7 for 500 MHz and band 3 for 1150 MHz.
    CHECK(result.locks[0].band == 6);
    CHECK_NEAR(result.locks[0].control, 0.95, 1e-12);
    CHECK_NEAR(result.locks[0].gain, 500e6, 1.0);
    CHECK(result.locks[1].band == 2);
    CHECK_NEAR(result.locks[1].control, 0.75, 1e-12);
}

void tuning_least_first_and_last()
{
    // Least overlap between bands 0 and 1
    const auto first = linear_table(bands_from_lows({1800, 1500, 1300, 1100, 900, 700, 500, 300}));
    CHECK_NEAR(analyse_tuning(first, ControlWindow{}, 0.85, {}).overlap_pct, 25.0, 1e-9);

    // Least overlap between bands 6 and 7, then a gap there
    const auto last = linear_table(bands_from_lows({1800, 1600, 1400, 1200, 1000, 800, 600, 300}));
    CHECK_NEAR(analyse_tuning(last, ControlWindow{}, 0.85, {}).overlap_pct, 25.0, 1e-9);
    const auto gap = linear_table(bands_from_lows({1800, 1600, 1400, 1200, 1000, 800, 600, 150}));
    CHECK_NEAR(analyse_tuning(gap, ControlWindow{}, 0.85, {}).overlap_pct, -12.5, 1e-9);

    // Band 0 spans 800 MHz, and the larger span divides
    auto wide = bands_from_lows({1800, 1700, 1500, 1300, 1100, 900, 700, 500});
    wide[0] = {1800 - 0.45 * 1000, 1000};
    CHECK_NEAR(analyse_tuning(linear_table(wide), ControlWindow{}, 0.85, {}).overlap_pct, 37.5, 1e-9);

    // Slowest band first: the extremes come from the other ends of the table
    const auto reversed = linear_table(bands_from_lows({200, 400, 600, 800, 1000, 1200, 1400, 1600}));
    const TuningResult result = analyse_tuning(reversed, ControlWindow{}, 0.85, {});
    CHECK_NEAR(result.fmin, 200e6, 1.0);
    CHECK_NEAR(result.fmax, 2000e6, 1.0);
}

void tuning_gain_and_crossing()
{
    // f = 300 + 400 V + 100 V^2 MHz: centred differences give the exact slope between the points
    TuningCurve curve;
    for (int step = 0; step <= 10; ++step) {
        const double control = 0.35 + 0.1 * step;
        curve.control.push_back(control);
        curve.frequency.push_back((300 + 400 * control + 100 * control * control) * 1e6);
    }
    for (double control : {0.45, 0.86, 0.9137, 1.25})
        CHECK_NEAR(curve.gain_at(control), (400 + 200 * control) * 1e6, 1.0);
    CHECK_NEAR(curve.gain_at(0.35), 480e6, 1.0);   // one-sided at the table's end
    CHECK_NEAR(curve.frequency_at(0.9), (712.25 + 770.25) / 2 * 1e6, 1.0);   // chord from 0.85 to 0.95 V

    // A hump, f = 700 - 1000 (V - 0.85)^2 MHz, crosses 600 MHz twice, and the crossing nearer the preset is kept
    TuningTable hump;
    for (TuningCurve& band : hump.bands) {
        for (int step = 0; step <= 10; ++step) {
            const double control = 0.35 + 0.1 * step;
            band.control.push_back(control);
            band.frequency.push_back((700 - 1000 * (control - 0.85) * (control - 0.85)) * 1e6);
        }
    }
    const ControlWindow window;
    std::array<BandRange, band_count> ranges;
    for (std::size_t band = 0; band < band_count; ++band)
        ranges[band] = range_over(hump.bands[band], window, band);
    CHECK_NEAR(lock_point(hump, ranges, window, 0.9, 600e6).control, 1.15 + 0.1 / 7, 1e-12);
    CHECK_NEAR(lock_point(hump, ranges, window, 0.8, 600e6).control, 0.45 + 0.6 / 7, 1e-12);
}

void tuning_failures()
{
    const std::string rows = "0 0.35 900\n0 0.55 950\n0 0.85 1000\n0 1.05 1050\n0 1.35 1100\n";
    std::string table_text;
    for (int band = 0; band < 8; ++band) {
        std::string band_rows = rows;
        for (std::size_t i = 0; i < band_rows.size(); ++i)
            if (i == 0 || band_rows[i - 1] == '\n')
                band_rows[i] = static_cast<char>('0' + band);
        table_text += band_rows;
    }
    std::istringstream good(table_text);
    const TuningTable table = parse_tuning_table(good, "good", false);
    CHECK_FAILS(analyse_tuning(table, ControlWindow{}, 0.85, {2000e6}), "no band reaches 2000 MHz");
    CHECK_FAILS(analyse_tuning(table, ControlWindow{0.3, 1.25}, 0.85, {}), "short of the window");

    // Dead points
    std::istringstream dead_inside(table_text + "# band 3 stalls\n3 0.5 0\n");
    CHECK_FAILS(parse_tuning_table(dead_inside, "dead", false), "dead:42: band 3 did not oscillate at 0.5 V");
    std::istringstream dead_allowed(table_text + "3 0.5 0\n");
    CHECK_FAILS(analyse_tuning(parse_tuning_table(dead_allowed, "dead", true), ControlWindow{}, 0.85, {}),
                "inside the window");
    std::istringstream dead_outside(table_text + "3 0.2 -1\n");
    CHECK_NEAR(analyse_tuning(parse_tuning_table(dead_outside, "dead", true), ControlWindow{}, 0.85, {}).fmin,
               925e6, 1.0);

    // Malformed tables
    std::istringstream short_band(table_text.substr(0, table_text.size() - 12));
    CHECK_FAILS(parse_tuning_table(short_band, "short", false), "band 7 has 4 oscillating points");
    std::istringstream bad_band(table_text + "8 0.5 900\n");
    CHECK_FAILS(parse_tuning_table(bad_band, "bad", false), "bad:41: the band must be a whole number");
    std::istringstream two_fields(table_text + "3 0.5\n");
    CHECK_FAILS(parse_tuning_table(two_fields, "two", false), "two:41: expected 3 fields");
}

// READER

void reader_accepts_and_rejects()
{
    std::istringstream good("# comment\r\n time v(xdut.a) b\r\n0 0 1\n1e-9 0.5 1\n\n2e-9 1.0 1\n");
    const Waveform waveform = parse_waveform(good, "good.txt");
    CHECK(waveform.rows() == 3);
    CHECK(waveform.trace("v(xdut.a)").value[2] == 1.0);
    CHECK_FAILS(waveform.trace("a"), "good.txt: no signal named 'a'");

    const auto fails_with = [](const std::string& text, const std::string& fragment) {
        std::istringstream input(text);
        CHECK_FAILS(parse_waveform(input, "case.txt"), fragment);
    };
    fails_with("time a\n0 0\n1e-9 0.5\n2e-9\n", "case.txt:4: the row has 1 field, the header has 2");
    fails_with("time a\n0 0\n1e-9 0.5.1\n", "case.txt:3: field 2 ('0.5.1') is not a finite number");
    fails_with("time a\n0 0\n1e-9 nan\n", "case.txt:3: field 2 ('nan')");
    fails_with("time a\n0 0\n2e-9 0.5\n1e-9 0.5\n", "case.txt:4: time 1 ns does not increase");
    fails_with("time a\n0 0\n1e-9 0.5\n1e-9 0.5\n", "case.txt:4: time 1 ns does not increase");
    fails_with("0 0\n1e-9 0.5\n", "case.txt:1: the header holds numbers");
    fails_with("", "case.txt: no header line");
    fails_with("time a\n0 0\n", "case.txt: fewer than two data rows");

    std::istringstream twice("time a a\n0 0 0\n1e-9 1 1\n");
    CHECK_FAILS(parse_waveform(twice, "twice.txt").trace("a"), "appears more than once");
}

// LOOP

void loop_count_and_drift()
{
    // Divided edges 200 ps after every eighth clock edge, one period of 9 and one of 7 in turn
    const auto clock_rises = every(1 * ns, 1250 * ps, 64);
    const auto clock_falls = every(1625 * ps, 1250 * ps, 64);
    const Trace fast = clock("v(fbclk)", clock_rises, clock_falls, 82 * ns, 40 * ps);
    const auto divided = [&](const std::vector<int>& periods) {
        std::vector<double> rises, falls;
        int edge = 0;
        for (int period : periods) {
            rises.push_back(clock_rises[edge] + 200 * ps);
            falls.push_back(clock_rises[edge + period / 2] + 200 * ps);
            edge += period;
        }
        rises.push_back(clock_rises[edge] + 200 * ps);
        falls.push_back(clock_rises[edge] + 5 * ns);
        return clock("v(fb)", rises, falls, 82 * ns, 60 * ps);
    };

    const CountResult even = measure_count(fast, divided({8, 8, 8, 8, 8, 8}), middle);
    CHECK(even.least == 8 && even.most == 8 && even.periods == 6);
    const CountResult nine_first = measure_count(fast, divided({8, 9, 8, 7, 8}), middle);
    CHECK(nine_first.least == 7 && nine_first.most == 9 && nine_first.periods == 5);
    const CountResult seven_first = measure_count(fast, divided({8, 7, 8, 9, 8}), middle);
    CHECK(seven_first.least == 7 && seven_first.most == 9);
    CHECK_FAILS(measure_count(fast, clock("v(fb)", {3 * ns}, {8 * ns}, 82 * ns), middle), "1 rising edges");

    // Drift of the last three against the three before
    PhaseResult phase{};
    phase.errors = {300 * ps, 40 * ps, 30 * ps, 20 * ps, 14 * ps, 12 * ps, 10 * ps};
    CHECK_NEAR(phase_drift(phase, 3), -18 * ps, 1e-6 * ps);
    phase.errors = {300 * ps, 10 * ps, 12 * ps, 14 * ps, 20 * ps, 30 * ps, 40 * ps};
    CHECK_NEAR(phase_drift(phase, 3), 18 * ps, 1e-6 * ps);
    CHECK_FAILS(phase_drift(phase, 4), "9 are needed");
}

void loop_spread_worst_first_and_last()
{
    // The extreme at either end of the last pairs, and a larger one just before them that must not count
    PhaseResult phase{};
    phase.errors = {300 * ps, -40 * ps, 9 * ps, 3 * ps, 4 * ps, 1 * ps};
    CHECK_NEAR(phase_spread(phase, 4), 8 * ps, 1e-6 * ps);
    phase.errors = {300 * ps, -40 * ps, 1 * ps, 3 * ps, 4 * ps, 9 * ps};
    CHECK_NEAR(phase_spread(phase, 4), 8 * ps, 1e-6 * ps);
    CHECK_NEAR(phase_spread(phase, 5), 49 * ps, 1e-6 * ps);
    CHECK_FAILS(phase_spread(phase, 6), "7 are needed");
    CHECK_FAILS(phase_spread(phase, 0), "at least 1");
}

void loop_correction_sign_and_size()
{
    const Trace reference = reference_clock(14);
    const Trace feedback = feedback_clock({60 * ps, 52 * ps, 45 * ps, 39 * ps, 34 * ps, 30 * ps, 27 * ps, 24 * ps,
                                          22 * ps, 20 * ps, 18 * ps, 17 * ps, 16 * ps, 15 * ps});
    const Trace control = sampled("v(vctrl)", 150 * ns, 0.7 * ns, [](double time) { return 0.8 + 2e5 * time; });

    const CorrectionResult late = measure_correction(reference, feedback, control, middle, 10);
    CHECK_NEAR(late.start_error, 60 * ps, 1e-3 * ps);
    CHECK_NEAR(late.end_error, 18 * ps, 1e-3 * ps);
    CHECK_NEAR(late.control_change, 2e5 * 100 * ns, 1e-6);   // ten reference periods of the ramp
    CHECK(late.cycles == 10);

    const CorrectionResult early = measure_correction(feedback, reference, control, middle, 4);
    CHECK_NEAR(early.start_error, -60 * ps, 1e-3 * ps);
    CHECK_NEAR(early.end_error, -34 * ps, 1e-3 * ps);

    // A control that dips by 5 mV and rings back 3 mV above its start moved down first
    const auto ringing = [](double time) {
        const double cycles = (time - 1 * ns) / (10 * ns);
        return 0.8 - 6e-3 * std::sin(pi * cycles / 6) * std::exp(-cycles / 20);
    };
    const Trace dip = sampled("v(vctrl)", 150 * ns, 0.7 * ns, ringing);
    const CorrectionResult down = measure_correction(reference, feedback, dip, middle, 10);
    CHECK(down.control_change < -4e-3);
    CHECK_NEAR(down.control_change, ringing(31 * ns) - ringing(1 * ns), 1e-4);

    CHECK_FAILS(measure_correction(reference, feedback, control, middle, 14), "15 are needed");
    CHECK_FAILS(measure_correction(reference, feedback, restrict_to(control, Window{0, 60 * ns}), middle, 10),
                "does not cover");
}

StepResponse response_of(const std::vector<double>& errors_ps, std::size_t step_index)
{
    StepResponse response{{}, step_index};
    for (double error : errors_ps)
        response.errors.push_back(error * ps);
    return response;
}

void loop_step_worst_first_and_last()
{
    // Bench settled at 10 ps and model at -5 ps; the step of 200 ps comes at index 3 of each.
    const std::vector<double> bench_shape{-200, -150, -90, -30, 10, 30, 36, 30, 20, 12, 6};
    const std::vector<double> model_shape{-200, -140, -95, -35, 8, 26, 34, 33, 22, 10, 4};
    const auto build = [](double settled, const std::vector<double>& shape) {
        std::vector<double> errors{settled, settled, settled};
        for (double value : shape)
            errors.push_back(settled + value);
        return response_of(errors, 3);
    };

    const StepComparison early = compare_step(build(10, bench_shape), build(-5, model_shape), 200 * ps, 0, 3);
    CHECK_NEAR(early.mismatch, 10 * ps, 1e-6 * ps);   // largest at the second cycle, before the peaks
    CHECK(early.peak_cycle_bench == 6 && early.peak_cycle_model == 6);
    CHECK_NEAR(early.peak_bench, 36 * ps, 1e-6 * ps);
    CHECK_NEAR(early.peak_model, 34 * ps, 1e-6 * ps);
    CHECK_NEAR(early.settling_difference, 3 * ps, 1e-6 * ps);
    CHECK(early.cycles == 11);

    // Largest difference after the peaks, and the model's peak later than the bench's
    std::vector<double> late_model = model_shape;
    late_model[1] = -147;
    late_model[7] = 38;
    late_model[9] = 24;
    const StepComparison late = compare_step(build(10, bench_shape), build(-5, late_model), 200 * ps, 0, 3);
    CHECK_NEAR(late.mismatch, 12 * ps, 1e-6 * ps);
    CHECK_NEAR(late.settling_difference, 12 * ps, 1e-6 * ps);
    CHECK(late.peak_cycle_model == 7);

    // Fewer cycles compared, and a negative step
    CHECK(compare_step(build(10, bench_shape), build(-5, model_shape), 200 * ps, 9, 3).cycles == 9);
    std::vector<double> bench_negative, model_negative;
    for (double value : bench_shape)
        bench_negative.push_back(-value);
    for (double value : model_shape)
        model_negative.push_back(-value);
    const StepComparison negative =
        compare_step(build(10, bench_negative), build(-5, model_negative), -200 * ps, 0, 3);
    CHECK_NEAR(negative.mismatch, 10 * ps, 1e-6 * ps);
    CHECK_NEAR(negative.peak_bench, 36 * ps, 1e-6 * ps);
}

void loop_step_failures()
{
    const std::vector<double> shape{-200, -150, -90, -30, 10, 30, 36, 30, 20, 12, 6};
    std::vector<double> errors{0, 0, 0};
    errors.insert(errors.end(), shape.begin(), shape.end());
    const StepResponse good = response_of(errors, 3);

    // Swapped sign of the step
    std::vector<double> swapped;
    for (double error : errors)
        swapped.push_back(-error);
    CHECK_FAILS(compare_step(good, response_of(swapped, 3), 200 * ps, 0, 3), "the model moves by 200 ps");
    CHECK_FAILS(compare_step(response_of(swapped, 3), good, 200 * ps, 0, 3), "the bench moves by 200 ps");

    // Step at the wrong cycle, too short a run, too short a baseline, no overshoot
    CHECK_FAILS(compare_step(good, response_of(errors, 4), 200 * ps, 0, 3), "at the step");
    CHECK_FAILS(compare_step(good, good, 200 * ps, 12, 3), "the bench has 11");
    CHECK_FAILS(compare_step(good, good, 200 * ps, 0, 4), "3 cycles before the step, 4 are needed");
    CHECK_FAILS(compare_step(good, good, 200 * ps, 8, 3), "no overshoot peak");

    // Model file
    std::istringstream model("# cycle time_ns phase_error_ps\n0 0 5\n1 10 5\n2 20 -195\n3 30 -150\n");
    const StepResponse read = parse_step_response(model, "model.txt", 2);
    CHECK(read.step_index == 2 && read.errors.size() == 4);
    CHECK_NEAR(read.errors[2], -195 * ps, 1e-9 * ps);
    const auto fails_with = [](const std::string& text, long cycle, const std::string& fragment) {
        std::istringstream input(text);
        CHECK_FAILS(parse_step_response(input, "model.txt", cycle), fragment);
    };
    fails_with("0 0 5\n1 10\n", 1, "model.txt:2: expected 3 fields");
    fails_with("0 0 5\n1 10 x\n", 1, "model.txt:2: field 3 ('x')");
    fails_with("0 0 5\n2 10 5\n", 1, "model.txt:2: cycle 2 does not follow cycle 0");
    fails_with("0 0 5\n1 10 5\n", 10, "no row for the step cycle 10");
    CHECK_FAILS(read_step_response("absent_model.txt", 10), "absent_model.txt: cannot open");
}

void loop_step_from_edges()
{
    // Reference stepped 200 ps later from its ninth edge; the feedback follows the shape above.
    const std::vector<double> shape{-200, -150, -90, -30, 10, 30, 36, 30, 20, 12, 6};
    std::vector<double> reference_offsets(20, 0.0), feedback_offsets(20, 0.0);
    for (std::size_t k = 8; k < 20; ++k)
        reference_offsets[k] = 200 * ps;
    for (std::size_t k = 0; k < 20; ++k) {
        const double error = k < 8 ? 15 : (k - 8 < shape.size() ? shape[k - 8] : 0) + 15;
        feedback_offsets[k] = reference_offsets[k] + error * ps;
    }
    const auto rises = every(1 * ns, 10 * ns, 20);
    const auto falls = every(6 * ns, 10 * ns, 20);
    const Trace reference = clock("v(ref)", shifted(rises, reference_offsets), falls, 203 * ns, 80 * ps);
    const Trace feedback = clock("v(fb)", shifted(rises, feedback_offsets), falls, 203 * ns, 80 * ps);

    const PhaseResult phase = measure_phase(reference, feedback, middle, 1);
    const StepResponse response = step_response_of(phase, 81.2 * ns);
    CHECK(response.step_index == 8);
    CHECK_NEAR(response.errors[8], -185 * ps, 1e-3 * ps);
    CHECK_NEAR(response.errors[7], 15 * ps, 1e-3 * ps);
    CHECK_FAILS(step_response_of(phase, 86 * ns), "no reference edge lies near the step");
}

void loop_state_row_and_nodes()
{
    // fb rises through 0.9 V at 4.5 ns and 14.5 ns; the row nearest 14.5 - 4 ns is at 10.4 ns.
    std::istringstream text("time fb xpll.vctrl v1#branch time\n"
                            "0 0 0.70 1e-6 0\n"
                            "4e-9 0 0.71 1e-6 4e-9\n"
                            "5e-9 1.8 0.72 1e-6 5e-9\n"
                            "9e-9 1.8 0.73 1e-6 9e-9\n"
                            "9.5e-9 0 0.74 1e-6 9.5e-9\n"
                            "10.4e-9 0 0.75 1e-6 10.4e-9\n"
                            "14e-9 0 0.76 1e-6 14e-9\n"
                            "15e-9 1.8 0.77 1e-6 15e-9\n"
                            "16e-9 1.8 0.78 1e-6 16e-9\n");
    const Waveform waveform = parse_waveform(text, "state.txt");
    const Trace fb = waveform.trace("fb");

    const StateChoice choice = choose_state(fb, middle, 4 * ns);
    CHECK(choice.row == 5);
    CHECK_NEAR(choice.time, 10.4 * ns, 1e-6 * ps);
    CHECK_NEAR(choice.next_edge, 4.1 * ns, 1e-3 * ps);

    const std::vector<NodeValue> nodes = state_at(waveform, choice.row, {});
    CHECK(nodes.size() == 2 && nodes[0].name == "fb" && nodes[1].name == "xpll.vctrl");
    CHECK_NEAR(nodes[1].value, 0.75, 1e-12);
    CHECK(state_at(waveform, 2, {"fb"}).size() == 1);

    CHECK_FAILS(choose_state(fb, middle, 15 * ns), "the data start at 0 ns");
    CHECK_FAILS(choose_state(restrict_to(fb, Window{0, 4.2 * ns}), middle, 1 * ns), "has no rising edge");
    CHECK_FAILS(state_at(waveform, 9, {}), "no row 9");
    CHECK_FAILS(state_at(waveform, 1, {"fb", "xpll.vctrl"}), "no node voltages");
}

const std::map<std::string, void (*)()> tests{
    {"edges_sine_rise_and_fall", edges_sine_rise_and_fall},
    {"edges_hysteresis_and_level", edges_hysteresis_and_level},
    {"period_rise_fall_and_window", period_rise_fall_and_window},
    {"phase_sign_of_lag_and_lead", phase_sign_of_lag_and_lead},
    {"phase_worst_first_and_last", phase_worst_first_and_last},
    {"phase_unpaired_edges_fail", phase_unpaired_edges_fail},
    {"skew_worst_first_and_last", skew_worst_first_and_last},
    {"skew_rise_fall_and_both", skew_rise_fall_and_both},
    {"skew_wrong_rate_or_idle_tap_fails", skew_wrong_rate_or_idle_tap_fails},
    {"spur_sine_ripple", spur_sine_ripple},
    {"spur_pump_kicks", spur_pump_kicks},
    {"spur_failures", spur_failures},
    {"tuning_range_overlap_and_lock", tuning_range_overlap_and_lock},
    {"tuning_least_first_and_last", tuning_least_first_and_last},
    {"tuning_gain_and_crossing", tuning_gain_and_crossing},
    {"tuning_failures", tuning_failures},
    {"reader_accepts_and_rejects", reader_accepts_and_rejects},
    {"loop_count_and_drift", loop_count_and_drift},
    {"loop_spread_worst_first_and_last", loop_spread_worst_first_and_last},
    {"loop_correction_sign_and_size", loop_correction_sign_and_size},
    {"loop_step_worst_first_and_last", loop_step_worst_first_and_last},
    {"loop_step_failures", loop_step_failures},
    {"loop_step_from_edges", loop_step_from_edges},
    {"loop_state_row_and_nodes", loop_state_row_and_nodes},
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc == 2 && std::string(argv[1]) == "--list") {
        for (const auto& entry : tests)
            std::cout << entry.first << "\n";
        return 0;
    }
    const auto found = argc == 2 ? tests.find(argv[1]) : tests.end();
    if (found == tests.end()) {
        std::cerr << "usage: unit_tests NAME | unit_tests --list\n";
        return 2;
    }
    try {
        found->second();
    } catch (const TestFailure& failure) {
        std::cout << failure.message << "\n";
        return 1;
    } catch (const std::exception& error) {
        std::cout << "unexpected exception: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
