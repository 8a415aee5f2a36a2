#include "drift.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace nepmodel {

// TUNING AGAINST TEMPERATURE

void TemperatureTuning::add(double temperature, const TuningTable& table, const std::string& source)
{
    if (!temperatures_.empty()) {
        for (std::size_t band = 0; band < band_count; ++band) {
            if (table[band].control != tables_.front()[band].control)
                throw ModelError(source + ": band " + std::to_string(band)
                                 + " has other control voltages than the first table");
        }
    }
    const auto place = std::lower_bound(temperatures_.begin(), temperatures_.end(), temperature);
    if (place != temperatures_.end() && *place == temperature)
        throw ModelError(source + ": a second table at " + std::to_string(temperature) + " C");
    const auto index = place - temperatures_.begin();
    temperatures_.insert(place, temperature);
    tables_.insert(tables_.begin() + index, table);
}

TuningTable TemperatureTuning::at(double temperature) const
{
    if (temperatures_.size() < 2)
        throw ModelError("the drift needs tuning tables at two temperatures at least");
    if (temperature < lowest() || temperature > highest())
        throw ModelError("no tuning table reaches " + std::to_string(temperature) + " C");
    std::size_t i = 0;
    while (i + 2 < temperatures_.size() && temperature > temperatures_[i + 1])
        ++i;
    const double share = (temperature - temperatures_[i]) / (temperatures_[i + 1] - temperatures_[i]);
    TuningTable table = tables_[i];
    for (std::size_t band = 0; band < band_count; ++band) {
        const std::vector<double>& upper = tables_[i + 1][band].frequency;
        std::vector<double>& frequency = table[band].frequency;
        for (std::size_t k = 0; k < frequency.size(); ++k)
            frequency[k] += share * (upper[k] - frequency[k]);
    }
    return table;
}

TemperatureTuning read_temperature_tuning(const std::string& list)
{
    std::ifstream file(list);
    if (!file)
        throw ModelError(list + ": cannot open the file");
    TemperatureTuning tuning;
    unsigned tables = 0;
    unsigned line_number = 0;
    for (std::string line; std::getline(file, line);) {
        ++line_number;
        const std::string data = line.substr(0, line.find('#'));
        std::istringstream fields(data);
        double temperature = 0;
        std::string path;
        if (!(fields >> temperature)) {
            if (data.find_first_not_of(" \t\r") == std::string::npos)
                continue;
            throw ModelError(list + ":" + std::to_string(line_number) + ": a temperature and a path are needed");
        }
        std::string extra;
        if (!(fields >> path) || (fields >> extra))
            throw ModelError(list + ":" + std::to_string(line_number) + ": a temperature and a path are needed");
        tuning.add(temperature, read_tuning_file(path), path);
        ++tables;
    }
    if (tables < 2)
        throw ModelError(list + ": the drift needs tuning tables at two temperatures at least");
    return tuning;
}

// TEMPERATURE RAMP

TemperatureRamp::TemperatureRamp(const std::vector<double>& turning_points, double rate)
    : turning_points_(turning_points), rate_(rate)
{
    if (turning_points_.size() < 2)
        throw ModelError("the ramp needs two temperatures at least");
    if (!(rate_ > 0))
        throw ModelError("the ramp's rate must be positive");
    starts_.push_back(0);
    for (std::size_t k = 0; k + 1 < turning_points_.size(); ++k)
        starts_.push_back(starts_.back() + std::abs(turning_points_[k + 1] - turning_points_[k]) / rate_);
}

double TemperatureRamp::temperature(double t) const
{
    if (t <= 0)
        return turning_points_.front();
    for (std::size_t k = 0; k + 1 < turning_points_.size(); ++k) {
        if (t <= starts_[k + 1]) {
            const double direction = turning_points_[k + 1] >= turning_points_[k] ? 1 : -1;
            return turning_points_[k] + direction * rate_ * (t - starts_[k]);
        }
    }
    return turning_points_.back();
}

// DRIFT WITH THE BAND HELD

Drift drift(const Parameters& parameters, const TemperatureTuning& tuning, const TemperatureRamp& ramp, unsigned n,
            unsigned trace_cycles, const TuningTable* start_table)
{
    constexpr double start_limit = 60e-6;   // as the model's cold start
    Parameters start = parameters;
    start.tuning = start_table ? *start_table : tuning.at(ramp.start());

    // Cold start at the first temperature
    Loop loop(start);
    loop.run_until(reset_release);
    loop.set_reset(false);
    loop.run_cycles(first_write);
    if (n != 8)
        loop.write_register(0, n - 5);
    Drift result;
    while (loop.time() < reset_release + start_limit && !loop.lock() && !loop.cal_fail())
        loop.run_cycles(1);
    result.band = loop.band();
    result.cal_fail = loop.cal_fail();
    if (!loop.lock())
        return result;
    result.started = true;
    result.lock_time = loop.time() - reset_release;
    const TuningCurve& held = start.tuning[result.band];
    result.window_low = held.control.front();
    result.window_high = held.control.back();

    // Supply change
    // A start at another supply is held for 10 us, past the logic's judgement of lock, and the supply then
    // moves to the ramp's over 100 us at the first temperature, the tuning blended linearly between the two
    // tables. A step in one cycle would move the ring by several percent at once.
    if (start_table) {
        constexpr std::uint64_t held_cycles = 1000;
        constexpr std::uint64_t supply_cycles = 10000;
        loop.run_cycles(held_cycles);
        const TuningTable& to = tuning.at(ramp.start());
        for (std::uint64_t cycle = 1; cycle <= supply_cycles; ++cycle) {
            TuningTable table = *start_table;
            const double share = double(cycle) / supply_cycles;
            for (std::size_t band = 0; band < band_count; ++band) {
                if (table[band].control != to[band].control)
                    throw ModelError("the start table has other control voltages than the ramp's tables in band "
                                     + std::to_string(band));
                for (std::size_t k = 0; k < table[band].frequency.size(); ++k)
                    table[band].frequency[k] += share * (to[band].frequency[k] - table[band].frequency[k]);
            }
            loop.set_tuning(table);
            loop.run_cycles(1);
            result.vctrl_low = std::min(result.vctrl_low, loop.vctrl());
            result.vctrl_high = std::max(result.vctrl_high, loop.vctrl());
            if (!loop.lock())
                ++result.unlocked_cycles;
            result.cal_fail = result.cal_fail || loop.cal_fail();
            result.hold = result.hold || loop.hold();
        }
    }

    // Ramp, the tuning moved every reference cycle
    const double ramp_start = loop.time();
    const auto cycles = static_cast<std::uint64_t>(std::ceil(ramp.duration() / reference_period));
    for (std::uint64_t cycle = 0; cycle <= cycles; ++cycle) {
        const double t = loop.time() - ramp_start;
        const double temperature = ramp.temperature(t);
        loop.set_tuning(tuning.at(temperature));
        loop.run_cycles(1);
        result.vctrl_low = std::min(result.vctrl_low, loop.vctrl());
        result.vctrl_high = std::max(result.vctrl_high, loop.vctrl());
        if (!loop.lock())
            ++result.unlocked_cycles;
        if (loop.band() != result.band)
            ++result.other_band_cycles;
        result.cal_fail = result.cal_fail || loop.cal_fail();
        result.hold = result.hold || loop.hold();
        if (trace_cycles > 0 && cycle % trace_cycles == 0)
            result.trace.push_back({t, temperature, loop.vctrl(), loop.frequency(), loop.lock(), loop.band()});
    }
    return result;
}

}  // namespace nepmodel
