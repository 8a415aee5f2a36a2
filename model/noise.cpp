#include "noise.hpp"

#include <algorithm>
#include <cmath>

namespace nepmodel {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;
const std::complex<double> j(0, 1);

double from_dbc(double dbc)
{
    return 2 * std::pow(10.0, dbc / 10);   // S_phi = 2 L
}

// y linear in log x on the segment of the curve that holds x, the end segments extended.
double log_segment(const std::vector<CurvePoint>& curve, double x)
{
    std::size_t k = 0;
    while (k + 2 < curve.size() && curve[k + 1].x < x)
        ++k;
    const CurvePoint& a = curve[k];
    const CurvePoint& b = curve[k + 1];
    return a.y + (b.y - a.y) * std::log(x / a.x) / std::log(b.x / a.x);
}

}  // namespace

// RING

double ring_dbc(const std::vector<CurvePoint>& curve, double offset)
{
    const CurvePoint& last = curve.back();
    if (offset >= last.x)
        return last.y + ring_far_slope_db * std::log10(offset / last.x);
    return log_segment(curve, offset);
}

// STARVING LINES

double correlation_at(const LineCorrelation& pair, double offset)
{
    const std::vector<CurvePoint>& curve = pair.coefficient;
    if (offset <= curve.front().x)
        return curve.front().y;
    if (offset >= curve.back().x)
        return curve.back().y;
    return log_segment(curve, offset);
}

double line_frequency_noise(const Parameters& parameters, double offset)
{
    const std::vector<StarvingLine>& lines = parameters.lines;
    std::vector<double> amplitude(lines.size());   // Hz/rtHz
    double total = 0;
    for (std::size_t k = 0; k < lines.size(); ++k) {
        amplitude[k] = lines[k].gain * log_interpolate(lines[k].noise, offset);
        total += amplitude[k] * amplitude[k];
    }
    for (const LineCorrelation& pair : parameters.line_correlations)
        total += 2 * correlation_at(pair, offset) * amplitude[pair.first] * amplitude[pair.second];
    return std::max(total, 0.0);
}

double line_dbc(const Parameters& parameters, double offset)
{
    return 10 * std::log10(line_frequency_noise(parameters, offset) / (2 * offset * offset));
}

double whole_ring_dbc(const Parameters& parameters, double offset)
{
    return 10 * std::log10(std::pow(10.0, ring_dbc(parameters.ring_noise, offset) / 10)
                           + line_frequency_noise(parameters, offset) / (2 * offset * offset));
}

double ring_figure_of_merit(const Parameters& parameters, bool with_lines)
{
    const RingPoint& ring = parameters.ring_noise_point;
    const double noise = with_lines ? whole_ring_dbc(parameters, 1e6) : ring_dbc(parameters.ring_noise, 1e6);
    return noise - 20 * std::log10(ring.frequency / 1e6) + 10 * std::log10(ring.power / 1e-3);
}

double ring_noise_shift_db(const Parameters& parameters, double frequency, double power)
{
    const RingPoint& ring = parameters.ring_noise_point;
    return 20 * std::log10(frequency / ring.frequency) - 10 * std::log10(power / ring.power);
}

// LINEARISED LOOP

std::complex<double> LinearLoop::impedance(double frequency) const
{
    const std::complex<double> s = j * (2 * pi * frequency);
    const double total = filter.c1 + filter.c2;
    const double series = filter.c1 * filter.c2 / total;
    return (1.0 + s * filter.resistance * filter.c1) / (s * total * (1.0 + s * filter.resistance * series));
}

std::complex<double> LinearLoop::oscillator(double frequency) const
{
    const std::complex<double> s = j * (2 * pi * frequency);
    return 2 * pi * kv / (s * (1.0 + s * lag));
}

std::complex<double> LinearLoop::open_loop(double frequency) const
{
    const std::complex<double> s = j * (2 * pi * frequency);
    return icp * kv * impedance(frequency) / (n * s * (1.0 + s * lag)) * std::exp(-s * delay);
}

double LinearLoop::bandwidth() const
{
    double low = 1e3;
    double high = 1e10;
    for (int i = 0; i < 200; ++i) {
        const double middle = std::sqrt(low * high);
        if (std::abs(open_loop(middle)) > 1)
            low = middle;
        else
            high = middle;
    }
    return std::sqrt(low * high);
}

double LinearLoop::phase_margin() const
{
    const double omega = 2 * pi * bandwidth();
    const double total = filter.c1 + filter.c2;
    const double series = filter.c1 * filter.c2 / total;
    const double margin = std::atan(omega * filter.resistance * filter.c1)
                          - std::atan(omega * filter.resistance * series) - std::atan(omega * lag) - omega * delay;
    return margin * 180 / pi;
}

