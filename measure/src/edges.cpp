#include "nepmeasure/edges.hpp"

#include "nepmeasure/error.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace nepmeasure {

namespace {

double crossing_time(double time_before, double value_before, double time_after, double value_after, double level)
{
    return time_before + (level - value_before) / (value_after - value_before) * (time_after - time_before);
}

}  // namespace

std::vector<Edge> find_edges(const Trace& trace, const Threshold& threshold, EdgeSelection selection)
{
    const bool want_rise = selection != EdgeSelection::fall;
    const bool want_fall = selection != EdgeSelection::rise;
    const double level = threshold.level;

    std::vector<Edge> edges;
    bool armed_for_rise = false;
    bool armed_for_fall = false;
    double last_up_crossing = std::numeric_limits<double>::quiet_NaN();
    double last_down_crossing = std::numeric_limits<double>::quiet_NaN();

    for (std::size_t i = 0; i < trace.time.size(); ++i) {
        const double value = trace.value[i];

        // LEVEL CROSSINGS
        if (i > 0) {
            const double before = trace.value[i - 1];
            if (before < level && value >= level)
                last_up_crossing = crossing_time(trace.time[i - 1], before, trace.time[i], value, level);
            if (before > level && value <= level)
                last_down_crossing = crossing_time(trace.time[i - 1], before, trace.time[i], value, level);
        }

        // THRESHOLDS
        if (armed_for_rise && value >= threshold.upper()) {
            if (want_rise)
                edges.push_back({last_up_crossing, Direction::rise});
            armed_for_rise = false;
        }
        if (armed_for_fall && value <= threshold.lower()) {
            if (want_fall)
                edges.push_back({last_down_crossing, Direction::fall});
            armed_for_fall = false;
        }
        if (value < threshold.lower())
            armed_for_rise = true;
        if (value > threshold.upper())
            armed_for_fall = true;
    }
    return edges;
}

std::vector<double> edge_times(const Trace& trace, const Threshold& threshold, Direction direction)
{
    const auto selection = direction == Direction::rise ? EdgeSelection::rise : EdgeSelection::fall;
    std::vector<double> times;
    for (const Edge& edge : find_edges(trace, threshold, selection))
        times.push_back(edge.time);
    return times;
}

double mean_period(const std::vector<double>& times)
{
    if (times.size() < 2)
        throw MeasureError("a mean period needs at least two edges");
    return (times.back() - times.front()) / static_cast<double>(times.size() - 1);
}

std::size_t nearest_index(const std::vector<double>& times, double time)
{
    const auto after = std::lower_bound(times.begin(), times.end(), time);
    if (after == times.begin())
        return 0;
    if (after == times.end())
        return times.size() - 1;
    const auto before = after - 1;
    const auto nearest = (time - *before <= *after - time) ? before : after;
    return static_cast<std::size_t>(nearest - times.begin());
}

std::string direction_name(Direction direction)
{
    return direction == Direction::rise ? "rising" : "falling";
}

}  // namespace nepmeasure
