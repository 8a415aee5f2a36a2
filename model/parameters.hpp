#pragma once

#include <array>
#include <cstddef>
#include <iosfwd>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace nepmodel {

constexpr std::size_t band_count = 8;   // band 0 is the fastest

// Every input failure, with a one-line message.
class ModelError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Frequency of the coupled array against vctrl in one band, piecewise linear.
// Beyond the tabulated span the frequency is held at its end value, so a band
// never runs faster or slower than its bench measured.
struct TuningCurve {
    std::vector<double> control;     // V, increasing
    std::vector<double> frequency;   // Hz

    double frequency_at(double vctrl) const;

    // Slope of the segment that holds vctrl, zero beyond the ends.
    double segment_slope(double vctrl) const;

    // Centred differences at the points, interpolated between them; the gain
    // that the ring bench reports.
    double gain_at(double vctrl) const;
};

using TuningTable = std::array<TuningCurve, band_count>;

// The ring's own power against vctrl in one band, piecewise linear and held at
// its end values beyond the tabulated span.
struct PowerCurve {
    std::vector<double> control;   // V, increasing
    std::vector<double> power;     // W

    double power_at(double vctrl) const;
};

// The ring where its noise is measured, its own frequency and power there.
struct RingPoint {
    double frequency = 0;   // Hz
    double power = 0;       // W
};

struct PumpPoint {
    double code;
    double up;   // A
    double down;
};

struct CurvePoint {
    double x;
    double y;
};

// The lag measured at one N's lock point.
struct LagPoint {
    bool given = false;
    unsigned band = 0;
    double vctrl = 0;   // V
    double tau = 0;     // s
};

// A starving line of one ring: the ring's frequency change per volt on it and the line's noise.
struct StarvingLine {
    bool has_gain = false;
    double gain = 0;                  // Hz/V
    std::vector<CurvePoint> noise;    // Hz, V/rtHz
};

// Correlation coefficient of the noise of two lines, numbered from 0.
struct LineCorrelation {
    std::size_t first;
    std::size_t second;
    std::vector<CurvePoint> coefficient;   // Hz, -1 to 1
};

constexpr unsigned lag_n_lowest = 5;
constexpr unsigned lag_n_highest = 8;
constexpr std::size_t line_count_most = 8;

struct Parameters {
    std::string corner;
    double vdd = 0;
    double temperature = 0;
    TuningTable tuning;
    std::vector<PumpPoint> pump;
    double pfd_reset = 0;        // s
    double pfd_delay = 0;        // s, ref-to-up minus fb-to-dn
    double resistance = 0;       // ohm
    double c1 = 0;               // F
    double c2 = 0;               // F
    double vpreset = 0;          // V
    double vpreset_high = 0;     // V, the preset level while preset_high is set
    double vpreset_low = 0;      // V, the preset level while preset_low is set
    double divider_delay = 0;    // s
    double control_tau = 0;      // s, lag from vctrl to the ring frequency at 800 MHz, zero without a record
    std::array<LagPoint, lag_n_highest - lag_n_lowest + 1> lag_at_n;   // the lag at each N's lock point
    std::vector<CurvePoint> coupling;      // detune %, offset s
    std::vector<CurvePoint> ring_noise;    // offset Hz, dBc/Hz
    RingPoint ring_noise_point;            // where ring_noise is measured
    std::array<PowerCurve, band_count> ring_power;
    std::vector<CurvePoint> bias_noise;    // Hz, V/rtHz
    double kbias = 0;                      // Hz/V
    std::vector<CurvePoint> pump_noise;    // Hz, A/rtHz
    std::vector<StarvingLine> lines;       // in the bench's order
    std::vector<LineCorrelation> line_correlations;
    std::set<std::string> keys;            // keys present

    // Up and down currents at a code, linear between the tabulated codes.
    PumpPoint pump_at(double code) const;

    // The lag at N's lock point, or control_tau where N has no record of its own.
    double control_lag(unsigned n) const;
};

// Records from one or more files, read in order as one set. Fails on a key it
// does not know, a wrong count of numbers or a number that is not finite.
Parameters read_parameters(const std::vector<std::string>& paths);
void parse_parameters(std::istream& input, const std::string& source, Parameters& parameters);

// Rows "band vctrl_v frequency_mhz" as the ring bench writes them, every band.
TuningTable read_tuning_file(const std::string& path);

// Keys of the short mode, which the loop needs, and those the noise adds.
void require_loop_keys(const Parameters& parameters, const std::string& source);
void require_noise_keys(const Parameters& parameters, const std::string& source);

// Interpolation of a curve in log-log, extended with its end slopes.
double log_interpolate(const std::vector<CurvePoint>& curve, double x);

}  // namespace nepmodel
