#pragma once

#include "nepmeasure/waveform.hpp"

#include <cstddef>
#include <string>
#include <vector>

namespace nepmeasure {

enum class Direction { rise, fall };
enum class EdgeSelection { rise, fall, both };

struct Edge {
    double time;
    Direction direction;
};

struct Threshold {
    double level;
    double hysteresis = 0.1;

    double upper() const { return level + hysteresis / 2; }
    double lower() const { return level - hysteresis / 2; }
};

// Edges in time order. A rise is counted when the trace, having been below
// the lower threshold, reaches the upper one. It is timed at the last
// crossing of the level before that. Falls mirror this.
std::vector<Edge> find_edges(const Trace& trace, const Threshold& threshold, EdgeSelection selection);

std::vector<double> edge_times(const Trace& trace, const Threshold& threshold, Direction direction);

// Mean spacing of at least two edge times.
double mean_period(const std::vector<double>& times);

// Index of the nearest time in a list that is not empty
std::size_t nearest_index(const std::vector<double>& times, double time);

std::string direction_name(Direction direction);

}  // namespace nepmeasure
