#include "parameters.hpp"

#include "nepmeasure/number.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace nepmodel {

using nepmeasure::interpolate;
using nepmeasure::parse_number;
using nepmeasure::segment_of;

namespace {

struct KeyFormat {
    std::size_t numbers;
    bool repeats;
};

const std::map<std::string, KeyFormat> key_formats = {
    {"vdd_v", {1, false}},         {"temp_c", {1, false}},          {"tuning", {3, true}},
    {"pump_ua", {3, true}},        {"pfd_reset_ps", {1, false}},    {"pfd_delay_ps", {1, false}},
    {"filter", {3, false}},        {"vpreset_v", {1, false}},       {"vpreset_high_v", {1, false}},
    {"vpreset_low_v", {1, false}},
    {"divider_delay_ps", {1, false}}, {"coupling", {2, true}},      {"ring_noise", {2, true}},
    {"bias_noise", {2, true}},     {"kbias_hz_per_v", {1, false}},  {"pump_noise", {2, true}},
    {"control_tau_ns", {1, false}}, {"ring_noise_point", {4, false}}, {"ring_power", {3, true}},
    {"control_tau_at_n", {4, true}}, {"line_gain_hz_per_v", {2, true}}, {"line_noise", {3, true}},
    {"line_correlation", {4, true}},
};

void require_positive(double value, const std::string& what, const std::string& source)
{
    if (!(value > 0))
        throw ModelError(source + ": " + what + " must be positive");
}

std::string volts(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g V", value);
    return text;
}

// A whole number from low to high, or the message.
unsigned whole_number(double value, unsigned low, unsigned high, const std::string& message)
{
    if (value != std::floor(value) || value < low || value > high)
        throw ModelError(message);
    return static_cast<unsigned>(value);
}

// A line's place in the parameters, growing the list to hold it.
StarvingLine& line_record(Parameters& parameters, double number, const std::string& where)
{
    const std::size_t index = whole_number(number, 1, line_count_most, where + "a line number must be a whole number from 1 to "
                                                                        + std::to_string(line_count_most)) - 1;
    if (parameters.lines.size() <= index)
        parameters.lines.resize(index + 1);
    return parameters.lines[index];
}

void sort_curve(std::vector<CurvePoint>& curve)
{
    std::sort(curve.begin(), curve.end(), [](const CurvePoint& a, const CurvePoint& b) { return a.x < b.x; });
}

}  // namespace

// TUNING

double TuningCurve::frequency_at(double vctrl) const
{
    if (vctrl <= control.front())
        return frequency.front();
    if (vctrl >= control.back())
        return frequency.back();
    const std::size_t k = segment_of(control, vctrl);
    return interpolate(control[k], frequency[k], control[k + 1], frequency[k + 1], vctrl);
}

double TuningCurve::segment_slope(double vctrl) const
{
    if (vctrl < control.front() || vctrl > control.back())
        return 0;
    const std::size_t k = segment_of(control, vctrl);
    return (frequency[k + 1] - frequency[k]) / (control[k + 1] - control[k]);
}

double TuningCurve::gain_at(double vctrl) const
{
    const std::size_t last = control.size() - 1;
    const auto point_gain = [&](std::size_t k) {
        const std::size_t below = k == 0 ? 0 : k - 1;
        const std::size_t above = k == last ? last : k + 1;
        return (frequency[above] - frequency[below]) / (control[above] - control[below]);
    };
    const double clamped = std::clamp(vctrl, control.front(), control.back());
    const std::size_t k = segment_of(control, clamped);
    return interpolate(control[k], point_gain(k), control[k + 1], point_gain(k + 1), clamped);
}

double PowerCurve::power_at(double vctrl) const
{
    if (vctrl <= control.front())
        return power.front();
    if (vctrl >= control.back())
        return power.back();
    const std::size_t k = segment_of(control, vctrl);
    return interpolate(control[k], power[k], control[k + 1], power[k + 1], vctrl);
}

// PUMP

