#pragma once

#include "nepmeasure/waveform.hpp"

#include <cstddef>

namespace nepmeasure {

struct SpurResult {
    double ripple;      // peak volts of the reference component
    double spur_dbc;    // FM sideband against the carrier
    std::size_t periods;
    std::size_t points_per_period;
};

// Peak amplitude of the component at the given frequency over whole periods
// ending at the given time, from a uniform grid of linearly resampled points.
double fourier_amplitude(const Trace& trace, double frequency, double end, std::size_t periods,
                         std::size_t points_per_period);

// Grid density for a span of the trace: a power of two from 64 up, four
// times finer than the shortest sample step in the span.
std::size_t grid_points_per_period(const Trace& trace, double start, double end, double period);

// Reference spur of control-voltage ripple through an oscillator gain in hertz a volt.
SpurResult measure_spur(const Trace& trace, double reference_frequency, double oscillator_gain,
                        const Window& window);

}  // namespace nepmeasure