// NOISE

NoiseEstimate estimate_noise(const Parameters& parameters, const LinearLoop& loop, double pump_duty,
                             double ring_shift_db)
{
    NoiseEstimate estimate;
    estimate.sources = {"rings", "lines", "bias_line", "pump", "filter_resistor", "reference", "divider_pfd"};
    estimate.densities.assign(estimate.sources.size(), {});

    const double output = loop.n * reference_frequency;
    const double carrier_ratio = output / bench_frequency;
    const double array_db = 10 * std::log10(coupled_ring_count);
    const double kelvin = parameters.temperature + 273.15;
    const double total_c = loop.filter.c1 + loop.filter.c2;
    const double series_c = loop.filter.c1 * loop.filter.c2 / total_c;

    const int points = 2000;
    for (int i = 0; i < points; ++i) {
        const double f = jitter_from * std::pow(jitter_to / jitter_from, i / double(points - 1));
        const std::complex<double> s = j * (2 * pi * f);
        const std::complex<double> gain = loop.open_loop(f);
        const double high_pass = std::norm(1.0 / (1.0 + gain));
        const double low_pass = std::norm(gain / (1.0 + gain));
        const double oscillator = std::norm(loop.oscillator(f));   // rad per V of vctrl, through the lag, squared

        // Rings and their own lines, uncorrelated, and the bias line common to all of them
        const double rings = from_dbc(ring_dbc(parameters.ring_noise, f) + ring_shift_db - array_db) * high_pass;
        const double lines = line_frequency_noise(parameters, f) / (f * f)
                             * std::pow(10.0, (ring_shift_db - array_db) / 10) * high_pass;
        const double bias_volts = log_interpolate(parameters.bias_noise, f);
        const double bias = std::pow(parameters.kbias * carrier_ratio * bias_volts / f, 2) * high_pass;

        // Pump current while its branches are on
        const double pump_amps = log_interpolate(parameters.pump_noise, f);
        const double pump = pump_amps * pump_amps * pump_duty * std::norm(loop.impedance(f)) * oscillator * high_pass;

        // 4kTR of the filter resistor, divided onto vctrl by C2
        const double resistor_volts = 4 * boltzmann * kelvin * loop.filter.resistance;
        const double divider = std::norm((loop.filter.c1 / total_c) / (1.0 + s * loop.filter.resistance * series_c));
        const double resistor = resistor_volts * divider * oscillator * high_pass;

        // Reference and divider floors, multiplied by N inside the bandwidth
        const double reference = from_dbc(reference_floor_dbc) * loop.n * loop.n * low_pass;
        const double divider_pfd = from_dbc(divider_floor_dbc) * loop.n * loop.n * low_pass;

        estimate.offsets.push_back(f);
        const double row[] = {rings, lines, bias, pump, resistor, reference, divider_pfd};
        for (std::size_t k = 0; k < estimate.sources.size(); ++k)
            estimate.densities[k].push_back(row[k]);
    }

    // Integrated phase, trapezoidal
    double total = 0;
    for (const std::vector<double>& density : estimate.densities) {
        double variance = 0;
        for (std::size_t i = 1; i < density.size(); ++i)
            variance += (density[i] + density[i - 1]) / 2 * (estimate.offsets[i] - estimate.offsets[i - 1]);
        estimate.source_jitter.push_back(std::sqrt(variance) / (2 * pi * output));
        total += variance;
    }
    estimate.jitter = std::sqrt(total) / (2 * pi * output);
    return estimate;
}

// COUPLING

CouplingFit fit_coupling(const std::vector<CurvePoint>& points)
{
    double mean_x = 0;
    double mean_y = 0;
    for (const CurvePoint& point : points) {
        mean_x += point.x;
        mean_y += std::sin(2 * pi * bench_frequency * point.y);
    }
    mean_x /= points.size();
    mean_y /= points.size();
    double covariance = 0;
    double variance = 0;
    for (const CurvePoint& point : points) {
        covariance += (point.x - mean_x) * (std::sin(2 * pi * bench_frequency * point.y) - mean_y);
        variance += (point.x - mean_x) * (point.x - mean_x);
    }
    if (!(variance > 0))
        throw ModelError("the coupling points need at least two different detunes");
    const double slope = covariance / variance;
    return {slope, mean_y - slope * mean_x};
}

double CouplingFit::offset(double detune_pct) const
{
    const double sine = slope * detune_pct + intercept;
    if (std::abs(sine) > 1)
        return never;   // outside the locking range
    return std::asin(sine) / (2 * pi * bench_frequency);
}

}  // namespace nepmodel
