#include "nepmeasure/loop.hpp"

#include "nepmeasure/error.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <numeric>

namespace nepmeasure {

namespace {

double mean_of(std::vector<double>::const_iterator begin, std::vector<double>::const_iterator end)
{
    return std::accumulate(begin, end, 0.0) / static_cast<double>(end - begin);
}

std::string picoseconds(double seconds)
{
    return format_number(seconds * 1e12) + " ps";
}

}  // namespace

// DRIFT

double phase_drift(const PhaseResult& phase, std::size_t last_pairs)
{
    if (last_pairs == 0)
        throw MeasureError("the number of last pairs must be at least 1");
    const std::vector<double>& errors = phase.errors;
    if (errors.size() < 2 * last_pairs + 1)
        throw MeasureError(std::to_string(errors.size()) + " edge pairs were found, "
                           + std::to_string(2 * last_pairs + 1) + " are needed for the drift of the last "
                           + std::to_string(last_pairs));
    const auto last = errors.end() - static_cast<std::ptrdiff_t>(last_pairs);
    const auto before = last - static_cast<std::ptrdiff_t>(last_pairs);
    return mean_of(last, errors.end()) - mean_of(before, last);
}

// SPREAD

double phase_spread(const PhaseResult& phase, std::size_t last_pairs)
{
    if (last_pairs == 0)
        throw MeasureError("the number of last pairs must be at least 1");
    const std::vector<double>& errors = phase.errors;
    if (errors.size() < last_pairs + 1)
        throw MeasureError(std::to_string(errors.size()) + " edge pairs were found, "
                           + std::to_string(last_pairs + 1) + " are needed for the spread of the last "
                           + std::to_string(last_pairs));
    const auto [least, most] = std::minmax_element(errors.end() - static_cast<std::ptrdiff_t>(last_pairs), errors.end());
    return *most - *least;
}

// COUNT

CountResult measure_count(const Trace& clock, const Trace& divided, const Threshold& threshold)
{
    const std::vector<double> clock_edges = edge_times(clock, threshold, Direction::rise);
    const std::vector<double> divided_edges = edge_times(divided, threshold, Direction::rise);
    if (divided_edges.size() < 2)
        throw MeasureError(divided.name + " has " + std::to_string(divided_edges.size())
                           + " rising edges in the window, 2 are needed");

    CountResult result{0, 0, 0};
    for (std::size_t i = 0; i + 1 < divided_edges.size(); ++i) {
        const auto first = std::lower_bound(clock_edges.begin(), clock_edges.end(), divided_edges[i]);
        const auto next = std::lower_bound(clock_edges.begin(), clock_edges.end(), divided_edges[i + 1]);
        const auto count = static_cast<std::size_t>(next - first);
        result.least = result.periods == 0 ? count : std::min(result.least, count);
        result.most = std::max(result.most, count);
        ++result.periods;
    }
    if (result.least == 0)
        throw MeasureError(clock.name + " has no rising edge in a period of " + divided.name);
    return result;
}

// CORRECTION

CorrectionResult measure_correction(const Trace& reference, const Trace& feedback, const Trace& control,
                                    const Threshold& threshold, std::size_t cycles)
{
    if (cycles == 0)
        throw MeasureError("the number of cycles must be at least 1");
    const PhaseResult phase = measure_phase(reference, feedback, threshold, 1);
    if (phase.pairs < cycles + 1)
        throw MeasureError(std::to_string(phase.pairs) + " edge pairs of " + reference.name + " and " + feedback.name
                           + " were found, " + std::to_string(cycles + 1) + " are needed");

    const double start_time = phase.reference_times.front();
    const double end_time = phase.reference_times[cycles];
    if (start_time < control.start() || end_time > control.end())
        throw MeasureError(control.name + " does not cover the reference edges from " + format_seconds(start_time)
                           + " to " + format_seconds(end_time));

    const double start_control = value_at(control, start_time);
    double change = 0.0;
    for (std::size_t k = 1; k <= cycles; ++k) {
        const double move = value_at(control, phase.reference_times[k]) - start_control;
        if (std::abs(move) > std::abs(change))
            change = move;
    }
    return {phase.errors.front(), phase.errors[cycles], change, cycles};
}

// STEP RESPONSES

StepResponse read_step_response(const std::string& path, long step_cycle)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open the file");
    return parse_step_response(file, path, step_cycle);
}

StepResponse parse_step_response(std::istream& input, const std::string& source, long step_cycle)
{
    StepResponse response{{}, 0};
    bool stepped = false;
    double previous_cycle = 0;

    for_each_record(input, source, 3, "cycle time_ns phase_error_ps", [&](const Record& record) {
        const double cycle = record.numbers[0];
        if (cycle != std::floor(cycle))
            throw MeasureError(record.where + "the cycle must be a whole number, not " + record.fields[0]);
        if (!response.errors.empty() && cycle != previous_cycle + 1)
            throw MeasureError(record.where + "cycle " + record.fields[0] + " does not follow cycle "
                               + format_number(previous_cycle));
        if (cycle == static_cast<double>(step_cycle)) {
            response.step_index = response.errors.size();
            stepped = true;
        }
        previous_cycle = cycle;
        response.errors.push_back(record.numbers[2] * 1e-12);
    });
    if (!stepped)
        throw MeasureError(source + ": no row for the step cycle " + std::to_string(step_cycle));
    return response;
}

