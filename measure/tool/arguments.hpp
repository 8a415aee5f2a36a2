#pragma once

#include <cstddef>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace nepmeasure {

// Options of one subcommand: one file, "--name value" pairs and bare flags.
class Arguments {
public:
    Arguments(const std::string& command, const std::vector<std::string>& words,
              const std::set<std::string>& value_options, const std::set<std::string>& flag_options = {});

    const std::string& file() const { return file_; }
    bool given(const std::string& option) const;
    bool flag(const std::string& option) const;

    std::string text(const std::string& option) const;
    std::string text(const std::string& option, const std::string& fallback) const;
    double number(const std::string& option) const;
    double number(const std::string& option, double fallback) const;
    std::size_t count(const std::string& option, std::size_t fallback) const;
    std::vector<std::string> list(const std::string& option) const;
    std::vector<double> numbers(const std::string& option, const std::vector<double>& fallback) const;

private:
    std::string command_;
    std::string file_;
    std::map<std::string, std::string> values_;
    std::set<std::string> flags_;
};

}  // namespace nepmeasure
