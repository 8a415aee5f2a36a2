#include "arguments.hpp"

#include "nepmeasure/error.hpp"
#include "nepmeasure/waveform.hpp"

#include <cmath>

namespace nepmeasure {

Arguments::Arguments(const std::string& command, const std::vector<std::string>& words,
                     const std::set<std::string>& value_options, const std::set<std::string>& flag_options)
    : command_(command)
{
    for (std::size_t i = 0; i < words.size(); ++i) {
        const std::string& word = words[i];
        if (word.rfind("--", 0) != 0) {
            if (!file_.empty())
                throw MeasureError(command_ + ": unexpected argument '" + word + "' after the file " + file_);
            file_ = word;
        } else if (value_options.count(word)) {
            if (i + 1 == words.size())
                throw MeasureError(command_ + ": option " + word + " needs a value");
            if (values_.count(word))
                throw MeasureError(command_ + ": option " + word + " is given twice");
            values_[word] = words[++i];
        } else if (flag_options.count(word)) {
            flags_.insert(word);
        } else {
            throw MeasureError(command_ + ": unknown option " + word);
        }
    }
    if (file_.empty())
        throw MeasureError(command_ + ": no input file given");
}

bool Arguments::given(const std::string& option) const
{
    return values_.count(option) != 0;
}

bool Arguments::flag(const std::string& option) const
{
    return flags_.count(option) != 0;
}

std::string Arguments::text(const std::string& option) const
{
    const auto found = values_.find(option);
    if (found == values_.end())
        throw MeasureError(command_ + ": option " + option + " is required");
    return found->second;
}

std::string Arguments::text(const std::string& option, const std::string& fallback) const
{
    return given(option) ? text(option) : fallback;
}

double Arguments::number(const std::string& option) const
{
    const std::string value = text(option);
    double result = 0.0;
    if (!parse_number(value, result))
        throw MeasureError(command_ + ": option " + option + " needs a number, not '" + value + "'");
    return result;
}

double Arguments::number(const std::string& option, double fallback) const
{
    return given(option) ? number(option) : fallback;
}

std::size_t Arguments::count(const std::string& option, std::size_t fallback) const
{
    if (!given(option))
        return fallback;
    const double value = number(option);
    if (value < 1 || value != std::floor(value) || value > 1e9)
        throw MeasureError(command_ + ": option " + option + " needs a whole number of at least 1, not '"
                           + text(option) + "'");
    return static_cast<std::size_t>(value);
}

std::vector<std::string> Arguments::list(const std::string& option) const
{
    const std::string value = text(option);
    std::vector<std::string> items;
    std::size_t begin = 0;
    while (true) {
        const std::size_t comma = value.find(',', begin);
        items.push_back(value.substr(begin, comma - begin));
        if (items.back().empty())
            throw MeasureError(command_ + ": option " + option + " has an empty item in '" + value + "'");
        if (comma == std::string::npos)
            return items;
        begin = comma + 1;
    }
}

std::vector<double> Arguments::numbers(const std::string& option, const std::vector<double>& fallback) const
{
    if (!given(option))
        return fallback;
    std::vector<double> result;
    for (const std::string& item : list(option)) {
        double value = 0.0;
        if (!parse_number(item, value))
            throw MeasureError(command_ + ": option " + option + " needs numbers, not '" + item + "'");
        result.push_back(value);
    }
    return result;
}

}  // namespace nepmeasure
