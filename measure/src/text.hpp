#pragma once

#include <cmath>
#include <cstdio>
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

}  // namespace nepmeasure
