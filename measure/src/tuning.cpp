#include "nepmeasure/tuning.hpp"

#include "nepmeasure/error.hpp"
#include "nepmeasure/number.hpp"
#include "nepmeasure/waveform.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <utility>

namespace nepmeasure {

namespace {

std::string format_volts(double value)
{
    return format_number(value) + " V";
}

std::string format_megahertz(double hertz)
{
    return format_number(hertz / 1e6) + " MHz";
}

std::string band_name(std::size_t band)
{
    return "band " + std::to_string(band);
}

}  // namespace

// CURVE

double TuningCurve::frequency_at(double volts) const
{
    if (volts < control.front() || volts > control.back())
        throw MeasureError("the voltage " + format_volts(volts) + " lies outside the tuning table");
    const std::size_t k = segment_of(control, volts);
    return interpolate(control[k], frequency[k], control[k + 1], frequency[k + 1], volts);
}

double TuningCurve::gain_at(double volts) const
{
    const std::size_t last = control.size() - 1;
    const auto point_gain = [&](std::size_t k) {
        const std::size_t below = k == 0 ? 0 : k - 1;
        const std::size_t above = k == last ? last : k + 1;
        return (frequency[above] - frequency[below]) / (control[above] - control[below]);
    };

    const std::size_t k = segment_of(control, volts);
    return interpolate(control[k], point_gain(k), control[k + 1], point_gain(k + 1), volts);
}

// TABLE

TuningTable read_tuning_table(const std::string& path, bool allow_dead)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open the file");
    return parse_tuning_table(file, path, allow_dead);
}

TuningTable parse_tuning_table(std::istream& input, const std::string& source, bool allow_dead)
{
    struct Point {
        double control;
        double frequency;
        bool dead;
    };
    std::array<std::vector<Point>, band_count> points;

    for_each_record(input, source, 3, "band vctrl_v frequency_mhz", [&](const Record& record) {
        const double band = record.numbers[0];
        if (band != std::floor(band) || band < 0 || band >= static_cast<double>(band_count))
            throw MeasureError(record.where + "the band must be a whole number from 0 to "
                               + std::to_string(band_count - 1) + ", not " + record.fields[0]);
        const double control = record.numbers[1];
        const double frequency = record.numbers[2] * 1e6;
        const bool dead = !(frequency > 0);
        if (dead && !allow_dead)
            throw MeasureError(record.where + band_name(static_cast<std::size_t>(band)) + " did not oscillate at "
                               + format_volts(control) + ", and dead points are not allowed");
        points[static_cast<std::size_t>(band)].push_back({control, frequency, dead});
    });

    TuningTable table;
    for (std::size_t band = 0; band < band_count; ++band) {
        auto& band_points = points[band];
        std::sort(band_points.begin(), band_points.end(),
                  [](const Point& a, const Point& b) { return a.control < b.control; });
        for (std::size_t i = 1; i < band_points.size(); ++i) {
            if (band_points[i].control == band_points[i - 1].control)
                throw MeasureError(source + ": " + band_name(band) + " lists " + format_volts(band_points[i].control)
                                   + " twice");
        }

        TuningCurve& curve = table.bands[band];
        for (const Point& point : band_points) {
            if (point.dead) {
                curve.dead_controls.push_back(point.control);
            } else {
                curve.control.push_back(point.control);
                curve.frequency.push_back(point.frequency);
            }
        }
        if (curve.control.size() < minimum_band_points)
            throw MeasureError(source + ": " + band_name(band) + " has " + std::to_string(curve.control.size())
                               + " oscillating points, " + std::to_string(minimum_band_points) + " are needed");
    }
    return table;
}

// RANGE AND OVERLAP

