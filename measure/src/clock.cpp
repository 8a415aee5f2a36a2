#include "nepmeasure/clock.hpp"

#include "nepmeasure/error.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <optional>
#include <string>

namespace nepmeasure {

namespace {

std::string edge_count(std::size_t count, const std::string& kind)
{
    return std::to_string(count) + " " + kind + (count == 1 ? " edge" : " edges");
}

void require_edges(const Trace& trace, std::size_t found, std::size_t needed, const std::string& kind)
{
    if (found < needed)
        throw MeasureError(trace.name + " has " + edge_count(found, kind) + " in the window, " + std::to_string(needed)
                           + (needed == 1 ? " is needed" : " are needed"));
}

double mean(const std::vector<double>& values)
{
    return std::accumulate(values.begin(), values.end(), 0.0) / static_cast<double>(values.size());
}

double largest_magnitude(const std::vector<double>& values)
{
    double largest = 0.0;
    for (double value : values)
        largest = std::max(largest, std::abs(value));
    return largest;
}

}  // namespace

// PERIOD

PeriodResult measure_period(const Trace& trace, const Threshold& threshold, Direction direction)
{
    const std::vector<double> edges = edge_times(trace, threshold, direction);
    require_edges(trace, edges.size(), 2, direction_name(direction));

    const double period = mean_period(edges);
    return {period, 1.0 / period, edges.size() - 1};
}

// PHASE

PhaseResult measure_phase(const Trace& reference, const Trace& feedback, const Threshold& threshold,
                          std::size_t last_pairs)
{
    if (last_pairs == 0)
        throw MeasureError("the number of last pairs must be at least 1");

    const std::vector<double> reference_edges = edge_times(reference, threshold, Direction::rise);
    const std::vector<double> feedback_edges = edge_times(feedback, threshold, Direction::rise);
    require_edges(reference, reference_edges.size(), 2, "rising");
    require_edges(feedback, feedback_edges.size(), 1, "rising");

    const double reach = mean_period(reference_edges) / 2;
    const double start = std::max(reference.start(), feedback.start());
    const double end = std::min(reference.end(), feedback.end());

    // An edge within reach of either end of the data may have lost its partner
    // outside the window, so it is dropped rather than failed.
    const auto near_data_end = [&](double time) { return time - start < reach || end - time < reach; };

    std::vector<bool> claimed(feedback_edges.size(), false);
    PhaseResult result{};
    for (double reference_time : reference_edges) {
        const std::size_t nearest = nearest_index(feedback_edges, reference_time);
        const double error = feedback_edges[nearest] - reference_time;
        if (std::abs(error) > reach) {
            if (near_data_end(reference_time))
                continue;
            throw MeasureError(reference.name + " edge at " + format_seconds(reference_time) + " has no " + feedback.name
                               + " edge within half a period");
        }
        if (claimed[nearest])
            throw MeasureError(feedback.name + " edge at " + format_seconds(feedback_edges[nearest])
                               + " is the nearest to two " + reference.name + " edges");
        claimed[nearest] = true;
        result.errors.push_back(error);
        result.reference_times.push_back(reference_time);
    }

    for (std::size_t i = 0; i < feedback_edges.size(); ++i) {
        if (!claimed[i] && !near_data_end(feedback_edges[i]))
            throw MeasureError(feedback.name + " edge at " + format_seconds(feedback_edges[i]) + " has no "
                               + reference.name + " edge within half a period");
    }

    // FIGURES
    result.pairs = result.errors.size();
    if (result.pairs < last_pairs + 1)
        throw MeasureError(std::to_string(result.pairs) + " edge pairs of " + reference.name + " and " + feedback.name
                           + " were found, " + std::to_string(last_pairs + 1) + " are needed");

    const std::vector<double> last(result.errors.end() - static_cast<std::ptrdiff_t>(last_pairs), result.errors.end());
    result.start_error = result.errors.front();
    result.lock_error = largest_magnitude(last);
    result.static_phase = mean(last);
    return result;
}

// SKEW

SkewResult measure_skew(const std::vector<Trace>& taps, const Threshold& threshold, EdgeSelection selection,
                        std::size_t cycles)
{
    if (taps.size() < 2)
        throw MeasureError("skew needs at least two signals");
    if (cycles == 0)
        throw MeasureError("the number of cycles must be at least 1");

    const std::string kind = selection == EdgeSelection::rise   ? "rising"
                             : selection == EdgeSelection::fall ? "falling"
                                                                : "rising and falling";
    std::vector<std::vector<Edge>> edges;
    for (const Trace& tap : taps) {
        edges.push_back(find_edges(tap, threshold, selection));
        require_edges(tap, edges.back().size(), cycles, kind);
    }

    // Lead tap period
    const Trace& lead = taps.front();
    const Direction period_direction = selection == EdgeSelection::fall ? Direction::fall : Direction::rise;
    const std::vector<double> lead_times = edge_times(lead, threshold, period_direction);
    require_edges(lead, lead_times.size(), 2, direction_name(period_direction));
    const double reach = mean_period(lead_times) / 4;

    // Other taps by direction
    struct TapEdges {
        std::vector<double> rise, fall;
        std::optional<std::size_t> last_rise, last_fall;
    };
    std::vector<TapEdges> others(taps.size());
    for (std::size_t tap = 1; tap < taps.size(); ++tap) {
        for (const Edge& edge : edges[tap])
            (edge.direction == Direction::rise ? others[tap].rise : others[tap].fall).push_back(edge.time);
    }

    // Spread per cycle
    std::vector<double> spreads;
    const std::vector<Edge>& lead_edges = edges.front();
    // The edge of a tap in the lead edge's direction nearest to it, where it lies within reach.
    const auto partner = [&](std::size_t tap, const Edge& lead_edge) -> std::optional<std::size_t> {
        const std::vector<double>& times = lead_edge.direction == Direction::rise ? others[tap].rise : others[tap].fall;
        if (times.empty())
            return std::nullopt;
        const std::size_t nearest = nearest_index(times, lead_edge.time);
        if (std::abs(times[nearest] - lead_edge.time) > reach)
            return std::nullopt;
        return nearest;
    };
    const auto partnered = [&](const Edge& lead_edge) {
        for (std::size_t tap = 1; tap < taps.size(); ++tap) {
            if (!partner(tap, lead_edge))
                return false;
        }
        return true;
    };
    // A lead edge within a quarter period of the record's end may have its partners cut off, so such an
    // edge without a partner on every tap is left out and the cycles end before it.
    std::size_t usable = lead_edges.size();
    while (usable > 0 && lead_edges[usable - 1].time + reach > lead.time.back() && !partnered(lead_edges[usable - 1]))
        --usable;
    if (usable < cycles)
        throw MeasureError(lead.name + " has " + std::to_string(usable) + " " + kind
                           + " edges with room before the end of the record, " + std::to_string(cycles)
                           + " are needed");
    for (std::size_t k = usable - cycles; k < usable; ++k) {
        const Edge& lead_edge = lead_edges[k];
        double earliest = lead_edge.time;
        double latest = lead_edge.time;

        for (std::size_t tap = 1; tap < taps.size(); ++tap) {
            const bool rise = lead_edge.direction == Direction::rise;
            const std::vector<double>& times = rise ? others[tap].rise : others[tap].fall;
            std::optional<std::size_t>& previous = rise ? others[tap].last_rise : others[tap].last_fall;
            const std::optional<std::size_t> found = partner(tap, lead_edge);
            if (!found)
                throw MeasureError(taps[tap].name + " has no " + direction_name(lead_edge.direction)
                                   + " edge within a quarter period of the " + lead.name + " edge at "
                                   + format_seconds(lead_edge.time));
            const std::size_t nearest = *found;

            // A tap at twice the rate still finds a near edge, and only the skipped index shows it.
            if (previous && nearest != *previous + 1)
                throw MeasureError(taps[tap].name + " toggles at another rate than " + lead.name + " near "
                                   + format_seconds(lead_edge.time));
            previous = nearest;

            earliest = std::min(earliest, times[nearest]);
            latest = std::max(latest, times[nearest]);
        }
        spreads.push_back(latest - earliest);
    }

    return {*std::max_element(spreads.begin(), spreads.end()), mean(spreads), cycles};
}

}  // namespace nepmeasure