PumpPoint Parameters::pump_at(double code) const
{
    if (pump.empty())
        throw ModelError("no pump_ua records");
    if (code <= pump.front().code) {
        const double scale = code / pump.front().code;
        return {code, pump.front().up * scale, pump.front().down * scale};
    }
    if (code >= pump.back().code) {
        const double scale = code / pump.back().code;
        return {code, pump.back().up * scale, pump.back().down * scale};
    }
    std::size_t k = 0;
    while (pump[k + 1].code < code)
        ++k;
    const PumpPoint& a = pump[k];
    const PumpPoint& b = pump[k + 1];
    return {code, interpolate(a.code, a.up, b.code, b.up, code), interpolate(a.code, a.down, b.code, b.down, code)};
}

double Parameters::control_lag(unsigned n) const
{
    if (n >= lag_n_lowest && n <= lag_n_highest && lag_at_n[n - lag_n_lowest].given)
        return lag_at_n[n - lag_n_lowest].tau;
    return control_tau;
}

// READING

void parse_parameters(std::istream& input, const std::string& source, Parameters& parameters)
{
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        std::istringstream words(line.substr(0, line.find('#')));
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;
        const std::string where = source + ":" + std::to_string(line_number) + ": ";
        const std::string& key = fields[0];

        if (key == "corner") {
            if (fields.size() != 2)
                throw ModelError(where + "corner takes one name");
            if (parameters.keys.count(key))
                throw ModelError(where + "corner is given twice");
            parameters.corner = fields[1];
            parameters.keys.insert(key);
            continue;
        }

        const auto format = key_formats.find(key);
        if (format == key_formats.end())
            throw ModelError(where + "unknown key '" + key + "'");
        if (fields.size() != format->second.numbers + 1)
            throw ModelError(where + key + " takes " + std::to_string(format->second.numbers) + " numbers, found "
                             + std::to_string(fields.size() - 1));
        if (!format->second.repeats && parameters.keys.count(key))
            throw ModelError(where + key + " is given twice");
        std::vector<double> numbers(fields.size() - 1);
        for (std::size_t i = 1; i < fields.size(); ++i) {
            if (!parse_number(fields[i], numbers[i - 1]))
                throw ModelError(where + "'" + fields[i] + "' is not a finite number");
        }
        parameters.keys.insert(key);

        if (key == "vdd_v") {
            parameters.vdd = numbers[0];
            require_positive(parameters.vdd, where + "vdd_v", source);
        } else if (key == "temp_c") {
            parameters.temperature = numbers[0];
        } else if (key == "tuning") {
            const double band = numbers[0];
            if (band != std::floor(band) || band < 0 || band >= static_cast<double>(band_count))
                throw ModelError(where + "the band must be a whole number from 0 to 7");
            if (!(numbers[2] > 0))
                throw ModelError(where + "band " + fields[1] + " has no oscillation at " + fields[2] + " V");
            TuningCurve& curve = parameters.tuning[static_cast<std::size_t>(band)];
            curve.control.push_back(numbers[1]);
            curve.frequency.push_back(numbers[2] * 1e6);
        } else if (key == "pump_ua") {
            if (!(numbers[0] > 0) || !(numbers[1] > 0) || !(numbers[2] > 0))
                throw ModelError(where + "pump code and currents must be positive");
            parameters.pump.push_back({numbers[0], numbers[1] * 1e-6, numbers[2] * 1e-6});
        } else if (key == "pfd_reset_ps") {
            parameters.pfd_reset = numbers[0] * 1e-12;
            require_positive(parameters.pfd_reset, where + "pfd_reset_ps", source);
        } else if (key == "pfd_delay_ps") {
            parameters.pfd_delay = numbers[0] * 1e-12;
        } else if (key == "filter") {
            parameters.resistance = numbers[0];
            parameters.c1 = numbers[1];
            parameters.c2 = numbers[2];
            if (!(numbers[0] > 0) || !(numbers[1] > 0) || !(numbers[2] > 0))
                throw ModelError(where + "filter values must be positive");
        } else if (key == "vpreset_v") {
            parameters.vpreset = numbers[0];
            require_positive(parameters.vpreset, where + "vpreset_v", source);
        } else if (key == "vpreset_high_v") {
            parameters.vpreset_high = numbers[0];
            require_positive(parameters.vpreset_high, where + "vpreset_high_v", source);
        } else if (key == "vpreset_low_v") {
            parameters.vpreset_low = numbers[0];
            require_positive(parameters.vpreset_low, where + "vpreset_low_v", source);
        } else if (key == "divider_delay_ps") {
            parameters.divider_delay = numbers[0] * 1e-12;
            if (parameters.divider_delay < 0)
                throw ModelError(where + "divider_delay_ps must not be negative");
        } else if (key == "control_tau_ns") {
            parameters.control_tau = numbers[0] * 1e-9;
            if (parameters.control_tau < 0)
                throw ModelError(where + "control_tau_ns must not be negative");
        } else if (key == "control_tau_at_n") {
            const unsigned n = whole_number(numbers[0], lag_n_lowest, lag_n_highest,
                                            where + "the N of control_tau_at_n must be a whole number from 5 to 8");
            LagPoint& lag = parameters.lag_at_n[n - lag_n_lowest];
            if (lag.given)
                throw ModelError(where + "control_tau_at_n is given twice for N = " + std::to_string(n));
            lag.band = whole_number(numbers[1], 0, band_count - 1, where + "the band must be a whole number from 0 to 7");
            lag.vctrl = numbers[2];
            lag.tau = numbers[3] * 1e-9;
            if (lag.tau < 0)
                throw ModelError(where + "control_tau_at_n must not be negative");
            lag.given = true;
        } else if (key == "line_gain_hz_per_v") {
            StarvingLine& record = line_record(parameters, numbers[0], where);
            if (record.has_gain)
                throw ModelError(where + "line_gain_hz_per_v is given twice for line " + fields[1]);
            record.gain = numbers[1];
            record.has_gain = true;
        } else if (key == "line_noise") {
            StarvingLine& record = line_record(parameters, numbers[0], where);
            require_positive(numbers[1], where + "line_noise frequency", source);
            require_positive(numbers[2], where + "line_noise density", source);
            record.noise.push_back({numbers[1], numbers[2]});
        } else if (key == "line_correlation") {
            line_record(parameters, numbers[0], where);
            line_record(parameters, numbers[1], where);
            if (!(numbers[0] < numbers[1]))
                throw ModelError(where + "line_correlation takes the lower line number first");
            require_positive(numbers[2], where + "line_correlation frequency", source);
            if (!(std::abs(numbers[3]) <= 1))
                throw ModelError(where + "a correlation must lie from -1 to 1");
            const std::size_t first = static_cast<std::size_t>(numbers[0]) - 1;
            const std::size_t second = static_cast<std::size_t>(numbers[1]) - 1;
            auto pair = std::find_if(parameters.line_correlations.begin(), parameters.line_correlations.end(),
                                     [&](const LineCorrelation& c) { return c.first == first && c.second == second; });
            if (pair == parameters.line_correlations.end()) {
                parameters.line_correlations.push_back({first, second, {}});
                pair = parameters.line_correlations.end() - 1;
            }
            pair->coefficient.push_back({numbers[2], numbers[3]});
        } else if (key == "coupling") {
            parameters.coupling.push_back({numbers[0], numbers[1] * 1e-12});
        } else if (key == "ring_noise") {
            require_positive(numbers[0], where + "ring_noise offset", source);
            parameters.ring_noise.push_back({numbers[0], numbers[1]});
        } else if (key == "ring_noise_point") {
            require_positive(numbers[2], where + "ring_noise_point frequency", source);
            require_positive(numbers[3], where + "ring_noise_point power", source);
            parameters.ring_noise_point = {numbers[2] * 1e6, numbers[3] * 1e-3};
        } else if (key == "ring_power") {
            const double band = numbers[0];
            if (band != std::floor(band) || band < 0 || band >= static_cast<double>(band_count))
                throw ModelError(where + "the band must be a whole number from 0 to 7");
            require_positive(numbers[2], where + "ring_power", source);
            PowerCurve& curve = parameters.ring_power[static_cast<std::size_t>(band)];
            curve.control.push_back(numbers[1]);
            curve.power.push_back(numbers[2] * 1e-3);
        } else if (key == "bias_noise") {
            require_positive(numbers[0], where + "bias_noise frequency", source);
            require_positive(numbers[1], where + "bias_noise density", source);
            parameters.bias_noise.push_back({numbers[0], numbers[1]});
        } else if (key == "kbias_hz_per_v") {
            parameters.kbias = std::abs(numbers[0]);
        } else if (key == "pump_noise") {
            require_positive(numbers[0], where + "pump_noise frequency", source);
            require_positive(numbers[1], where + "pump_noise density", source);
            parameters.pump_noise.push_back({numbers[0], numbers[1]});
        }
    }
    if (input.bad())
        throw ModelError(source + ": read error after line " + std::to_string(line_number));
}

