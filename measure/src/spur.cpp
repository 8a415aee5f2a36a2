#include "nepmeasure/spur.hpp"

#include "nepmeasure/error.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <vector>

namespace nepmeasure {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr std::size_t minimum_points_per_period = 64;
constexpr std::size_t maximum_points_per_period = std::size_t{1} << 18;
constexpr std::size_t minimum_periods = 4;

// Linear interpolation for rising query times, in one pass over the trace.
class Resampler {
public:
    explicit Resampler(const Trace& trace) : trace_(trace) {}

    double operator()(double time)
    {
        const std::size_t last = trace_.time.size() - 1;
        if (time <= trace_.time.front())
            return trace_.value.front();
        if (time >= trace_.time[last])
            return trace_.value[last];
        while (trace_.time[segment_ + 1] < time)
            ++segment_;
        const double fraction = (time - trace_.time[segment_]) / (trace_.time[segment_ + 1] - trace_.time[segment_]);
        return trace_.value[segment_] + fraction * (trace_.value[segment_ + 1] - trace_.value[segment_]);
    }

private:
    const Trace& trace_;
    std::size_t segment_ = 0;
};

}  // namespace

std::size_t grid_points_per_period(const Trace& trace, double start, double end, double period)
{
    double shortest_step = period;
    for (std::size_t i = 1; i < trace.time.size(); ++i) {
        if (trace.time[i] > start && trace.time[i - 1] < end)
            shortest_step = std::min(shortest_step, trace.time[i] - trace.time[i - 1]);
    }

    // A grid coarser than the input would alias the pump's short kicks into the
    // reference bin, so the grid follows the finest input step.
    std::size_t points = minimum_points_per_period;
    while (points < maximum_points_per_period && period / static_cast<double>(points) > shortest_step / 4)
        points *= 2;
    return points;
}

double fourier_amplitude(const Trace& trace, double frequency, double end, std::size_t periods,
                         std::size_t points_per_period)
{
    const double period = 1.0 / frequency;
    const double step = period / static_cast<double>(points_per_period);
    const double start = end - static_cast<double>(periods) * period;
    const std::size_t points = periods * points_per_period;

    std::vector<double> cosine(points_per_period), sine(points_per_period);
    for (std::size_t j = 0; j < points_per_period; ++j) {
        const double angle = 2 * pi * static_cast<double>(j) / static_cast<double>(points_per_period);
        cosine[j] = std::cos(angle);
        sine[j] = std::sin(angle);
    }

    // The offset is taken out first so that a large DC level does not swamp
    // a ripple of microvolts in rounding.
    Resampler resample(trace);
    const double offset = resample(start);
    double real = 0.0;
    double imaginary = 0.0;
    for (std::size_t j = 0; j < points; ++j) {
        const double value = resample(start + static_cast<double>(j) * step) - offset;
        real += value * cosine[j % points_per_period];
        imaginary += value * sine[j % points_per_period];
    }
    return 2.0 * std::hypot(real, imaginary) / static_cast<double>(points);
}

SpurResult measure_spur(const Trace& trace, double reference_frequency, double oscillator_gain,
                        const Window& window)
{
    if (!(reference_frequency > 0))
        throw MeasureError("the reference frequency must be positive");
    if (!(oscillator_gain > 0))
        throw MeasureError("the oscillator gain must be positive");

    // Whole periods ending at the window's end
    const double period = 1.0 / reference_frequency;
    const double start = std::max(window.from, trace.start());
    const double end = std::min(window.to, trace.end());
    const double span_periods = (end - start) / period;
    const auto periods = span_periods > 0 ? static_cast<std::size_t>(std::floor(span_periods + 1e-9)) : 0;
    if (periods < minimum_periods)
        throw MeasureError("the window holds " + format_number(std::max(span_periods, 0.0)) + " periods of "
                           + format_number(reference_frequency / 1e6) + " MHz on " + trace.name + ", "
                           + std::to_string(minimum_periods) + " are needed");

    const std::size_t points_per_period = grid_points_per_period(trace, end - static_cast<double>(periods) * period, end, period);
    const double ripple = fourier_amplitude(trace, reference_frequency, end, periods, points_per_period);
    if (!(ripple > 0))
        throw MeasureError(trace.name + " has no component at the reference frequency, so the spur is undefined");

    // Narrow-band FM: each sideband is half the modulation index Kv A / fref.
    const double sideband = oscillator_gain * ripple / (2 * reference_frequency);
    return {ripple, 20 * std::log10(sideband), periods, points_per_period};
}

}  // namespace nepmeasure
