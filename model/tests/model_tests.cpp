#include "drift.hpp"
#include "loop.hpp"
#include "noise.hpp"
#include "parameters.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace nepmodel;

namespace {

std::string cases;
int checks_failed = 0;

void check(bool condition, const std::string& what)
{
    if (!condition) {
        std::printf("failed: %s\n", what.c_str());
        ++checks_failed;
    }
}

void check_near(double value, double expected, double tolerance, const std::string& what)
{
    char text[160];
    std::snprintf(text, sizeof text, " (%.9g, expected %.9g within %.3g)", value, expected, tolerance);
    check(std::abs(value - expected) <= tolerance, what + text);
}

// Every call must throw ModelError with the fragment in its message.
void check_throws(const std::function<void()>& body, const std::string& fragment)
{
    try {
        body();
    } catch (const ModelError& error) {
        check(std::string(error.what()).find(fragment) != std::string::npos,
              "message '" + std::string(error.what()) + "' lacks '" + fragment + "'");
        return;
    }
    check(false, "no error for '" + fragment + "'");
}

const Filter drawn{12e3, 30e-12, 1e-12};

// FILTER

// 10 uA into the filter at rest: It / (C1 + C2) plus C1 / (C1 + C2) of the drop
// I R C1 / (C1 + C2), reached with tau = 11.61 ns.
void filter_step_closed_form()
{
    const FilterTrajectory step(drawn, {0, 0}, 10e-6);
    check_near(step.vctrl(5e-9), 0.0409303, 1e-6, "vctrl 5 ns into the step");
    check_near(step.vctrl(100e-9), 0.1446205, 1e-6, "vctrl 100 ns into the step");
    check_near(step.state(1e-6).vctrl - step.state(1e-6).vc1, 10e-6 * 12e3 * 30.0 / 31, 1e-9, "drop across R");

    // Against a fine Euler integration of the two node equations
    double vctrl = 0;
    double vc1 = 0;
    const double dt = 1e-13;
    for (int i = 0; i < 200000; ++i) {
        const double through = (vctrl - vc1) / drawn.resistance;
        vctrl += (10e-6 - through) / drawn.c2 * dt;
        vc1 += through / drawn.c1 * dt;
    }
    check_near(step.vctrl(20e-9), vctrl, 1e-5, "vctrl against the node equations");
    check_near(step.state(20e-9).vc1, vc1, 1e-5, "vc1 against the node equations");
    check_near(step.vctrl_integral(20e-9), 0, 1, "integral is finite");
}

void filter_discharge_and_sign()
{
    // A charged C2 shares with C1 and keeps the total charge
    const FilterTrajectory share(drawn, {1.0, 0.5}, 0);
    const FilterState settled = share.state(1e-6);
    check_near(settled.vctrl, (30.0 * 0.5 + 1.0) / 31, 1e-9, "shared voltage");
    check_near(settled.vc1, settled.vctrl, 1e-9, "no drop after sharing");

    // A sink current lowers vctrl as a source raises it
    const FilterTrajectory up(drawn, {0.8, 0.8}, 20e-6);
    const FilterTrajectory down(drawn, {0.8, 0.8}, -20e-6);
    check_near(up.vctrl(3e-9) - 0.8, 0.8 - down.vctrl(3e-9), 1e-12, "symmetry of source and sink");
    check(up.vctrl(3e-9) > 0.8, "a source raises vctrl");
}

// OSCILLATOR

void phase_across_breakpoints()
{
    TuningCurve curve;
    curve.control = {0.45, 0.65, 0.85, 1.05, 1.25};
    curve.frequency = {500e6, 600e6, 750e6, 800e6, 820e6};

    // vctrl sweeps from 0.5 V across three breakpoints in 20 ns
    const FilterTrajectory ramp(drawn, {0.5, 0.5}, 600e-6);
    const RingControl control(ramp, 0.5, 0);
    const double span = 20e-9;
    const PhaseIntegral integral(curve, control, span);

    double simpson = 0;
    const int steps = 200000;
    const double h = span / steps;
    for (int i = 0; i <= steps; ++i) {
        const double weight = (i == 0 || i == steps) ? 1 : (i % 2 ? 4 : 2);
        simpson += weight * curve.frequency_at(ramp.vctrl(i * h));
    }
    simpson *= h / 3;
    check(ramp.vctrl(span) > 1.05, "the ramp crosses three breakpoints");
    check_near(integral.phase(span), simpson, 1e-5, "phase against Simpson's rule");

    // Inverse, and a target beyond the span
    const double half = integral.phase(span) / 2;
    check_near(integral.phase(integral.time_to(half)), half, 1e-9, "time to half the phase");
    check(integral.time_to(2 * integral.phase(span)) == never, "phase beyond the span");

    // Held at the end values beyond the table
    check_near(curve.frequency_at(0.2), 500e6, 0, "frequency below the table");
    check_near(curve.frequency_at(1.6), 820e6, 0, "frequency above the table");
}

// RING CONTROL

// 10 uA into the filter at rest, the rings' control lagging by 30 ns. With
// vctrl = a + b s + c exp(-s / tau), a = -c = 0.1123829 V, b = 322581 V/s and
// tau = 11.61 ns, the closed form
//   v = a + b (s - lag) + (b lag - a) exp(-s / lag) + c tau / (tau - lag) (exp(-s / tau) - exp(-s / lag))
// gives 3.4446 mV at 5 ns, 53.8485 mV at 30 ns and 128.7805 mV at 100 ns.
void lag_step_closed_form()
{
    const double lag = 30e-9;
    const FilterTrajectory step(drawn, {0, 0}, 10e-6);
    const RingControl ring(step, 0, lag);
    check_near(ring.value(0), 0, 1e-15, "the lag starts at rest");
    check_near(ring.value(5e-9), 0.0034446, 1e-7, "v 5 ns into the step");
    check_near(ring.value(30e-9), 0.0538485, 1e-7, "v 30 ns into the step");
    check_near(ring.value(100e-9), 0.1287805, 1e-7, "v 100 ns into the step");
    check_near(step.vctrl(1e-6) - ring.value(1e-6), 10e-6 / 31e-12 * lag, 1e-9,
               "v trails the ramp by its slope times the lag");

    // Against a fine Euler integration of the two node equations and the lag
    double vctrl = 0;
    double vc1 = 0;
    double v = 0;
    double area = 0;
    const double dt = 1e-13;
    for (int i = 0; i < 400000; ++i) {
        const double through = (vctrl - vc1) / drawn.resistance;
        area += v * dt;
        v += (vctrl - v) / lag * dt;
        vctrl += (10e-6 - through) / drawn.c2 * dt;
        vc1 += through / drawn.c1 * dt;
    }
    check_near(ring.value(40e-9), v, 2e-6, "v against the node equations");
    check_near(ring.integral(40e-9), area, 1e-13, "integral of v against the node equations");
    check_near(ring.slope(40e-9), (step.vctrl(40e-9) - v) / lag, 1e2, "slope from the lag equation");

    // A lag equal to the filter's time constant, where the closed form has its limit
    const double tau = drawn.resistance * drawn.c1 * drawn.c2 / (drawn.c1 + drawn.c2);
    const RingControl equal(step, 0, tau);
    const RingControl near(step, 0, tau * (1 + 1e-9));
    check_near(equal.value(20e-9), near.value(20e-9), 1e-9, "continuous where the time constants meet");
    vctrl = vc1 = v = 0;
    for (int i = 0; i < 200000; ++i) {
        const double through = (vctrl - vc1) / drawn.resistance;
        v += (vctrl - v) / tau * dt;
        vctrl += (10e-6 - through) / drawn.c2 * dt;
        vc1 += through / drawn.c1 * dt;
    }
    check_near(equal.value(20e-9), v, 2e-6, "equal time constants against the node equations");

    // Without a lag the rings see vctrl itself
    const RingControl direct(step, 0, 0);
    check_near(direct.value(7e-9), step.vctrl(7e-9), 0, "no lag");
    check_near(direct.integral(7e-9), step.vctrl_integral(7e-9), 0, "no lag, integral");
}

// The lagged voltage starts above a rising vctrl, falls, turns and rises
// again, crossing breakpoints on the way down and up.
void phase_with_lag()
{
    TuningCurve curve;
    curve.control = {0.45, 0.65, 0.85, 1.05, 1.25};
    curve.frequency = {500e6, 600e6, 750e6, 800e6, 820e6};
    const FilterTrajectory ramp(drawn, {0.5, 0.5}, 20e-6);
    const RingControl ring(ramp, 1.1, 20e-9);
    const double span = 600e-9;
    const PhaseIntegral integral(curve, ring, span);

    double lowest = ring.value(0);
    double simpson = 0;
    const int steps = 600000;
    const double h = span / steps;
    for (int i = 0; i <= steps; ++i) {
        const double weight = (i == 0 || i == steps) ? 1 : (i % 2 ? 4 : 2);
        simpson += weight * curve.frequency_at(ring.value(i * h));
        lowest = std::min(lowest, ring.value(i * h));
    }
    simpson *= h / 3;
    check(lowest < 0.85 && ring.value(span) > 1.05, "v turns below 0.85 V and ends above 1.05 V");
    check_near(integral.phase(span), simpson, 1e-5, "phase with the lag against Simpson's rule");
    const double third = integral.phase(span) / 3;
    check_near(integral.phase(integral.time_to(third)), third, 1e-9, "time to a third of the phase");
}

// LINEARISED LOOP

// With C2 negligible, |L| = A sqrt(1 + (w R C1)^2) / w^2 with A = Icp Kv / (N C1),
// whose crossover solves a quadratic in w^2: 2.5584 MHz, and the margin is
// atan(w R C1) - w T / 2 = 75.59 degrees.
void bandwidth_hand_value()
{
    const LinearLoop loop{35.2e-6, 300e6, 8, {12e3, 30e-12, 1e-18}, 5e-9, 0};
    check_near(loop.bandwidth(), 2.558378e6, 0.01 * 2.558378e6, "bandwidth within 1%");
    check_near(loop.phase_margin(), 75.591, 0.01 * 75.591, "phase margin within 1%");

    // Twice the pump current raises the bandwidth, a larger N lowers it
    const LinearLoop stronger{70.4e-6, 300e6, 8, {12e3, 30e-12, 1e-18}, 5e-9, 0};
    const LinearLoop divided{35.2e-6, 300e6, 16, {12e3, 30e-12, 1e-18}, 5e-9, 0};
    check(stronger.bandwidth() > 1.5 * loop.bandwidth(), "bandwidth rises with the pump current");
    check(divided.bandwidth() < loop.bandwidth() / 1.5, "bandwidth falls with N");
}

// The same loop with a 30 ns lag: |L| = A sqrt(1 + (w R C1)^2) / (w^2 sqrt(1 + (w lag)^2)),
// so x = w^2 solves lag^2 x^3 + x^2 - (A R C1)^2 x - A^2 = 0 with A = 4.4e13 s^-2:
// 2.34619 MHz, and the margin atan(w R C1) - atan(w lag) - w T / 2 is 51.248 degrees.
void margin_with_lag_hand_value()
{
    const LinearLoop loop{35.2e-6, 300e6, 8, {12e3, 30e-12, 1e-18}, 5e-9, 30e-9};
    check_near(loop.bandwidth(), 2.346185e6, 0.001 * 2.346185e6, "bandwidth with the lag within 0.1%");
    check_near(loop.phase_margin(), 51.248, 0.5, "phase margin with the lag within 0.5 degree");
    check_near(std::abs(loop.open_loop(loop.bandwidth())), 1, 1e-6, "unity gain of the full open loop");
    check_near(180 + std::arg(loop.open_loop(loop.bandwidth())) * 180 / 3.14159265358979323846, 51.248, 0.5,
               "margin from the phase of L");
}

// NOISE
// With a loop of negligible gain every source reaches the output unshaped. One
// ring at -92 dBc/Hz at 1 MHz falling 20 dB a decade, less 6 dB for four rings:
// 2 x 10^(-9.802) x 10^12 x (1/10 kHz - 1/50 MHz) rad^2, 35.33 ps at 800 MHz. The
// bias line at 100 nV/rtHz and 1 MHz/V: 0.01 x (1/10 kHz - 1/50 MHz), 0.1989 ps.
void noise_hand_values()
{
    Parameters parameters;
    parameters.temperature = 27;
    parameters.ring_noise = {{1e5, -72}, {1e6, -92}};
    parameters.bias_noise = {{1e4, 100e-9}, {1e6, 100e-9}};
    parameters.kbias = 1e6;
    parameters.pump_noise = {{1e4, 1e-30}, {1e6, 1e-30}};
    const LinearLoop quiet{1e-12, 1e-3, 8, {12e3, 30e-12, 1e-12}, 5e-9, 0};
    const NoiseEstimate estimate = estimate_noise(parameters, quiet, 0.02, 0);
    check(estimate.sources[0] == "rings" && estimate.sources[1] == "lines" && estimate.sources[2] == "bias_line",
          "source order");
    check_near(estimate.source_jitter[0] * 1e12, 35.332, 0.01 * 35.332, "rings within 1%");
    check_near(estimate.source_jitter[1], 0, 0, "no lines, no line noise");
    check_near(estimate.source_jitter[2] * 1e12, 0.19892, 0.01 * 0.19892, "bias line within 1%, not reduced");

    // Linear in the sensitivity
    parameters.kbias = 4e6;
    check_near(estimate_noise(parameters, quiet, 0.02, 0).source_jitter[2] / estimate.source_jitter[2], 4, 1e-6,
               "bias line scales with its sensitivity");

    // 3.0103 dB more ring noise doubles its variance
    check_near(estimate_noise(parameters, quiet, 0.02, 10 * std::log10(2.0)).source_jitter[0] / estimate.source_jitter[0],
               std::sqrt(2.0), 1e-6, "ring noise shift");
}

// A line of 10 nV/rtHz and 100 MHz/V gives the ring 1 Hz/rtHz of frequency noise,
// S_phi = 1 / f^2, less 6 dB for four rings with lines of their own: over 10 kHz
// to 50 MHz 0.25 x (1/10 kHz - 1/50 MHz) rad^2, 0.99463 ps at 800 MHz. One ring's
// line noise at 1 MHz is 10 log(1 / (2 x 10^12)) = -123.010 dBc/Hz. Two such lines
// with gains of opposite sign add in amplitude where their noise is anticorrelated,
// twice the jitter of one, in power where it is uncorrelated and cancel where it
// is correlated.
void line_noise_hand_values()
{
    Parameters parameters;
    parameters.temperature = 27;
    parameters.ring_noise = {{1e5, -250}, {1e6, -270}};
    parameters.ring_noise_point = {800e6, 5e-3};
    parameters.bias_noise = {{1e4, 1e-30}, {1e6, 1e-30}};
    parameters.pump_noise = {{1e4, 1e-30}, {1e6, 1e-30}};
    StarvingLine line;
    line.has_gain = true;
    line.gain = 1e8;
    line.noise = {{1e4, 10e-9}, {1e8, 10e-9}};
    parameters.lines = {line};
    const LinearLoop quiet{1e-12, 1e-3, 8, {12e3, 30e-12, 1e-12}, 5e-9, 0};
    const NoiseEstimate one = estimate_noise(parameters, quiet, 0.02, 0);
    check_near(line_frequency_noise(parameters, 3e5), 1, 1e-9, "frequency noise of one line");
    check_near(line_dbc(parameters, 1e6), -10 * std::log10(2e12), 1e-9, "one ring's line noise at 1 MHz");
    check_near(one.source_jitter[1] * 1e12, 0.99463, 0.01 * 0.99463, "one line within 1%");
    check_near(one.jitter * 1e12, 0.99463, 0.01 * 0.99463, "the line is all of the jitter");

    // The ring's whole noise and its figure of merit take the line in
    parameters.ring_noise = {{1e5, -103.0103}, {1e6, -123.0103}};
    check_near(whole_ring_dbc(parameters, 1e6), -123.0103 + 10 * std::log10(2.0), 1e-3, "stages and line alike");
    check_near(ring_figure_of_merit(parameters) - ring_figure_of_merit(parameters, false), 10 * std::log10(2.0), 1e-3,
               "figure of merit with the line");
    parameters.ring_noise = {{1e5, -250}, {1e6, -270}};

    // The ring noise's shift at another lock point moves the lines' as well
    check_near(estimate_noise(parameters, quiet, 0.02, 10 * std::log10(2.0)).source_jitter[1] / one.source_jitter[1],
               std::sqrt(2.0), 1e-6, "line noise shift");

    // A second line of the opposite gain
    line.gain = -1e8;
    parameters.lines.push_back(line);
    parameters.line_correlations = {{0, 1, {{1e4, -1}, {1e8, -1}}}};
    check_near(estimate_noise(parameters, quiet, 0.02, 0).source_jitter[1] / one.source_jitter[1], 2, 1e-6,
               "anticorrelated lines of opposite gain add in amplitude");
    parameters.line_correlations = {{0, 1, {{1e4, 0}, {1e8, 0}}}};
    check_near(estimate_noise(parameters, quiet, 0.02, 0).source_jitter[1] / one.source_jitter[1], std::sqrt(2.0), 1e-6,
               "uncorrelated lines add in power");
    parameters.line_correlations = {{0, 1, {{1e4, 1}, {1e8, 1}}}};
    check_near(line_frequency_noise(parameters, 1e6), 0, 1e-9, "correlated lines of opposite gain cancel");
    // The correlation is linear in log frequency between its points
    parameters.line_correlations = {{0, 1, {{1e4, -1}, {1e8, 0}}}};
    check_near(correlation_at(parameters.line_correlations[0], 1e6), -0.5, 1e-12, "correlation between its points");
    check_near(line_frequency_noise(parameters, 1e6), 3, 1e-9, "lines at a correlation of -0.5");
}

// A ring measured at 100 kHz, 1, 10 and 50 MHz is joined log-log and falls at
// 20 dB a decade past 50 MHz; below 100 kHz it keeps its first slope.
void ring_noise_curve()
{
    const std::vector<CurvePoint> curve = {{1e5, -60}, {1e6, -83}, {1e7, -104}, {5e7, -118}};
    check_near(ring_dbc(curve, 1e6), -83, 1e-9, "at a measured offset");
    check_near(ring_dbc(curve, std::sqrt(10.0) * 1e6), -93.5, 1e-9, "log-log between offsets");
    check_near(ring_dbc(curve, 5e8), -138, 1e-9, "-20 dB a decade past the last offset");
    check_near(ring_dbc(curve, 1e4), -37, 1e-9, "first slope below the first offset");

    // FOM = -83 - 20 log 800 + 10 log 5 = -134.072 dBc/Hz
    Parameters parameters;
    parameters.ring_noise = curve;
    parameters.ring_noise_point = {800e6, 5e-3};
    check_near(ring_figure_of_merit(parameters), -83 - 20 * std::log10(800.0) + 10 * std::log10(5.0), 1e-9, "FOM");
    check_near(ring_noise_shift_db(parameters, 800e6, 5e-3), 0, 1e-12, "no shift where measured");
    // Half the frequency from half the current: 3 dB lower, not 6
    check_near(ring_noise_shift_db(parameters, 400e6, 2.5e-3), -10 * std::log10(2.0), 1e-9, "shift at half current");
    // Half the frequency from twice the load at the same current: 6 dB lower
    check_near(ring_noise_shift_db(parameters, 400e6, 5e-3), -20 * std::log10(2.0), 1e-9, "shift at the same current");

    // Power in a band, linear and held at the ends
    const Parameters loop = read_parameters({cases + "/loop.txt"});
    const PowerCurve& band0 = loop.ring_power[0];
    check(band0.control.size() == loop.tuning[0].control.size(), "a power for every tuning point");
    check_near(band0.power_at(0.5), (band0.power_at(0.45) + band0.power_at(0.55)) / 2, 1e-12, "linear in vctrl");
    check_near(band0.power_at(0), band0.power.front(), 0, "held below the table");
    check_near(loop.ring_noise_point.power, 5e-3, 1e-15, "noise point power in W");
    check_near(loop.ring_noise_point.frequency, 800e6, 1e-3, "noise point frequency in Hz");
}

// LOOP WITH THE LOGIC

void cold_start_locks()
{
    const Parameters parameters = read_parameters({cases + "/loop.txt"});
    const ColdStart n8 = cold_start(parameters, 8, 0, 40e-6);
    check(n8.locked && !n8.cal_fail, "N = 8 locks");
    check(n8.band == 1, "N = 8 locks in band 1, whose 0.85 V point is nearest 800 MHz");
    check(n8.lock_time > 2e-6 && n8.lock_time < 20e-6, "lock after the preset wait and within 20 us");
    double vlock = 0;
    check(lock_point(parameters.tuning[1], 800e6, parameters.vpreset, vlock), "band 1 reaches 800 MHz");
    check_near(n8.vctrl_at_lock, vlock, 0.03, "vctrl at lock near the lock point");

    const ColdStart n5 = cold_start(parameters, 5, 0.5, 40e-6);
    check(n5.locked && n5.band == 4, "N = 5 locks in band 4");
}

// Each N's lag in the linear loop and in the loop around the logic, the lag at
// 800 MHz where an N has none.
void lag_at_each_n()
{
    Parameters parameters = read_parameters({cases + "/loop.txt"});
    parameters.control_tau = 12e-9;
    parameters.lag_at_n[6 - 5] = {true, 2, 0.70, 30e-9};
    parameters.lag_at_n[8 - 5] = {true, 1, 0.83, 10e-9};
    parameters.lag_at_n[5 - 5].given = false;
    check_near(parameters.control_lag(6), 30e-9, 0, "the lag of N = 6");
    check_near(parameters.control_lag(8), 10e-9, 0, "the lag of N = 8");
    check_near(parameters.control_lag(5), 12e-9, 0, "the lag at 800 MHz where N = 5 has none");

    Loop loop(parameters);
    loop.run_until(reset_release);
    loop.set_reset(false);
    check_near(loop.lag(), 10e-9, 0, "the loop at the reset value of N = 8");
    loop.run_cycles(first_write);
    loop.write_register(0, 6 - 5);
    loop.run_cycles(4);
    check(loop.n() == 6, "N written");
    check_near(loop.lag(), 30e-9, 0, "the loop at N = 6");
}

void step_returns()
{
    const Parameters parameters = read_parameters({cases + "/short.txt"});
    Loop loop(parameters);
    loop.run_until(reset_release);
    loop.set_reset(false);
    loop.run_cycles(first_write);
    loop.write_register(1, 8 | 1);
    while (loop.hold() && !loop.cal_fail() && loop.time() < 20e-6)
        loop.run_cycles(1);
    check(!loop.hold() && loop.band() == 1, "band override releases the loop in band 1 after the calibration");

    double vlock = 0;
    lock_point(parameters.tuning[1], 800e6, parameters.vpreset, vlock);
    std::vector<double> reference;
    std::vector<double> feedback;
    const std::uint64_t first = loop.start_in_lock(vlock);
    const std::uint64_t already = loop.reference_edges();
    loop.on_reference_edge = [&](double time) { reference.push_back(time); };
    loop.on_feedback_edge = [&](double time) { feedback.push_back(time); };
    loop.shift_reference(first + 100, 200e-12);
    loop.run_cycles(400);

    const auto error = [&](std::uint64_t edge) { return feedback[edge - first] - reference[edge - already]; };
    check(std::abs(error(first + 99)) < 10e-12, "in lock before the step");
    check_near(error(first + 100) - error(first + 99), -200e-12, 1e-12, "a later reference puts fb early");
    check(std::abs(error(first + 390) - error(first + 99)) < 2e-12, "the error returns after the step");
}

// The gain of every band stretched about vpreset, where the frequencies and so the search stay
// the same. The code is round(k 200 / difference) from the logic's own difference, which lies
// within two counts of (f(vpreset_high) - f(vpreset)) / N x 256 x 10 ns, and falls as the gain rises.
void code_falls_with_gain()
{
    const Parameters synthetic = read_parameters({cases + "/loop.txt"});

    // Pump gain k, the logic's reset value; one Verilated logic at a time
    double k = 0;
    {
        Loop probe(synthetic);
        probe.run_until(reset_release);
        probe.set_reset(false);
        k = probe.read_register(2) & 7u;
    }

    unsigned last_code = 64;
    for (double stretch : {0.6, 1.0, 1.5}) {
        Parameters parameters = synthetic;
        for (TuningCurve& curve : parameters.tuning) {
            const double at_preset = curve.frequency_at(parameters.vpreset);
            for (std::size_t i = 0; i < curve.control.size(); ++i)
                curve.frequency[i] = at_preset + stretch * (curve.frequency[i] - at_preset);
        }
        const ColdStart run = cold_start(parameters, 8, 0, 40e-6);
        const std::string label = "gain stretched by " + std::to_string(stretch);
        check(run.locked && run.band == 1, label + ": lock in band 1");
        const TuningCurve& curve = parameters.tuning[run.band];
        const double exact = (curve.frequency_at(parameters.vpreset_high) - curve.frequency_at(parameters.vpreset)) / 8
                             * 256 * reference_period;
        check_near(run.difference, exact, 2, label + ": difference of the counts");
        const double rule = std::clamp(std::round(k * 200.0 / run.difference), 1.0, 63.0);
        check_near(run.code, rule, 0, label + ": code from the difference");
        check(run.code < last_code, label + ": code below that of the lower gain");
        last_code = run.code;
    }
}

// Every band scaled so that band 1 runs at 810 MHz at vpreset. The search keeps it, its count at vpreset
// reaches the target, so the logic counts at the lower level, where the plant holds vctrl at vpreset_low_v,
// and the difference lies within two counts of (f(vpreset) - f(vpreset_low)) / N x 256 x 10 ns.
void lower_level_counted()
{
    Parameters parameters = read_parameters({cases + "/loop.txt"});
    const double factor = 810e6 / parameters.tuning[1].frequency_at(parameters.vpreset);
    for (TuningCurve& curve : parameters.tuning) {
        for (double& frequency : curve.frequency)
            frequency *= factor;
    }
    Loop loop(parameters);
    loop.run_until(reset_release);
    loop.set_reset(false);
    bool low_seen = false;
    bool high_seen = false;
    bool held_low = true;
    double last_held = 0;
    while (loop.hold() && !loop.cal_fail() && loop.time() < 20e-6) {
        last_held = loop.vctrl();
        loop.run_cycles(1);
        high_seen = high_seen || loop.preset_high();
        if (loop.preset_low()) {
            low_seen = true;
            held_low = held_low && std::abs(loop.vctrl() - parameters.vpreset_low) < 1e-9;
        }
    }
    check(!loop.hold() && loop.band() == 1, "released in band 1");
    check(low_seen && !high_seen, "the lower level alone counted");
    check(held_low, "vctrl at vpreset_low_v while preset_low is set");
    check_near(loop.side_level(), parameters.vpreset_low, 0, "side level");
    check_near(last_held, parameters.vpreset, 1e-9, "held at vpreset up to the release");
    const TuningCurve& curve = parameters.tuning[1];
    const double exact = (curve.frequency_at(parameters.vpreset) - curve.frequency_at(parameters.vpreset_low)) / 8
                         * 256 * reference_period;
    check_near(loop.gain_difference(), exact, 2, "difference of the counts");
}

// A band that cannot reach 800 MHz drives vctrl to the pump's top limit, where it stays.
void compliance_holds_vctrl()
{
    Parameters parameters = read_parameters({cases + "/short.txt"});
    for (TuningCurve& curve : parameters.tuning) {
        for (double& frequency : curve.frequency)
            frequency *= 0.6;
    }
    Loop loop(parameters);
    loop.run_until(reset_release);
    loop.set_reset(false);
    double highest = 0;
    while (loop.time() < 20e-6) {
        loop.run_cycles(1);
        highest = std::max(highest, loop.vctrl());
    }
    const double top = parameters.vdd - pump_headroom;
    check(!loop.lock(), "no lock");
    check_near(highest, top, 1e-6, "vctrl held at the top limit");
}

// INPUT

void garbled_and_missing_input()
{
    check_throws([] { read_parameters({cases + "/absent.txt"}); }, "absent.txt: cannot open the file");
    check_throws([] { read_parameters({cases + "/garbled.txt"}); }, "garbled.txt:13: '30p' is not a finite number");

    const auto parse = [](const std::string& text) {
        std::istringstream input(text);
        Parameters parameters;
        parse_parameters(input, "inline", parameters);
    };
    check_throws([&] { parse("filter 12e3 30e-12\n"); }, "inline:1: filter takes 3 numbers, found 2");
    check_throws([&] { parse("vdd_v 1.8\nvdd_v 1.7\n"); }, "inline:2: vdd_v is given twice");
    check_throws([&] { parse("vdd 1.8\n"); }, "inline:1: unknown key 'vdd'");
    check_throws([&] { parse("tuning 8 0.85 800\n"); }, "the band must be a whole number from 0 to 7");
    check_throws([&] { parse("tuning 2 0.85 0\n"); }, "band 2 has no oscillation at 0.85 V");
    check_throws([&] { parse("vpreset_v nan\n"); }, "'nan' is not a finite number");
    check_throws([&] { parse("control_tau_ns -5\n"); }, "inline:1: control_tau_ns must not be negative");
    check_throws([&] { parse("control_tau_ns 30\ncontrol_tau_ns 25\n"); }, "inline:2: control_tau_ns is given twice");
    check_throws([&] { parse("vpreset_high_v 0\n"); }, "inline:1: vpreset_high_v must be positive");
    check_throws([&] { parse("ring_noise_point 0 0.83 800 0\n"); }, "inline:1: ring_noise_point power must be positive");
    check_throws([&] { parse("ring_power 8 0.85 5\n"); }, "the band must be a whole number from 0 to 7");
    check_throws([&] { parse("control_tau_at_n 9 1 0.8 10\n"); },
                 "inline:1: the N of control_tau_at_n must be a whole number from 5 to 8");
    check_throws([&] { parse("control_tau_at_n 6 1 0.8\n"); }, "inline:1: control_tau_at_n takes 4 numbers, found 3");
    check_throws([&] { parse("control_tau_at_n 6 1 0.8 -2\n"); }, "inline:1: control_tau_at_n must not be negative");
    check_throws([&] { parse("control_tau_at_n 6 1 0.8 1o\n"); }, "inline:1: '1o' is not a finite number");
    check_throws([&] { parse("control_tau_at_n 6 9 0.8 10\n"); }, "the band must be a whole number from 0 to 7");
    check_throws([&] { parse("control_tau_at_n 6 1 0.8 10\ncontrol_tau_at_n 6 2 0.7 11\n"); },
                 "inline:2: control_tau_at_n is given twice for N = 6");
    check_throws([&] { parse("line_gain_hz_per_v 0 1e9\n"); }, "inline:1: a line number must be a whole number from 1 to 8");
    check_throws([&] { parse("line_gain_hz_per_v 1 1e9\nline_gain_hz_per_v 1 2e9\n"); },
                 "inline:2: line_gain_hz_per_v is given twice for line 1");
    check_throws([&] { parse("line_noise 1 1e6 -1e-9\n"); }, "inline:1: line_noise density must be positive");
    check_throws([&] { parse("line_noise 1 1e6\n"); }, "inline:1: line_noise takes 3 numbers, found 2");
    check_throws([&] { parse("line_correlation 2 1 1e6 0.1\n"); }, "line_correlation takes the lower line number first");
    check_throws([&] { parse("line_correlation 1 2 1e6 1.5\n"); }, "a correlation must lie from -1 to 1");
    {
        std::istringstream input("control_tau_at_n 7 1 0.65 9.9\nline_gain_hz_per_v 2 -1e8\n");
        Parameters read;
        parse_parameters(input, "inline", read);
        check(read.lag_at_n[7 - 5].given && read.lag_at_n[7 - 5].band == 1, "control_tau_at_n read for N = 7");
        check_near(read.lag_at_n[7 - 5].tau, 9.9e-9, 1e-21, "control_tau_at_n read in ns");
        check(read.lines.size() == 2 && read.lines[1].has_gain && !read.lines[0].has_gain, "line 2 read in place");
        check_near(read.lines[1].gain, -1e8, 0, "a line's gain keeps its sign");
    }
    {
        std::istringstream input("control_tau_ns 30\n");
        Parameters lagged;
        parse_parameters(input, "inline", lagged);
        check_near(lagged.control_tau, 30e-9, 1e-21, "control_tau_ns read in ns");
        check_near(Parameters{}.control_tau, 0, 0, "no lag without the record");
    }

    // The ring bench's own table, every band from 0.45 to 1.25 V
    const TuningTable ring = read_tuning_file(cases + "/../logic/tuning_tt.txt");
    for (const TuningCurve& curve : ring)
        check(curve.control.size() == 5 && curve.control.front() == 0.45 && curve.control.back() == 1.25, "ring table");
    check(ring[0].frequency_at(0.85) > ring[7].frequency_at(0.85), "band 0 is the fastest");
    check_throws([] { read_tuning_file(cases + "/garbled.txt"); }, "tuning takes 3 numbers");

    const Parameters short_mode = read_parameters({cases + "/short.txt"});
    check_throws([&] { require_noise_keys(short_mode, "short.txt"); }, "short.txt: no divider_delay_ps record");
    Parameters no_power = read_parameters({cases + "/loop.txt"});
    no_power.keys.erase("ring_power");
    check_throws([&] { require_noise_keys(no_power, "loop.txt"); }, "loop.txt: no ring_power record");
    Parameters short_power = read_parameters({cases + "/loop.txt"});
    short_power.ring_power[3].control.pop_back();
    short_power.ring_power[3].power.pop_back();
    check_throws([&] { require_noise_keys(short_power, "loop.txt"); }, "band 3 lacks the ring's power over its tuning");
    Parameters no_lag = read_parameters({cases + "/loop.txt"});
    no_lag.lag_at_n[6 - 5].given = false;
    check_throws([&] { require_noise_keys(no_lag, "loop.txt"); }, "loop.txt: no control_tau_at_n record for N = 6");
    Parameters no_lines = read_parameters({cases + "/loop.txt"});
    no_lines.lines.clear();
    no_lines.line_correlations.clear();
    check_throws([&] { require_noise_keys(no_lines, "loop.txt"); }, "loop.txt: no line_gain_hz_per_v or line_noise record");
    Parameters no_gain = read_parameters({cases + "/loop.txt"});
    no_gain.lines[1].has_gain = false;
    check_throws([&] { require_noise_keys(no_gain, "loop.txt"); }, "loop.txt: line 2 has no line_gain_hz_per_v record");
    Parameters one_point = read_parameters({cases + "/loop.txt"});
    one_point.lines[0].noise.resize(1);
    check_throws([&] { require_noise_keys(one_point, "loop.txt"); }, "line 1 has 1 line_noise points, two are needed");
    Parameters no_correlation = read_parameters({cases + "/loop.txt"});
    no_correlation.line_correlations.clear();
    check_throws([&] { require_noise_keys(no_correlation, "loop.txt"); },
                 "loop.txt: no line_correlation record for lines 1 and 2");
    Parameters no_filter = short_mode;
    no_filter.keys.erase("filter");
    check_throws([&] { require_loop_keys(no_filter, "plant.txt"); }, "plant.txt: no filter record");

    // Files from before the gain calibration and before its lower level, and levels on the wrong side
    check_near(short_mode.vpreset_high, 1.0494, 1e-12, "vpreset_high_v read in V");
    Parameters old_file = short_mode;
    old_file.keys.erase("vpreset_high_v");
    check_throws([&] { require_loop_keys(old_file, "old.txt"); }, "old.txt: no vpreset_high_v record");
    Parameters inverted = short_mode;
    inverted.vpreset_high = 0.8;
    check_throws([&] { require_loop_keys(inverted, "inverted.txt"); }, "vpreset_high_v 0.8 V must lie above vpreset_v");
    check_near(short_mode.vpreset_low, 0.6534, 1e-12, "vpreset_low_v read in V");
    Parameters no_low = short_mode;
    no_low.keys.erase("vpreset_low_v");
    check_throws([&] { require_loop_keys(no_low, "no_low.txt"); }, "no_low.txt: no vpreset_low_v record");
    Parameters low_above = short_mode;
    low_above.vpreset_low = 0.9;
    check_throws([&] { require_loop_keys(low_above, "low.txt"); }, "vpreset_low_v 0.9 V must lie below vpreset_v");
}


// DRIFT

// Halfway between tables at 0 and 100 C each point lies halfway, and the ramp
// -40, 125, -40 at 1 C/us turns at 165 us.
void temperature_tuning_and_ramp()
{
    const TuningTable cold = read_tuning_file(cases + "/../logic/tuning_ff.txt");
    const TuningTable hot = read_tuning_file(cases + "/../logic/tuning_ss.txt");
    TemperatureTuning tuning;
    tuning.add(100, hot, "hot");
    tuning.add(0, cold, "cold");
    const TuningTable middle = tuning.at(50);
    check_near(middle[3].frequency[2], (cold[3].frequency[2] + hot[3].frequency[2]) / 2, 1e-3, "band 3 at 50 C");
    check_near(tuning.at(0)[7].frequency[0], cold[7].frequency[0], 1e-3, "band 7 at the cold table");
    check_throws([&] { tuning.at(101); }, "no tuning table reaches");
    check_throws([&] { tuning.add(50, read_tuning_file(cases + "/drift_points.txt"), "other"); },
                 "other control voltages");

    const TemperatureRamp ramp({-40, 125, -40}, 1e6);
    check_near(ramp.duration(), 330e-6, 1e-12, "ramp length");
    check_near(ramp.temperature(65e-6), 25, 1e-9, "rising");
    check_near(ramp.temperature(200e-6), 90, 1e-9, "falling");
    check_throws([] { TemperatureRamp({25}, 1e6); }, "two temperatures");
}

}  // namespace