namespace {

// Tables in order of control voltage, codes and offsets.
void order_tables(Parameters& parameters, const std::string& source)
{
    for (std::size_t band = 0; band < band_count; ++band) {
        TuningCurve& curve = parameters.tuning[band];
        std::vector<std::size_t> order(curve.control.size());
        for (std::size_t i = 0; i < order.size(); ++i)
            order[i] = i;
        std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return curve.control[a] < curve.control[b]; });
        TuningCurve sorted;
        for (std::size_t i : order) {
            if (!sorted.control.empty() && sorted.control.back() == curve.control[i])
                throw ModelError(source + ": band " + std::to_string(band) + " lists " + volts(curve.control[i]) + " twice");
            sorted.control.push_back(curve.control[i]);
            sorted.frequency.push_back(curve.frequency[i]);
        }
        curve = sorted;
        if (curve.control.size() == 1)
            throw ModelError(source + ": band " + std::to_string(band) + " has one tuning point, two are needed");
    }
    for (std::size_t band = 0; band < band_count; ++band) {
        PowerCurve& curve = parameters.ring_power[band];
        std::vector<std::size_t> order(curve.control.size());
        for (std::size_t i = 0; i < order.size(); ++i)
            order[i] = i;
        std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return curve.control[a] < curve.control[b]; });
        PowerCurve sorted;
        for (std::size_t i : order) {
            if (!sorted.control.empty() && sorted.control.back() == curve.control[i])
                throw ModelError(source + ": the ring's power in band " + std::to_string(band) + " lists "
                                 + volts(curve.control[i]) + " twice");
            sorted.control.push_back(curve.control[i]);
            sorted.power.push_back(curve.power[i]);
        }
        curve = sorted;
    }
    std::sort(parameters.pump.begin(), parameters.pump.end(),
              [](const PumpPoint& a, const PumpPoint& b) { return a.code < b.code; });
    sort_curve(parameters.coupling);
    sort_curve(parameters.ring_noise);
    sort_curve(parameters.bias_noise);
    sort_curve(parameters.pump_noise);
    for (StarvingLine& line : parameters.lines)
        sort_curve(line.noise);
    for (LineCorrelation& pair : parameters.line_correlations)
        sort_curve(pair.coefficient);
}

}  // namespace

