#include "drift.hpp"
#include "loop.hpp"
#include "noise.hpp"
#include "parameters.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace nepmodel;

namespace {

const char* const usage =
    "usage:\n"
    "  nepmodel figures PARAMS [--noise FILE]\n"
    "  nepmodel step PARAMS --n N --band B --step-ps S --out FILE [--cycles C]\n"
    "  nepmodel start PARAMS --n N\n"
    "  nepmodel acquire PARAMS --n N --out FILE\n"
    "  nepmodel drift PARAMS --n N --tables LIST --ramp T0,T1,... --rate C_PER_US [--start-table FILE] [--out FILE]\n";

constexpr unsigned n_lowest = 5;
constexpr unsigned n_highest = 8;
constexpr double cold_start_limit = 60e-6;              // three times the specification's lock time
constexpr double divider_phases[] = {0, 0.25, 0.5, 0.75};
constexpr double skew_detune_pct = 1;                    // assumed ring-to-ring mismatch, each way
constexpr unsigned step_settle_cycles = 400;
constexpr double drift_margin = 0.05;                    // V that vctrl keeps inside the window while the die drifts
constexpr double gain_window = 256;                      // GAIN_WINDOW of the logic, reference cycles

// OPTIONS

struct Options {
    std::string file;
    std::map<std::string, std::string> values;
};

Options parse_options(const std::vector<std::string>& words, const std::vector<std::string>& known)
{
    Options options;
    for (std::size_t i = 0; i < words.size(); ++i) {
        const std::string& word = words[i];
        if (word.rfind("--", 0) != 0) {
            if (!options.file.empty())
                throw ModelError("unexpected argument '" + word + "'");
            options.file = word;
            continue;
        }
        if (std::find(known.begin(), known.end(), word) == known.end())
            throw ModelError("unknown option " + word);
        if (i + 1 >= words.size())
            throw ModelError("option " + word + " needs a value");
        options.values[word] = words[++i];
    }
    if (options.file.empty())
        throw ModelError("no parameter file given");
    return options;
}

double number_option(const Options& options, const std::string& name)
{
    const auto found = options.values.find(name);
    if (found == options.values.end())
        throw ModelError("option " + name + " is required");
    char* end = nullptr;
    const double value = std::strtod(found->second.c_str(), &end);
    if (end == found->second.c_str() || *end != '\0' || !std::isfinite(value))
        throw ModelError("option " + name + " needs a number, not '" + found->second + "'");
    return value;
}

unsigned whole_option(const Options& options, const std::string& name, unsigned low, unsigned high)
{
    const double value = number_option(options, name);
    if (value != std::floor(value) || value < low || value > high)
        throw ModelError("option " + name + " must be a whole number from " + std::to_string(low) + " to "
                         + std::to_string(high));
    return static_cast<unsigned>(value);
}

double mean_pump(const Parameters& parameters, double code)
{
    const PumpPoint pump = parameters.pump_at(code);
    return (pump.up + pump.down) / 2;
}

// FIGURES

struct Lock {
    unsigned n;
    unsigned band;
    unsigned code;         // pump code that the logic's calibration chose
    unsigned difference;   // its difference of the two preset counts
    double side_level;     // V, the preset level counted beside vpreset
    bool locked;
    double lock_time;
    double vlock;
    double kv;
    double segment_kv;
    double icp;
    double lag;             // s, the control lag at this N's lock point
    double bandwidth;
    double margin;
    double pump_duty;
    double ring_power;      // W, one ring's own at the lock point
    double ring_shift_db;   // its noise against where the noise is measured
    NoiseEstimate noise;
};

int figures(const std::vector<std::string>& words)
{
    const Options options = parse_options(words, {"--noise"});
    const Parameters parameters = read_parameters({options.file});
    require_noise_keys(parameters, options.file);

    // Pump gain k, the logic's reset value
    unsigned k = 0;
    {
        Loop probe(parameters);
        probe.run_until(reset_release);
        probe.set_reset(false);
        k = probe.read_register(2) & 7u;
    }

    std::vector<Lock> locks;
    bool every_locked = true;
    for (unsigned n = n_lowest; n <= n_highest; ++n) {
        const double target = n * reference_frequency;

        // Worst cold start over the divider's phase at the ring enable, and each band and code chosen
        ColdStart worst;
        worst.lock_time = 0;
        std::vector<ColdStart> choices;
        for (double phase : divider_phases) {
            const ColdStart run = cold_start(parameters, n, phase, cold_start_limit);
            const bool seen = std::any_of(choices.begin(), choices.end(), [&](const ColdStart& choice) {
                return choice.band == run.band && choice.code == run.code;
            });
            if (!seen)
                choices.push_back(run);
            if (!run.locked || run.lock_time >= worst.lock_time)
                worst = run;
            if (!run.locked)
                break;
        }
        if (!worst.locked) {
            every_locked = false;
            std::printf("# N=%u: no lock within %.0f us of reset, band %u, cal_fail %d\n", n, cold_start_limit * 1e6,
                        worst.band, worst.cal_fail ? 1 : 0);
        }

        for (const ColdStart& choice : choices) {
            const unsigned band = choice.band;
            Lock lock{n,      band, choice.code, choice.difference, choice.side_level, worst.locked, worst.lock_time,
                      0,      0,    0,           0,                 0,                 0,            0,
                      worst.pump_duty, 0, 0, {}};
            if (!lock_point(parameters.tuning[band], target, parameters.vpreset, lock.vlock)) {
                std::printf("# N=%u: band %u does not reach %.0f MHz\n", n, band, target / 1e6);
                every_locked = false;
                continue;
            }
            lock.kv = parameters.tuning[band].gain_at(lock.vlock);
            lock.segment_kv = parameters.tuning[band].segment_slope(lock.vlock);
            lock.icp = mean_pump(parameters, choice.code);
            lock.lag = parameters.control_lag(n);
            const LinearLoop linear{lock.icp,
                                    lock.kv,
                                    double(n),
                                    {parameters.resistance, parameters.c1, parameters.c2},
                                    reference_period / 2,
                                    lock.lag};
            lock.bandwidth = linear.bandwidth();
            lock.margin = linear.phase_margin();
            // The ring at its own power and frequency there, at the figure of merit where its noise is measured
            lock.ring_power = parameters.ring_power[band].power_at(lock.vlock);
            lock.ring_shift_db = ring_noise_shift_db(parameters, target, lock.ring_power);
            lock.noise = estimate_noise(parameters, linear, lock.pump_duty, lock.ring_shift_db);
            locks.push_back(lock);
        }
    }
    if (locks.empty())
        throw ModelError(options.file + ": no N has a lock point");

    // Per-N details
    std::printf("# corner %s, pump gain k = %u, control_tau_ns %.3g%s, the lag at 800 MHz; each N has its own\n",
                parameters.corner.c_str(), k, parameters.control_tau * 1e9,
                parameters.keys.count("control_tau_ns") ? "" : " (no record)");
    for (unsigned n = lag_n_lowest; n <= lag_n_highest; ++n) {
        const LagPoint& lag = parameters.lag_at_n[n - lag_n_lowest];
        const auto elsewhere = std::find_if(locks.begin(), locks.end(),
                                            [&](const Lock& lock) { return lock.n == n && lock.band != lag.band; });
        if (lag.given && elsewhere != locks.end())
            std::printf("# N=%u: the lag of %.2f ns is measured in band %u at %.3f V, where the bench's search puts the "
                        "lock point; a cold start chose band %u, whose loop takes the same lag\n",
                        n, lag.tau * 1e9, lag.band, lag.vctrl, elsewhere->band);
    }
    std::printf("# pump code from the logic's gain calibration, counts at vpreset_v %.4f V and on the lock point's side "
                "at vpreset_low_v %.4f V or vpreset_high_v %.4f V\n",
                parameters.vpreset, parameters.vpreset_low, parameters.vpreset_high);
    for (const Lock& lock : locks) {
        // A stored difference of zero means that no calibration has ended, and the code is still k x N.
        char calibration[64];
        if (lock.difference > 0)
            std::snprintf(calibration, sizeof calibration, "difference %u counts", lock.difference);
        else
            std::snprintf(calibration, sizeof calibration, "no calibration, k x N");
        std::printf("# N=%u: band %u, code %u (%s), vlock %.3f V, Kv %.0f MHz/V (segment %.0f), "
                    "Icp %.1f uA, lag %.2f ns, bandwidth %.3f MHz, phase margin %.1f deg, cold start %.2f us, "
                    "pump on %.1f%%, ring %.2f mW and noise %+.2f dB, jitter %.2f ps (estimate)\n",
                    lock.n, lock.band, lock.code, calibration, lock.vlock, lock.kv / 1e6, lock.segment_kv / 1e6,
                    lock.icp * 1e6, lock.lag * 1e9, lock.bandwidth / 1e6, lock.margin, lock.lock_time * 1e6,
                    lock.pump_duty * 100, lock.ring_power * 1e3, lock.ring_shift_db, lock.noise.jitter * 1e12);
    }

    // Counted gain against the gain at the lock point
    // The logic's difference is Kv dV x 256 x 10 ns / N, so the gain that it counted is difference x N over
    // 256 x 10 ns x dV, dV being the step from vpreset to the level counted beside it.
    for (const Lock& lock : locks) {
        if (lock.difference == 0 || lock.side_level == 0) {
            std::printf("# N=%u: band %u, no gain counted\n", lock.n, lock.band);
            continue;
        }
        const double step = lock.side_level - parameters.vpreset;
        const double counted = lock.difference * lock.n / (gain_window * reference_period * std::abs(step));
        std::printf("# N=%u: band %u, counted gain %.0f MHz/V at vpreset_v and %s %.4f V, gain at the lock point "
                    "%.3f V %.0f MHz/V, counted over lock point %.3f\n",
                    lock.n, lock.band, counted / 1e6, step < 0 ? "vpreset_low_v" : "vpreset_high_v", lock.side_level,
                    lock.vlock, lock.kv / 1e6, counted / lock.kv);
    }

    // Worst jitter and its sources
    const Lock* noisiest = &locks.front();
    for (const Lock& lock : locks) {
        if (lock.noise.jitter > noisiest->noise.jitter)
            noisiest = &lock;
    }
    std::printf("# jitter is an estimate from device noise and simulated sensitivities, 10 kHz to 50 MHz, at N=%u:\n",
                noisiest->n);
    for (std::size_t i = 0; i < noisiest->noise.sources.size(); ++i)
        std::printf("#   %s %.2f ps\n", noisiest->noise.sources[i].c_str(), noisiest->noise.source_jitter[i] * 1e12);
    std::printf("# ring and line noise less %.1f dB for %g coupled rings with lines of their own, bias line common "
                "to all rings and not reduced\n"
                "# reference %.0f dBc/Hz and divider with PFD %.0f dBc/Hz, assumed flat floors\n",
                10 * std::log10(coupled_ring_count), coupled_ring_count, reference_floor_dbc, divider_floor_dbc);

    // One ring where its noise is measured, with its lines and without them
    const RingPoint& ring = parameters.ring_noise_point;
    std::printf("# one ring at %.1f MHz and %.2f mW of its own, dBc/Hz (estimate), with its lines:", ring.frequency / 1e6,
                ring.power * 1e3);
    for (const CurvePoint& point : parameters.ring_noise)
        std::printf(" %.2f at %g MHz,", whole_ring_dbc(parameters, point.x), point.x / 1e6);
    std::printf(" then %.0f dB/dec\n# the same, its stages alone:", ring_far_slope_db);
    for (const CurvePoint& point : parameters.ring_noise)
        std::printf(" %.2f at %g MHz%s", point.y, point.x / 1e6, &point == &parameters.ring_noise.back() ? "\n" : ",");
    std::printf("# the same, its lines alone:");
    for (const CurvePoint& point : parameters.ring_noise)
        std::printf(" %.2f at %g MHz%s", line_dbc(parameters, point.x), point.x / 1e6,
                    &point == &parameters.ring_noise.back() ? "\n" : ",");
    for (std::size_t index = 0; index < parameters.lines.size(); ++index) {
        const StarvingLine& line = parameters.lines[index];
        std::printf("# line %zu: %.1f MHz/V, %.2f nV/rtHz at 1 MHz", index + 1, line.gain / 1e6,
                    log_interpolate(line.noise, 1e6) * 1e9);
        for (const LineCorrelation& pair : parameters.line_correlations) {
            if (pair.first == index)
                std::printf(", correlation with line %zu %.3f at 1 MHz", pair.second + 1, correlation_at(pair, 1e6));
        }
        std::printf("\n");
    }
    std::printf("# figure of merit of the stages alone %.2f dBc/Hz\n", ring_figure_of_merit(parameters, false));
    std::printf("# ring noise at other lock points at its figure of merit, 20 log(f / f0) - 10 log(P / P0), the lines' "
                "with it\n");

    // Skew estimate from the coupling relation, where the file has coupling points
    if (parameters.coupling.size() >= 2) {
        const CouplingFit coupling = fit_coupling(parameters.coupling);
        const double early = coupling.offset(-skew_detune_pct);
        const double late = coupling.offset(skew_detune_pct);
        if (std::isfinite(early) && std::isfinite(late))
            std::printf("# skew estimate %.2f ps between two rings detuned by %g%% each way (coupling fit, 800 MHz)\n",
                        std::abs(late - early) * 1e12, skew_detune_pct);
        else
            std::printf("# skew estimate: a detune of %g%% lies outside the fitted locking range\n", skew_detune_pct);
    }

    // Noise by source
    if (options.values.count("--noise")) {
        const std::string path = options.values.at("--noise");
        std::ofstream file(path);
        if (!file)
            throw ModelError(path + ": cannot write the file");
        file << "# output phase noise by source at N=" << noisiest->n << ", dBc/Hz (estimate)\n# offset_hz";
        for (const std::string& source : noisiest->noise.sources)
            file << ' ' << source;
        file << " total\n";
        for (std::size_t i = 0; i < noisiest->noise.offsets.size(); i += 10) {
            char text[64];
            std::snprintf(text, sizeof text, "%.6e", noisiest->noise.offsets[i]);
            file << text;
            double total = 0;
            for (const std::vector<double>& density : noisiest->noise.densities) {
                std::snprintf(text, sizeof text, " %.3f", 10 * std::log10(density[i] / 2));
                file << text;
                total += density[i];
            }
            std::snprintf(text, sizeof text, " %.3f\n", 10 * std::log10(total / 2));
            file << text;
        }
        if (!file)
            throw ModelError(path + ": write failed");
    }

    // Figures
    double bw_min = locks.front().bandwidth;
    double bw_max = bw_min;
    double pm_min = locks.front().margin;
    double lock_time = 0;
    for (const Lock& lock : locks) {
        bw_min = std::min(bw_min, lock.bandwidth);
        bw_max = std::max(bw_max, lock.bandwidth);
        pm_min = std::min(pm_min, lock.margin);
        lock_time = std::max(lock_time, lock.lock_time);
    }
    std::printf("bw_min_mhz = %.4f\n", bw_min / 1e6);
    std::printf("bw_max_mhz = %.4f\n", bw_max / 1e6);
    std::printf("pm_min_deg = %.2f\n", pm_min);
    std::printf("jitter_ps = %.4f\n", noisiest->noise.jitter * 1e12);
    std::printf("ring_fom_dbc = %.2f\n", ring_figure_of_merit(parameters));
    if (every_locked)
        std::printf("lock_time_us = %.4f\n", lock_time * 1e6);
    else
        std::printf("# lock_time_us is not given, since a cold start did not lock\n");
    return 0;
}

// STEP

int step(const std::vector<std::string>& words)
{
    const Options options = parse_options(words, {"--n", "--band", "--step-ps", "--out", "--cycles"});
    const unsigned n = whole_option(options, "--n", n_lowest, n_highest);
    const unsigned band = whole_option(options, "--band", 0, band_count - 1);
    const double shift = number_option(options, "--step-ps") * 1e-12;
    const unsigned cycles = options.values.count("--cycles") ? whole_option(options, "--cycles", 20, 1000000) : 200;
    if (!options.values.count("--out"))
        throw ModelError("option --out is required");
    const std::string out = options.values.at("--out");
    if (std::abs(shift) >= reference_period / 2)
        throw ModelError("option --step-ps must be smaller than half a reference period");

    Parameters parameters = read_parameters({options.file});
    require_loop_keys(parameters, options.file);
    const TuningCurve& curve = parameters.tuning[band];
    if (curve.control.empty())
        throw ModelError(options.file + ": band " + std::to_string(band) + " is not in the tuning table");
    double vlock = 0;
    if (!lock_point(curve, n * reference_frequency, parameters.vpreset, vlock))
        throw ModelError(options.file + ": band " + std::to_string(band) + " does not reach "
                         + std::to_string(n * 100) + " MHz");

    // Logic set to N and the band, through its preset wait and gain calibration
    Loop loop(parameters);
    loop.run_until(reset_release);
    loop.set_reset(false);
    loop.run_cycles(first_write);
    loop.write_register(0, n - 5);
    loop.write_register(1, 8 | band);
    loop.run_cycles(4);
    while (loop.hold()) {
        if (loop.cal_fail())
            throw ModelError("the logic's gain calibration failed in band " + std::to_string(band));
        if (loop.time() > 20e-6)
            throw ModelError("the logic did not release the loop with the band override");
        loop.run_cycles(1);
    }

    // In lock, settled, then the step
    std::vector<double> reference_edges;
    std::vector<double> feedback_edges;
    const std::uint64_t first = loop.start_in_lock(vlock);
    const std::uint64_t record = first + step_settle_cycles;
    loop.on_reference_edge = [&](double time) { reference_edges.push_back(time); };
    loop.on_feedback_edge = [&](double time) { feedback_edges.push_back(time); };
    loop.shift_reference(record + 10, shift);
    const std::uint64_t already = loop.reference_edges();
    while (loop.reference_edges() < record + cycles + 2) {
        loop.run_cycles(1);
        if (loop.hold())
            throw ModelError("the logic held the loop during the step run");
    }

    std::ofstream file(out);
    if (!file)
        throw ModelError(out + ": cannot write the file");
    file << "# cycle time_ns phase_error_ps\n";
    const double start = reference_edges[record - already];
    for (unsigned cycle = 0; cycle < cycles; ++cycle) {
        const std::size_t reference = record + cycle - already;
        const std::size_t feedback = record + cycle - first;
        if (reference >= reference_edges.size() || feedback >= feedback_edges.size())
            throw ModelError("the loop lost fb edges during the step run");
        char text[96];
        std::snprintf(text, sizeof text, "%u %.4f %.4f\n", cycle, (reference_edges[reference] - start) * 1e9,
                      (feedback_edges[feedback] - reference_edges[reference]) * 1e12);
        file << text;
    }
    if (!file)
        throw ModelError(out + ": write failed");
    std::printf("# N=%u, band %u, code %u (difference %u counts), vlock %.4f V, control_tau_ns %.3g, step %.1f ps at "
                "cycle 10, %u cycles\n",
                n, band, loop.icp(), loop.gain_difference(), vlock, parameters.control_lag(n) * 1e9, shift * 1e12, cycles);
    std::printf("icp = %u\n", loop.icp());
    return 0;
}

// Reset released and N written, as the user's first write after reset
void release_reset(Loop& loop, unsigned n)
{
    loop.run_until(reset_release);
    loop.set_reset(false);
    loop.run_cycles(first_write);
    if (n != n_highest)
        loop.write_register(0, n - 5);
}

// START-UP
// The logic from reset through its preset wait, band search and gain calibration on a plant of the
// ring's tuning, up to the clock edge at which it releases hold. The pump stays parked until then, so
// the plant needs no pump, PFD or divider records; the filter only carries the preset levels.

int start_up(const std::vector<std::string>& words)
{
    const Options options = parse_options(words, {"--n"});
    const unsigned n = whole_option(options, "--n", n_lowest, n_highest);
    const Parameters parameters = read_parameters({options.file});
    for (const char* key : {"corner", "vdd_v", "tuning", "filter", "vpreset_v", "vpreset_high_v", "vpreset_low_v"}) {
        if (!parameters.keys.count(key))
            throw ModelError(options.file + ": no " + key + " record");
    }
    if (!(parameters.vpreset_high > parameters.vpreset))
        throw ModelError(options.file + ": vpreset_high_v must lie above vpreset_v");
    if (!(parameters.vpreset_low < parameters.vpreset))
        throw ModelError(options.file + ": vpreset_low_v must lie below vpreset_v");

    Loop loop(parameters);
    release_reset(loop, n);

    // Each step ends on a rising clock edge, computed as the loop computes it, so the run stops at the
    // edge that drops hold and the pump never runs.
    std::uint64_t cycle = static_cast<std::uint64_t>(std::ceil(loop.time() / reference_period));
    while (loop.hold()) {
        if (loop.cal_fail())
            throw ModelError("the logic's gain calibration failed in band " + std::to_string(loop.band())
                             + " (cal_fail)");
        if (loop.time() > reset_release + cold_start_limit)
            throw ModelError("the logic did not release the loop within "
                             + std::to_string(static_cast<int>(cold_start_limit * 1e6)) + " us of reset");
        ++cycle;
        loop.run_until(static_cast<double>(2 * cycle) * reference_period / 2);
    }

    const bool low_side = loop.side_level() < parameters.vpreset;
    std::printf("# corner %s, N=%u: hold released %.2f us after reset, band %u, counts differ by %u between "
                "vpreset_v %.4f V and %s %.4f V\n",
                parameters.corner.c_str(), n, (loop.time() - reset_release) * 1e6, loop.band(),
                loop.gain_difference(), parameters.vpreset, low_side ? "vpreset_low_v" : "vpreset_high_v",
                loop.side_level());
    std::printf("band = %u\n", loop.band());
    std::printf("difference = %u\n", loop.gain_difference());
    std::printf("icp = %u\n", loop.icp());
    return 0;
}

// ACQUISITION
// The cold start from reset through the preset wait, band search, gain calibration, release and lock,
// a line each reference cycle, for the datasheet's lock plot. It ends 200 cycles after lock.

int acquire(const std::vector<std::string>& words)
{
    const Options options = parse_options(words, {"--n", "--out"});
    const unsigned n = whole_option(options, "--n", n_lowest, n_highest);
    if (!options.values.count("--out"))
        throw ModelError("option --out is required");
    const std::string out = options.values.at("--out");
    const Parameters parameters = read_parameters({options.file});
    require_loop_keys(parameters, options.file);

    Loop loop(parameters);
    release_reset(loop, n);

    std::ofstream file(out);
    if (!file)
        throw ModelError(out + ": cannot write the file");
    file << "# time_us vctrl_v frequency_mhz band hold lock\n";
    double release = never;
    double locked = never;
    unsigned after_lock = 0;
    while (after_lock < 200) {
        if (loop.time() > reset_release + cold_start_limit)
            throw ModelError("no lock within " + std::to_string(static_cast<int>(cold_start_limit * 1e6))
                             + " us of reset");
        if (loop.cal_fail())
            throw ModelError("cal_fail in band " + std::to_string(loop.band()));
        loop.run_cycles(1);
        if (!loop.hold() && release == never)
            release = loop.time();
        if (loop.lock() && locked == never)
            locked = loop.time();
        if (locked != never)
            ++after_lock;
        char text[128];
        std::snprintf(text, sizeof text, "%.4f %.5f %.3f %u %d %d\n", (loop.time() - reset_release) * 1e6,
                      loop.vctrl(), loop.frequency() / 1e6, loop.band(), loop.hold() ? 1 : 0, loop.lock() ? 1 : 0);
        file << text;
    }
    if (!file)
        throw ModelError(out + ": write failed");
    std::printf("# corner %s, N=%u: band %u, code %u, hold released %.2f us and lock %.2f us after reset\n",
                parameters.corner.c_str(), n, loop.band(), loop.icp(), (release - reset_release) * 1e6,
                (locked - reset_release) * 1e6);
    std::printf("release_us = %.4f\nlock_us = %.4f\n", (release - reset_release) * 1e6,
                (locked - reset_release) * 1e6);
    return 0;
}

// DRIFT
// The band chosen in a cold start at the ramp's first temperature is held while the die's temperature
// runs through the turning points, the tuning interpolated between the ring bench's tables.

std::vector<double> number_list(const Options& options, const std::string& name)
{
    const auto found = options.values.find(name);
    if (found == options.values.end())
        throw ModelError("option " + name + " is required");
    std::vector<double> numbers;
    std::istringstream items(found->second);
    for (std::string item; std::getline(items, item, ',');) {
        char* end = nullptr;
        const double value = std::strtod(item.c_str(), &end);
        if (item.empty() || *end != '\0' || !std::isfinite(value))
            throw ModelError("option " + name + " needs numbers with commas between them, not '" + found->second + "'");
        numbers.push_back(value);
    }
    return numbers;
}

int drift_run(const std::vector<std::string>& words)
{
    const Options options = parse_options(words, {"--n", "--tables", "--ramp", "--rate", "--start-table", "--out"});
    const unsigned n = whole_option(options, "--n", n_lowest, n_highest);
    const TemperatureRamp ramp(number_list(options, "--ramp"), number_option(options, "--rate") * 1e6);
    if (!options.values.count("--tables"))
        throw ModelError("option --tables is required");
    const TemperatureTuning tuning = read_temperature_tuning(options.values.at("--tables"));
    const Parameters parameters = read_parameters({options.file});
    require_loop_keys(parameters, options.file);

    // A start at another supply than the ramp's
    TuningTable start_table;
    const bool own_start = options.values.count("--start-table") > 0;
    if (own_start)
        start_table = read_tuning_file(options.values.at("--start-table"));

    const unsigned trace_cycles = options.values.count("--out") ? 100 : 0;
    const Drift result = drift(parameters, tuning, ramp, n, trace_cycles, own_start ? &start_table : nullptr);
    std::printf("# corner %s, N=%u, tables from %g to %g C, ramp %s C at %s C/us\n", parameters.corner.c_str(), n,
                tuning.lowest(), tuning.highest(), options.values.at("--ramp").c_str(),
                options.values.at("--rate").c_str());
    if (!result.started) {
        std::printf("# no lock within 60 us of reset at %g C, band %u, cal_fail %d\n", ramp.start(), result.band,
                    result.cal_fail ? 1 : 0);
        std::printf("started = 0\nheld = 0\n");
        return 0;
    }
    const double margin = std::min(result.vctrl_low - result.window_low, result.window_high - result.vctrl_high);
    const bool in_window = margin >= drift_margin;
    const bool held = in_window && result.unlocked_cycles == 0 && result.other_band_cycles == 0 && !result.cal_fail
                      && !result.hold;
    std::printf("# band %u chosen at %g C%s, lock %.2f us after reset; window %.3f to %.3f V, the band's tabulated span,"
                " held with %.0f mV inside it\n",
                result.band, ramp.start(), own_start ? " on the start table" : "", result.lock_time * 1e6,
                result.window_low, result.window_high, drift_margin * 1e3);
    std::printf("# during the ramp: %u cycles without lock, %u in another band, hold %d, cal_fail %d\n",
                result.unlocked_cycles, result.other_band_cycles, result.hold ? 1 : 0, result.cal_fail ? 1 : 0);
    std::printf("started = 1\nband = %u\nvctrl_low_v = %.4f\nvctrl_high_v = %.4f\nmargin_mv = %.1f\n"
                "unlocked_cycles = %u\nin_window = %d\nheld = %d\n",
                result.band, result.vctrl_low, result.vctrl_high, margin * 1e3, result.unlocked_cycles,
                in_window ? 1 : 0, held ? 1 : 0);

    if (options.values.count("--out")) {
        const std::string path = options.values.at("--out");
        std::ofstream file(path);
        if (!file)
            throw ModelError(path + ": cannot write the file");
        file << "# time_us temperature_c vctrl_v frequency_mhz lock band\n";
        for (const DriftSample& sample : result.trace) {
            char text[128];
            std::snprintf(text, sizeof text, "%.3f %.2f %.4f %.3f %d %u\n", sample.time * 1e6, sample.temperature,
                          sample.vctrl, sample.frequency / 1e6, sample.lock ? 1 : 0, sample.band);
            file << text;
        }
        if (!file)
            throw ModelError(path + ": write failed");
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    const std::vector<std::string> words(argv + 1, argv + argc);
    if (words.empty()) {
        std::fputs(usage, stderr);
        return 2;
    }
    const std::vector<std::string> rest(words.begin() + 1, words.end());
    try {
        if (words[0] == "figures")
            return figures(rest);
        if (words[0] == "step")
            return step(rest);
        if (words[0] == "start")
            return start_up(rest);
        if (words[0] == "acquire")
            return acquire(rest);
        if (words[0] == "drift")
            return drift_run(rest);
        std::fputs(usage, stderr);
        return 2;
    } catch (const ModelError& error) {
        std::fprintf(stderr, "nepmodel: %s\n", error.what());
        return 2;
    }
}
