#pragma once

#include "nepmeasure/clock.hpp"
#include "nepmeasure/edges.hpp"
#include "nepmeasure/waveform.hpp"

#include <cstddef>
#include <iosfwd>
#include <string>
#include <vector>

namespace nepmeasure {

// Times in seconds. Phase errors are t(feedback) - t(reference), positive when the feedback lags.

// Mean of the last pairs' errors less the mean of as many pairs just before them.
double phase_drift(const PhaseResult& phase, std::size_t last_pairs);

// Largest less smallest error over the last pairs, the cycle-to-cycle dither of a settled loop.
double phase_spread(const PhaseResult& phase, std::size_t last_pairs);

struct CountResult {
    std::size_t least;     // fewest clock cycles in one divided period
    std::size_t most;      // most clock cycles in one divided period
    std::size_t periods;   // divided periods counted
};

// Rising clock edges from each rising divided edge up to the next one.
CountResult measure_count(const Trace& clock, const Trace& divided, const Threshold& threshold);

struct CorrectionResult {
    double start_error;      // first pair
    double end_error;        // the pair a given number of cycles later
    double control_change;   // largest move of the control from the first pair's reference edge, with its sign
    std::size_t cycles;
};

// The control is read at each pair's reference edge up to the later pair, so a loop that rings back
// within the cycles still shows the way it moved first.

CorrectionResult measure_correction(const Trace& reference, const Trace& feedback, const Trace& control,
                                    const Threshold& threshold, std::size_t cycles);

struct StepResponse {
    std::vector<double> errors;   // one a reference cycle
    std::size_t step_index;       // first cycle whose reference edge is stepped
};

// Rows "cycle time_ns phase_error_ps" with # comments, cycles increasing.
StepResponse read_step_response(const std::string& path, long step_cycle);
StepResponse parse_step_response(std::istream& input, const std::string& source, long step_cycle);

// The pairs of a phase measurement, with the step at the pair whose reference edge is nearest step_time.
StepResponse step_response_of(const PhaseResult& phase, double step_time);

struct StepComparison {
    double mismatch;              // largest difference of the two responses over the compared cycles
    double peak_bench;            // overshoot peak of each response, against the step's direction
    double peak_model;
    std::size_t peak_cycle_bench;   // cycles after the step
    std::size_t peak_cycle_model;
    double settling_difference;   // largest difference from the later peak on
    std::size_t cycles;           // compared cycles, the stepped one first
};

// Each response is taken from the mean of its baseline cycles before the step, and must jump by
// about minus the step (a later reference edge makes the feedback early) at the stepped cycle.
StepComparison compare_step(const StepResponse& bench, const StepResponse& model, double step, std::size_t cycles,
                            std::size_t baseline_cycles);

struct StateChoice {
    std::size_t row;
    double time;
    double next_edge;   // the signal's last rising edge, after the chosen row
};

// The row nearest a lead time before the signal's last rising edge.
StateChoice choose_state(const Trace& signal, const Threshold& threshold, double lead);

struct NodeValue {
    std::string name;
    double value;
};

// Every node voltage of a row of a waveform written with "wrdata FILE all": the scale, branch currents
// (names with '#') and the names to skip are left out.
std::vector<NodeValue> state_at(const Waveform& waveform, std::size_t row, const std::vector<std::string>& skip);

}  // namespace nepmeasure