Parameters read_parameters(const std::vector<std::string>& paths)
{
    Parameters parameters;
    for (const std::string& path : paths) {
        std::ifstream file(path);
        if (!file)
            throw ModelError(path + ": cannot open the file");
        parse_parameters(file, path, parameters);
    }
    order_tables(parameters, paths.empty() ? std::string("parameters") : paths.back());
    return parameters;
}

TuningTable read_tuning_file(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError(path + ": cannot open the file");
    std::ostringstream records;
    for (std::string line; std::getline(file, line);) {
        const std::string data = line.substr(0, line.find('#'));
        records << (data.find_first_not_of(" \t\r") == std::string::npos ? std::string() : "tuning " + data) << '\n';
    }
    std::istringstream input(records.str());
    Parameters parameters;
    parse_parameters(input, path, parameters);
    order_tables(parameters, path);
    for (std::size_t band = 0; band < band_count; ++band) {
        if (parameters.tuning[band].control.empty())
            throw ModelError(path + ": band " + std::to_string(band) + " has no tuning points");
    }
    return parameters.tuning;
}

void require_loop_keys(const Parameters& parameters, const std::string& source)
{
    for (const char* key : {"corner", "vdd_v", "temp_c", "tuning", "pump_ua", "pfd_reset_ps", "pfd_delay_ps", "filter",
                            "vpreset_v"}) {
        if (!parameters.keys.count(key))
            throw ModelError(source + ": no " + key + " record");
    }
    // Files written before the gain calibration lack the second preset level.
    if (!parameters.keys.count("vpreset_high_v"))
        throw ModelError(source + ": no vpreset_high_v record, the preset level with preset_high set that the gain "
                         "calibration needs; the file predates it and must be written again by the model bench");
    if (!(parameters.vpreset_high > parameters.vpreset))
        throw ModelError(source + ": vpreset_high_v " + volts(parameters.vpreset_high) + " must lie above vpreset_v "
                         + volts(parameters.vpreset));
    // Files written before the gain count on the lock point's side lack the lower level.
    if (!parameters.keys.count("vpreset_low_v"))
        throw ModelError(source + ": no vpreset_low_v record, the preset level with preset_low set that the gain "
                         "calibration needs; the file predates it and must be written again by its bench");
    if (!(parameters.vpreset_low < parameters.vpreset))
        throw ModelError(source + ": vpreset_low_v " + volts(parameters.vpreset_low) + " must lie below vpreset_v "
                         + volts(parameters.vpreset));
}