StepResponse step_response_of(const PhaseResult& phase, double step_time)
{
    const std::size_t index = nearest_index(phase.reference_times, step_time);
    const double distance = std::abs(phase.reference_times[index] - step_time);
    if (phase.reference_times.size() > 1 && distance > mean_period(phase.reference_times) / 4)
        throw MeasureError("no reference edge lies near the step at " + format_seconds(step_time));
    return {phase.errors, index};
}

// COMPARISON

StepComparison compare_step(const StepResponse& bench, const StepResponse& model, double step, std::size_t cycles,
                            std::size_t baseline_cycles)
{
    if (!(std::abs(step) > 0))
        throw MeasureError("the step must not be zero");
    if (baseline_cycles == 0)
        throw MeasureError("the baseline needs at least one cycle");

    const auto response = [&](const StepResponse& run, const std::string& name) {
        if (run.step_index < baseline_cycles)
            throw MeasureError("the " + name + " has " + std::to_string(run.step_index) + " cycles before the step, "
                               + std::to_string(baseline_cycles) + " are needed");
        const auto first = run.errors.begin() + static_cast<std::ptrdiff_t>(run.step_index);
        const double baseline = mean_of(first - static_cast<std::ptrdiff_t>(baseline_cycles), first);
        std::vector<double> values;
        for (auto error = first; error != run.errors.end(); ++error)
            values.push_back(*error - baseline);

        // A later reference edge leaves the feedback early by the step.
        const double jump = values.front();
        const double share = -jump / step;
        if (!(share > 0.75 && share < 1.25))
            throw MeasureError("the " + name + " moves by " + picoseconds(jump) + " at the step, about "
                               + picoseconds(-step) + " was expected");
        return values;
    };
    const std::vector<double> bench_values = response(bench, "bench");
    const std::vector<double> model_values = response(model, "model");

    const std::size_t available = std::min(bench_values.size(), model_values.size());
    if (cycles == 0)
        cycles = bench_values.size();
    if (cycles > available)
        throw MeasureError(std::to_string(cycles) + " cycles from the step were asked for, the "
                           + (bench_values.size() <= model_values.size() ? "bench" : "model") + " has "
                           + std::to_string(available));

    // Overshoot peaks, against the step's direction
    const double direction = step > 0 ? 1.0 : -1.0;
    const auto peak_of = [&](const std::vector<double>& values, const std::string& name) {
        std::size_t at = 0;
        for (std::size_t k = 1; k < cycles; ++k) {
            if (direction * values[k] > direction * values[at])
                at = k;
        }
        if (at == 0 || at + 3 > cycles)
            throw MeasureError("the " + name + " response has no overshoot peak within " + std::to_string(cycles)
                               + " cycles of the step and three before their end");
        return at;
    };
    const std::size_t bench_peak = peak_of(bench_values, "bench");
    const std::size_t model_peak = peak_of(model_values, "model");

    StepComparison result{};
    result.cycles = cycles;
    result.peak_cycle_bench = bench_peak;
    result.peak_cycle_model = model_peak;
    result.peak_bench = direction * bench_values[bench_peak];
    result.peak_model = direction * model_values[model_peak];
    for (std::size_t k = 0; k < cycles; ++k) {
        const double difference = std::abs(bench_values[k] - model_values[k]);
        result.mismatch = std::max(result.mismatch, difference);
        if (k >= std::max(bench_peak, model_peak))
            result.settling_difference = std::max(result.settling_difference, difference);
    }
    return result;
}

// STATE

StateChoice choose_state(const Trace& signal, const Threshold& threshold, double lead)
{
    if (!(lead >= 0))
        throw MeasureError("the lead before the edge must not be negative");
    const std::vector<double> edges = edge_times(signal, threshold, Direction::rise);
    if (edges.empty())
        throw MeasureError(signal.name + " has no rising edge in the window");
    const double target = edges.back() - lead;
    if (target < signal.start())
        throw MeasureError("the data start at " + format_seconds(signal.start()) + ", after the state at "
                           + format_seconds(target) + " that " + picoseconds(lead) + " before the last rising edge of "
                           + signal.name + " needs");
    const std::size_t row = nearest_index(signal.time, target);
    return {row, signal.time[row], edges.back() - signal.time[row]};
}

std::vector<NodeValue> state_at(const Waveform& waveform, std::size_t row, const std::vector<std::string>& skip)
{
    if (row >= waveform.rows())
        throw MeasureError(waveform.source() + ": no row " + std::to_string(row));
    const std::vector<std::string>& names = waveform.names();
    std::vector<NodeValue> nodes;
    for (std::size_t column = 1; column < names.size(); ++column) {
        const std::string& name = names[column];
        if (name == names.front() || name.find('#') != std::string::npos
            || std::find(skip.begin(), skip.end(), name) != skip.end())
            continue;
        nodes.push_back({name, waveform.trace(name).value[row]});
    }
    if (nodes.empty())
        throw MeasureError(waveform.source() + ": no node voltages in the header");
    return nodes;
}

}  // namespace nepmeasure
