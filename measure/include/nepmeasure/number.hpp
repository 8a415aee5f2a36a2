#pragma once

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstddef>
#include <string>
#include <system_error>
#include <vector>

namespace nepmeasure {

// A whole field as one finite number, with an optional leading '+'.
inline bool parse_number(const std::string& text, double& number)
{
    const char* first = text.data();
    const char* last = text.data() + text.size();
    if (first != last && *first == '+')
        ++first;
    const auto result = std::from_chars(first, last, number);
    return result.ec == std::errc() && result.ptr == last && first != last && std::isfinite(number);
}

// Index k of the segment [points[k], points[k + 1]] that holds x, the end segments taken beyond the ends.
inline std::size_t segment_of(const std::vector<double>& points, double x)
{
    const auto after = std::upper_bound(points.begin(), points.end(), x);
    const auto k = static_cast<std::size_t>(after - points.begin());
    return std::clamp<std::size_t>(k, 1, points.size() - 1) - 1;
}

inline double interpolate(double x0, double y0, double x1, double y1, double x)
{
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
}

}  // namespace nepmeasure
