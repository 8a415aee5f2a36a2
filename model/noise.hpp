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
// ring_noise, kbias and the coupling are measured at the 800 MHz lock point.
// The noise scales with the output frequency, since the bands change the
// rings' load and not their current.
constexpr double bench_frequency = 800e6;
constexpr double reference_floor_dbc = -145;            // 100 MHz reference, flat
constexpr double divider_floor_dbc = -150;              // divider and PFD, at the PFD input, flat

struct NoiseEstimate {
    std::vector<std::string> sources;
    std::vector<double> offsets;                    // Hz
    std::vector<std::vector<double>> densities;     // output phase, rad^2/Hz, one row a source
    std::vector<double> source_jitter;              // s rms
    double jitter;                                  // s rms, every source
};

// Output phase noise of the loop at a lock point. pump_duty is the share of a
// reference period for which the pump's branches are on in lock.
NoiseEstimate estimate_noise(const Parameters& parameters, const LinearLoop& loop, double pump_duty);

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
