#pragma once

#include "nepmeasure/number.hpp"

#include <cstddef>
#include <iosfwd>
#include <limits>
#include <string>
#include <vector>

namespace nepmeasure {

// One signal against time, in seconds and volts.
struct Trace {
    std::string name;
    std::vector<double> time;   // strictly increasing
    std::vector<double> value;

    double start() const { return time.front(); }
    double end() const { return time.back(); }
};

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();
};

// Samples of the trace inside the window, at least two
Trace restrict_to(const Trace& trace, const Window& window);

// Linear interpolation, holding the end values outside the trace
double value_at(const Trace& trace, double time);

// Columns of an ngspice wrdata file, written with wr_singlescale and wr_vecnames.
class Waveform {
public:
    Waveform(std::string source, std::vector<std::string> names, std::vector<std::vector<double>> columns);

    const std::string& source() const { return source_; }
    const std::vector<std::string>& names() const { return names_; }
    std::size_t rows() const { return columns_.front().size(); }

    // Signal chosen by its exact header name, against the first column.
    Trace trace(const std::string& name) const;

private:
    std::string source_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

Waveform read_waveform(const std::string& path);
Waveform parse_waveform(std::istream& input, const std::string& source);

// Strict number parsing shared by the readers and the tool.

}  // namespace nepmeasure
