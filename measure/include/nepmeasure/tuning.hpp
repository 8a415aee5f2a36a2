#pragma once

#include <array>
#include <cstddef>
#include <iosfwd>
#include <string>
#include <vector>

namespace nepmeasure {

constexpr std::size_t band_count = 8;          // band 0 is the fastest
constexpr std::size_t minimum_band_points = 5;

// Frequency against control voltage for one band, in hertz and volts.
struct TuningCurve {
    std::vector<double> control;         // increasing
    std::vector<double> frequency;
    std::vector<double> dead_controls;   // points that did not oscillate

    double frequency_at(double volts) const;

    // df/dV from centred differences at the points, interpolated between them.
    double gain_at(double volts) const;
};

struct TuningTable {
    std::array<TuningCurve, band_count> bands;
};

// Rows "band vctrl_v frequency_mhz", with # comments. A frequency of zero or
// less marks a dead point, which fails the read unless allowed.
TuningTable read_tuning_table(const std::string& path, bool allow_dead);
TuningTable parse_tuning_table(std::istream& input, const std::string& source, bool allow_dead);

struct ControlWindow {
    double low = 0.45;
    double high = 1.25;
};

struct BandRange {
    double fmin;
    double fmax;

    double span() const { return fmax - fmin; }
};

struct TargetLock {
    double target;
    std::size_t band;
    double control;   // vctrl at lock
    double gain;      // df/dV at lock
};

struct TuningResult {
    double fmin;
    double fmax;
    double overlap_pct;   // least over adjacent pairs, negative for a gap
    std::array<BandRange, band_count> ranges;
    std::vector<TargetLock> locks;
};

BandRange range_over(const TuningCurve& curve, const ControlWindow& window, std::size_t band);

// Overlap of band b with the slower band b + 1, in percent of the larger span.
double overlap_pct(const BandRange& faster, const BandRange& slower);

// The band a band search keeps for the target, with its lock point.
TargetLock lock_point(const TuningTable& table, const std::array<BandRange, band_count>& ranges,
                      const ControlWindow& window, double preset, double target);

TuningResult analyse_tuning(const TuningTable& table, const ControlWindow& window, double preset,
                            const std::vector<double>& targets);

}  // namespace nepmeasure