BandRange range_over(const TuningCurve& curve, const ControlWindow& window, std::size_t band)
{
    if (curve.control.front() > window.low || curve.control.back() < window.high)
        throw MeasureError(band_name(band) + " is tabulated from " + format_volts(curve.control.front()) + " to "
                           + format_volts(curve.control.back()) + ", short of the window from " + format_volts(window.low) + " to "
                           + format_volts(window.high));
    for (double dead : curve.dead_controls) {
        if (dead >= window.low && dead <= window.high)
            throw MeasureError(band_name(band) + " did not oscillate at " + format_volts(dead) + ", inside the window");
    }

    // Extremes of a piecewise-linear curve lie at the window's ends or at points.
    BandRange range{curve.frequency_at(window.low), curve.frequency_at(window.high)};
    if (range.fmin > range.fmax)
        std::swap(range.fmin, range.fmax);
    for (std::size_t k = 0; k < curve.control.size(); ++k) {
        if (curve.control[k] > window.low && curve.control[k] < window.high) {
            range.fmin = std::min(range.fmin, curve.frequency[k]);
            range.fmax = std::max(range.fmax, curve.frequency[k]);
        }
    }
    return range;
}

double overlap_pct(const BandRange& faster, const BandRange& slower)
{
    const double larger_span = std::max(faster.span(), slower.span());
    if (!(larger_span > 0))
        throw MeasureError("two adjacent bands do not tune over the window");
    return 100 * (slower.fmax - faster.fmin) / larger_span;
}

// LOCK POINT

TargetLock lock_point(const TuningTable& table, const std::array<BandRange, band_count>& ranges,
                      const ControlWindow& window, double preset, double target)
{
    // Band search
    std::size_t chosen = band_count;
    double chosen_distance = std::numeric_limits<double>::infinity();
    for (std::size_t band = 0; band < band_count; ++band) {
        if (target < ranges[band].fmin || target > ranges[band].fmax)
            continue;
        const TuningCurve& curve = table.bands[band];
        if (preset < curve.control.front() || preset > curve.control.back())
            throw MeasureError("the preset " + format_volts(preset) + " lies outside the table of " + band_name(band));
        const double distance = std::abs(curve.frequency_at(preset) - target);
        if (distance < chosen_distance) {
            chosen = band;
            chosen_distance = distance;
        }
    }
    if (chosen == band_count)
        throw MeasureError("no band reaches " + format_megahertz(target) + " inside the window from " + format_volts(window.low)
                           + " to " + format_volts(window.high));

    // Crossing nearest the preset
    const TuningCurve& curve = table.bands[chosen];
    double control = std::numeric_limits<double>::quiet_NaN();
    for (std::size_t k = 0; k + 1 < curve.control.size(); ++k) {
        const double low = std::max(curve.control[k], window.low);
        const double high = std::min(curve.control[k + 1], window.high);
        if (low > high)
            continue;
        const double f_low = curve.frequency_at(low);
        const double f_high = curve.frequency_at(high);
        if ((f_low - target) * (f_high - target) > 0)
            continue;
        const double crossing = f_low == f_high ? low : interpolate(f_low, low, f_high, high, target);
        if (std::isnan(control) || std::abs(crossing - preset) < std::abs(control - preset))
            control = crossing;
    }

    return {target, chosen, control, curve.gain_at(control)};
}

TuningResult analyse_tuning(const TuningTable& table, const ControlWindow& window, double preset,
                            const std::vector<double>& targets)
{
    if (!(window.low < window.high))
        throw MeasureError("the control window must run from a lower to a higher voltage");

    TuningResult result{};
    for (std::size_t band = 0; band < band_count; ++band)
        result.ranges[band] = range_over(table.bands[band], window, band);

    result.fmin = result.ranges.front().fmin;
    result.fmax = result.ranges.front().fmax;
    for (const BandRange& range : result.ranges) {
        result.fmin = std::min(result.fmin, range.fmin);
        result.fmax = std::max(result.fmax, range.fmax);
    }

    result.overlap_pct = std::numeric_limits<double>::infinity();
    for (std::size_t band = 0; band + 1 < band_count; ++band)
        result.overlap_pct = std::min(result.overlap_pct, overlap_pct(result.ranges[band], result.ranges[band + 1]));

    for (double target : targets)
        result.locks.push_back(lock_point(table, result.ranges, window, preset, target));
    return result;
}

}  // namespace nepmeasure
