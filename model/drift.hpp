#pragma once

#include "loop.hpp"
#include "parameters.hpp"

#include <string>
#include <vector>

namespace nepmodel {

// TUNING AGAINST TEMPERATURE
// The ring bench's tables at several temperatures, one supply. Between two tables each point moves
// linearly with temperature,
//   f(b, v, T) = f_i(b, v) + (T - T_i) / (T_(i+1) - T_i) (f_(i+1)(b, v) - f_i(b, v)),
// so every table must hold the same control voltages in every band.
class TemperatureTuning {
public:
    void add(double temperature, const TuningTable& table, const std::string& source);
    TuningTable at(double temperature) const;
    double lowest() const { return temperatures_.front(); }
    double highest() const { return temperatures_.back(); }

private:
    std::vector<double> temperatures_;   // increasing
    std::vector<TuningTable> tables_;
};

// Lines "temperature_c path" of tuning tables, as the ring bench writes them. A table with a point
// where the ring did not oscillate is refused by the reader.
TemperatureTuning read_temperature_tuning(const std::string& list);

// TEMPERATURE RAMP
// The die's temperature runs straight between the turning points at one rate,
//   T(t) = T_k + sign(T_(k+1) - T_k) rate (t - t_k),   t_(k+1) = t_k + |T_(k+1) - T_k| / rate.
class TemperatureRamp {
public:
    TemperatureRamp(const std::vector<double>& turning_points, double rate);
    double temperature(double t) const;
    double duration() const { return starts_.back(); }
    double start() const { return turning_points_.front(); }

private:
    std::vector<double> turning_points_;   // C
    std::vector<double> starts_;           // s, from the start of the ramp to each turning point
    double rate_;                          // C/s
};

// DRIFT WITH THE BAND HELD
struct DriftSample {
    double time;          // s, from the start of the ramp
    double temperature;   // C
    double vctrl;         // V
    double frequency;     // Hz
    bool lock;
    unsigned band;
};

struct Drift {
    bool started = false;        // locked from reset at the ramp's first temperature
    double lock_time = never;    // s after the release of rst_n
    unsigned band = 0;           // chosen in the cold start
    double vctrl_low = never;    // V, over the ramp
    double vctrl_high = -never;
    double window_low = 0;       // V, the held band's tabulated control span
    double window_high = 0;
    unsigned unlocked_cycles = 0;   // reference cycles with lock low during the ramp
    unsigned other_band_cycles = 0;   // reference cycles in another band than the one chosen
    bool cal_fail = false;
    bool hold = false;              // the logic held the loop during the ramp
    std::vector<DriftSample> trace;
};

// Cold start at N at the ramp's first temperature, then the ramp with the tuning at the die's
// temperature, updated every reference cycle. A start table, where given, is the tuning of the cold
// start, taken at another supply than the ramp's tables, and the supply moves to the ramp's before it.
Drift drift(const Parameters& parameters, const TemperatureTuning& tuning, const TemperatureRamp& ramp, unsigned n,
            unsigned trace_cycles, const TuningTable* start_table = nullptr);

}  // namespace nepmodel