void require_noise_keys(const Parameters& parameters, const std::string& source)
{
    require_loop_keys(parameters, source);
    for (const char* key : {"divider_delay_ps", "ring_noise", "ring_noise_point", "ring_power", "bias_noise",
                            "kbias_hz_per_v", "pump_noise"}) {
        if (!parameters.keys.count(key))
            throw ModelError(source + ": no " + key + " record");
    }
    for (std::size_t band = 0; band < band_count; ++band) {
        const TuningCurve& curve = parameters.tuning[band];
        if (curve.control.size() < 5)
            throw ModelError(source + ": band " + std::to_string(band) + " has " + std::to_string(curve.control.size())
                             + " tuning points, five are needed");
        if (curve.control.front() > 0.45 + 1e-9 || curve.control.back() < 1.25 - 1e-9)
            throw ModelError(source + ": band " + std::to_string(band) + " is tabulated from " + volts(curve.control.front())
                             + " to " + volts(curve.control.back()) + ", short of the window from 0.45 to 1.25 V");
        const PowerCurve& power = parameters.ring_power[band];
        if (power.control.size() < 2 || power.control.front() > curve.control.front() + 1e-9
            || power.control.back() < curve.control.back() - 1e-9)
            throw ModelError(source + ": band " + std::to_string(band) + " lacks the ring's power over its tuning");
    }
    for (unsigned n = lag_n_lowest; n <= lag_n_highest; ++n) {
        if (!parameters.lag_at_n[n - lag_n_lowest].given)
            throw ModelError(source + ": no control_tau_at_n record for N = " + std::to_string(n));
    }
    if (parameters.lines.empty())
        throw ModelError(source + ": no line_gain_hz_per_v or line_noise record, the ring's starving lines");
    for (std::size_t k = 0; k < parameters.lines.size(); ++k) {
        const StarvingLine& line = parameters.lines[k];
        const std::string name = "line " + std::to_string(k + 1);
        if (!line.has_gain)
            throw ModelError(source + ": " + name + " has no line_gain_hz_per_v record");
        if (line.noise.size() < 2)
            throw ModelError(source + ": " + name + " has " + std::to_string(line.noise.size())
                             + " line_noise points, two are needed");
        for (std::size_t j = k + 1; j < parameters.lines.size(); ++j) {
            const bool found = std::any_of(parameters.line_correlations.begin(), parameters.line_correlations.end(),
                                           [&](const LineCorrelation& c) { return c.first == k && c.second == j; });
            if (!found)
                throw ModelError(source + ": no line_correlation record for lines " + std::to_string(k + 1) + " and "
                                 + std::to_string(j + 1));
        }
    }
    if (parameters.ring_noise.size() < 2)
        throw ModelError(source + ": two ring_noise offsets are needed");
    if (parameters.ring_noise.front().x > 1e6 || parameters.ring_noise.back().x < 1e6)
        throw ModelError(source + ": the ring_noise offsets must span 1 MHz, where the figure of merit is read");
}

// CURVES

double log_interpolate(const std::vector<CurvePoint>& curve, double x)
{
    if (curve.size() == 1)
        return curve.front().y;
    std::size_t k = 0;
    while (k + 2 < curve.size() && curve[k + 1].x < x)
        ++k;
    const CurvePoint& a = curve[k];
    const CurvePoint& b = curve[k + 1];
    const double slope = std::log(b.y / a.y) / std::log(b.x / a.x);
    return a.y * std::exp(slope * std::log(x / a.x));
}

}  // namespace nepmodel
