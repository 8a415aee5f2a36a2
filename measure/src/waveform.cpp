#include "nepmeasure/waveform.hpp"

#include "nepmeasure/error.hpp"
#include "text.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iterator>
#include <sstream>
#include <utility>

namespace nepmeasure {

Trace restrict_to(const Trace& trace, const Window& window)
{
    Trace inside;
    inside.name = trace.name;
    for (std::size_t i = 0; i < trace.time.size(); ++i) {
        if (trace.time[i] >= window.from && trace.time[i] <= window.to) {
            inside.time.push_back(trace.time[i]);
            inside.value.push_back(trace.value[i]);
        }
    }
    if (inside.time.size() < 2) {
        std::string bounds;
        if (std::isfinite(window.from))
            bounds += " from " + format_seconds(window.from);
        if (std::isfinite(window.to))
            bounds += " to " + format_seconds(window.to);
        throw MeasureError("fewer than two samples of " + trace.name + " lie in the window" + bounds);
    }
    return inside;
}

double value_at(const Trace& trace, double time)
{
    if (time <= trace.start())
        return trace.value.front();
    if (time >= trace.end())
        return trace.value.back();

    const auto after = std::upper_bound(trace.time.begin(), trace.time.end(), time);
    const std::size_t i = static_cast<std::size_t>(after - trace.time.begin());
    const double fraction = (time - trace.time[i - 1]) / (trace.time[i] - trace.time[i - 1]);
    return trace.value[i - 1] + fraction * (trace.value[i] - trace.value[i - 1]);
}

Waveform::Waveform(std::string source, std::vector<std::string> names, std::vector<std::vector<double>> columns)
    : source_(std::move(source)), names_(std::move(names)), columns_(std::move(columns))
{
}

Trace Waveform::trace(const std::string& name) const
{
    const auto count = std::count(names_.begin(), names_.end(), name);
    if (count == 0) {
        std::string known;
        for (const auto& header_name : names_)
            known += (known.empty() ? "" : " ") + header_name;
        throw MeasureError(source_ + ": no signal named '" + name + "' (the header holds " + known + ")");
    }
    if (count > 1)
        throw MeasureError(source_ + ": signal '" + name + "' appears more than once in the header");

    const auto column = static_cast<std::size_t>(std::find(names_.begin(), names_.end(), name) - names_.begin());
    return Trace{name, columns_.front(), columns_[column]};
}

Waveform read_waveform(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open the file");
    return parse_waveform(file, path);
}

Waveform parse_waveform(std::istream& input, const std::string& source)
{
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;
    std::string line;
    std::size_t line_number = 0;

    while (std::getline(input, line)) {
        ++line_number;
        const std::vector<std::string> fields = split_fields(line);
        if (fields.empty() || fields.front().front() == '#')
            continue;
        const std::string where = source + ":" + std::to_string(line_number) + ": ";

        // HEADER
        if (names.empty()) {
            double number = 0.0;
            if (std::all_of(fields.begin(), fields.end(), [&](const std::string& field) { return parse_number(field, number); }))
                throw MeasureError(where + "the header holds numbers, not vector names (write with set wr_vecnames)");
            if (fields.size() < 2)
                throw MeasureError(where + "the header names no signal after the scale");
            names = fields;
            columns.assign(names.size(), {});
            continue;
        }

        // ROW
        if (fields.size() != names.size())
            throw MeasureError(where + "the row has " + std::to_string(fields.size())
                               + (fields.size() == 1 ? " field" : " fields") + ", the header has "
                               + std::to_string(names.size()));
        for (std::size_t column = 0; column < fields.size(); ++column) {
            double number = 0.0;
            if (!parse_number(fields[column], number))
                throw MeasureError(where + "field " + std::to_string(column + 1) + " ('" + fields[column]
                                   + "') is not a finite number");
            columns[column].push_back(number);
        }

        const std::vector<double>& time = columns.front();
        if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
            throw MeasureError(where + "time " + format_seconds(time.back()) + " does not increase on the row before ("
                               + format_seconds(time[time.size() - 2]) + ")");
    }

    if (input.bad())
        throw MeasureError(source + ": read error after line " + std::to_string(line_number));
    if (names.empty())
        throw MeasureError(source + ": no header line");
    if (columns.front().size() < 2)
        throw MeasureError(source + ": fewer than two data rows");
    return Waveform(source, std::move(names), std::move(columns));
}

}  // namespace nepmeasure
