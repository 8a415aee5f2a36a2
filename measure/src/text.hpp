#pragma once

#include "nepmeasure/error.hpp"
#include "nepmeasure/number.hpp"

#include <cmath>
#include <cstdio>
#include <istream>
#include <string>
#include <vector>

namespace nepmeasure {

inline bool is_blank(char character)
{
    return character == ' ' || character == '\t' || character == '\r' || character == '\n' || character == '\v'
           || character == '\f';
}

inline std::vector<std::string> split_fields(const std::string& line)
{
    std::vector<std::string> fields;
    std::size_t i = 0;
    while (i < line.size()) {
        while (i < line.size() && is_blank(line[i]))
            ++i;
        const std::size_t begin = i;
        while (i < line.size() && !is_blank(line[i]))
            ++i;
        if (i > begin)
            fields.push_back(line.substr(begin, i - begin));
    }
    return fields;
}

// Times in messages are given in ns.
inline std::string format_seconds(double seconds)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g ns", seconds * 1e9);
    return text;
}

inline std::string format_number(double number)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", number);
    return text;
}

// RECORDS
// One line of a text table: its place for messages, its fields and their numbers.
struct Record {
    std::string where;
    std::vector<std::string> fields;
    std::vector<double> numbers;
};

// Calls visit on every record of width numbers, skipping blank lines and comments after '#'.
template <typename Visit>
void for_each_record(std::istream& input, const std::string& source, std::size_t width, const std::string& layout,
                     Visit visit)
{
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        Record record{source + ":" + std::to_string(line_number) + ": ", split_fields(line.substr(0, line.find('#'))), {}};
        if (record.fields.empty())
            continue;
        if (record.fields.size() != width)
            throw MeasureError(record.where + "expected " + std::to_string(width) + " fields (" + layout + "), found "
                               + std::to_string(record.fields.size()));
        record.numbers.resize(width);
        for (std::size_t i = 0; i < width; ++i) {
            if (!parse_number(record.fields[i], record.numbers[i]))
                throw MeasureError(record.where + "field " + std::to_string(i + 1) + " ('" + record.fields[i]
                                   + "') is not a finite number");
        }
        visit(record);
    }
    if (input.bad())
        throw MeasureError(source + ": read error after line " + std::to_string(line_number));
}

}  // namespace nepmeasure