int main(int argc, char** argv)
{
    const std::map<std::string, void (*)()> tests = {
        {"filter_step_closed_form", filter_step_closed_form},
        {"filter_discharge_and_sign", filter_discharge_and_sign},
        {"phase_across_breakpoints", phase_across_breakpoints},
        {"lag_step_closed_form", lag_step_closed_form},
        {"phase_with_lag", phase_with_lag},
        {"bandwidth_hand_value", bandwidth_hand_value},
        {"margin_with_lag_hand_value", margin_with_lag_hand_value},
        {"noise_hand_values", noise_hand_values},
        {"line_noise_hand_values", line_noise_hand_values},
        {"lag_at_each_n", lag_at_each_n},
        {"ring_noise_curve", ring_noise_curve},
        {"cold_start_locks", cold_start_locks},
        {"step_returns", step_returns},
        {"code_falls_with_gain", code_falls_with_gain},
        {"lower_level_counted", lower_level_counted},
        {"compliance_holds_vctrl", compliance_holds_vctrl},
        {"garbled_and_missing_input", garbled_and_missing_input},
        {"temperature_tuning_and_ramp", temperature_tuning_and_ramp},
    };
    if (argc != 3 || !tests.count(argv[1])) {
        std::fputs("usage: model_tests TEST CASES_DIR\n", stderr);
        return 2;
    }
    cases = argv[2];
    try {
        tests.at(argv[1])();
    } catch (const ModelError& error) {
        std::printf("failed: unexpected error: %s\n", error.what());
        return 1;
    }
    return checks_failed == 0 ? 0 : 1;
}
