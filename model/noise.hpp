#pragma once

#include "loop.hpp"
#include "parameters.hpp"

#include <complex>
#include <string>
#include <vector>

namespace nepmodel {

// LINEARISED LOOP
// L(s) = Icp Kv Z(s) / (N s (1 + s lag)) exp(-s T / 2), with Kv in Hz/V and
// Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))).
struct LinearLoop {
    double icp;      // A
    double kv;       // Hz/V
    double n;
    Filter filter;
    double delay;    // s, half a reference period
    double lag;      // s, from vctrl to the ring frequency

    std::complex<double> impedance(double frequency) const;
    std::complex<double> oscillator(double frequency) const;   // rad of output phase per V of vctrl
    std::complex<double> open_loop(double frequency) const;
    double bandwidth() const;                        // Hz, where |L| = 1
    double phase_margin() const;                     // deg, at the bandwidth
};

// ASSUMPTIONS OF THE NOISE ESTIMATE
constexpr double jitter_from = 10e3;                    // Hz
constexpr double jitter_to = 50e6;                      // Hz
constexpr double coupled_ring_count = 4;                // uncorrelated ring noise falls by 10 log 4
// Each ring has starving lines of its own, so their noise falls by the same 10 log 4.
// ring_noise, the lines, kbias and the coupling are measured at the 800 MHz
// lock point. The bands switch legs of the control current and not the load,
// so at another lock point the ring keeps its figure of merit: its noise, the
// lines' with it, moves by 20 log(f / f0) - 10 log(P / P0) from the point where
// it was measured.
// Past the last measured offset it falls at 20 dB a decade.
constexpr double bench_frequency = 800e6;
constexpr double ring_far_slope_db = -20;               // per decade, past the last ring_noise offset
constexpr double reference_floor_dbc = -145;            // 100 MHz reference, flat
constexpr double divider_floor_dbc = -150;              // divider and PFD, at the PFD input, flat

struct NoiseEstimate {
    std::vector<std::string> sources;
    std::vector<double> offsets;                    // Hz
    std::vector<std::vector<double>> densities;     // output phase, rad^2/Hz, one row a source
    std::vector<double> source_jitter;              // s rms
    double jitter;                                  // s rms, every source
};

// One ring's phase noise in dBc/Hz at an offset where it was measured, joined
// log-log between the offsets, extended below the first with the first slope
// and past the last at ring_far_slope_db.
double ring_dbc(const std::vector<CurvePoint>& curve, double offset);

// STARVING LINES
// The frequency noise of one ring from its lines in Hz^2/Hz, each line's noise
// s_k times its gain g_k, added with the correlation rho_jk of each pair:
//   S_f = sum_j sum_k g_j g_k rho_jk s_j s_k,   rho_kk = 1,
// so two lines from one source add in amplitude with the signs of their gains.
// Each density is joined log-log between its frequencies and each correlation
// linearly in log frequency, held at the ends.
double line_frequency_noise(const Parameters& parameters, double offset);
double correlation_at(const LineCorrelation& pair, double offset);

// One ring's phase noise from its lines where its noise is measured,
// L = 10 log(S_f / (2 f^2)), in dBc/Hz; minus infinity without lines.
double line_dbc(const Parameters& parameters, double offset);

// The whole ring's phase noise there, its stages' and its lines' added.
double whole_ring_dbc(const Parameters& parameters, double offset);

// FOM = L(1 MHz) - 20 log(f0 / 1 MHz) + 10 log(P / 1 mW), in dBc/Hz, of the
// ring where its noise is measured, with its lines or of its stages alone.
double ring_figure_of_merit(const Parameters& parameters, bool with_lines = true);

// Change of the ring's noise in dB from where it is measured to a lock point
// where the ring runs at frequency with power, at a constant figure of merit.
double ring_noise_shift_db(const Parameters& parameters, double frequency, double power);

// Output phase noise of the loop at a lock point. pump_duty is the share of a
// reference period for which the pump's branches are on in lock, and
// ring_shift_db the ring noise's change from where it is measured.
NoiseEstimate estimate_noise(const Parameters& parameters, const LinearLoop& loop, double pump_duty,
                             double ring_shift_db);

// COUPLING
// Adler's relation sin(2 pi f offset) = detune / locking range + sin(2 pi f offset0),
// fitted by least squares to the coupling points at 800 MHz.
struct CouplingFit {
    double slope;    // per percent of detune
    double intercept;

    double offset(double detune_pct) const;   // s
};

CouplingFit fit_coupling(const std::vector<CurvePoint>& points);

}  // namespace nepmodel
