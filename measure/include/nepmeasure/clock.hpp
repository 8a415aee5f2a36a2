#pragma once

#include "nepmeasure/edges.hpp"
#include "nepmeasure/waveform.hpp"

#include <cstddef>
#include <vector>

namespace nepmeasure {

// Times in seconds, frequencies in hertz.

struct PeriodResult {
    double period;
    double frequency;
    std::size_t cycles;
};

// Mean over the whole cycles between the first and last edge.
PeriodResult measure_period(const Trace& trace, const Threshold& threshold, Direction direction);

struct PhaseResult {
    double start_error;    // first pair
    double lock_error;     // largest magnitude over the last pairs
    double static_phase;   // mean over the last pairs
    std::size_t pairs;
    std::vector<double> errors;            // t(feedback) - t(reference), one a pair
    std::vector<double> reference_times;   // reference edge of each pair
};

// Each rising reference edge is paired with the nearest rising feedback edge.
// A positive error means the feedback lags.
PhaseResult measure_phase(const Trace& reference, const Trace& feedback, const Threshold& threshold,
                          std::size_t last_pairs);

struct SkewResult {
    double skew;        // largest spread
    double mean_skew;   // mean spread
    std::size_t cycles;
};

// Spread of the taps' edges around each of the last edges of the first tap.
SkewResult measure_skew(const std::vector<Trace>& taps, const Threshold& threshold, EdgeSelection selection,
                        std::size_t cycles);

}  // namespace nepmeasure
