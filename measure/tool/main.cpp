#include "arguments.hpp"

#include "nepmeasure/clock.hpp"
#include "nepmeasure/edges.hpp"
#include "nepmeasure/error.hpp"
#include "nepmeasure/spur.hpp"
#include "nepmeasure/tuning.hpp"
#include "nepmeasure/waveform.hpp"

#include <cmath>
#include <cstdio>
#include <iostream>
#include <string>
#include <vector>

using namespace nepmeasure;

namespace {

const char* const usage =
    "usage:\n"
    "  nepmeasure period FILE --signal S --level V [--hysteresis H] [--from T] [--to T] [--edge rise|fall]\n"
    "  nepmeasure phase FILE --ref R --fb F --level V [--hysteresis H] [--from T] [--last K]\n"
    "  nepmeasure skew FILE --signals A,B,... --level V [--hysteresis H] [--from T] [--cycles K]"
    " [--edge rise|fall|both]\n"
    "  nepmeasure spur FILE --signal S --fref HZ --kv HZ_PER_V [--from T] [--to T]\n"
    "  nepmeasure tuning FILE [--window LOW,HIGH] [--targets MHZ,...] [--preset V] [--allow-dead]\n"
    "Figures go to stdout as 'name = number'; errors go to stderr with exit status 2.\n";

struct Figure {
    std::string name;
    double value;
    int decimals;
};

using Figures = std::vector<Figure>;

// Nothing is printed until every figure is known and finite.
void print_figures(const Figures& figures)
{
    for (const Figure& figure : figures) {
        if (!std::isfinite(figure.value))
            throw MeasureError(figure.name + " is not a finite number");
    }
    for (const Figure& figure : figures) {
        const double value = figure.value == 0 ? 0.0 : figure.value;   // no "-0.0000"
        std::printf("%s = %.*f\n", figure.name.c_str(), figure.decimals, value);
    }
}

// Adds the file name, which library messages lack.
template <typename Measure>
auto measure_in(const std::string& file, Measure measure)
{
    try {
        return measure();
    } catch (const MeasureError& error) {
        throw MeasureError(file + ": " + error.what());
    }
}

// OPTIONS

Threshold threshold_of(const Arguments& arguments, const std::string& command)
{
    const Threshold threshold{arguments.number("--level"), arguments.number("--hysteresis", 0.1)};
    if (threshold.hysteresis < 0)
        throw MeasureError(command + ": option --hysteresis must not be negative");
    return threshold;
}

Window window_of(const Arguments& arguments, const std::string& command)
{
    Window window;
    window.from = arguments.number("--from", window.from);
    window.to = arguments.number("--to", window.to);
    if (!(window.from < window.to))
        throw MeasureError(command + ": option --from must come before --to");
    return window;
}

EdgeSelection selection_of(const Arguments& arguments, const std::string& command, bool allow_both)
{
    const std::string edge = arguments.text("--edge", "rise");
    if (edge == "rise")
        return EdgeSelection::rise;
    if (edge == "fall")
        return EdgeSelection::fall;
    if (edge == "both" && allow_both)
        return EdgeSelection::both;
    throw MeasureError(command + ": option --edge must be " + (allow_both ? "rise, fall or both" : "rise or fall")
                       + ", not '" + edge + "'");
}

// SUBCOMMANDS

Figures period(const std::vector<std::string>& words)
{
    const Arguments arguments("period", words, {"--signal", "--level", "--hysteresis", "--from", "--to", "--edge"});
    const Threshold threshold = threshold_of(arguments, "period");
    const Window window = window_of(arguments, "period");
    const Direction direction =
        selection_of(arguments, "period", false) == EdgeSelection::rise ? Direction::rise : Direction::fall;
    const std::string signal = arguments.text("--signal");

    const Waveform waveform = read_waveform(arguments.file());
    const Trace trace = waveform.trace(signal);
    const PeriodResult result =
        measure_in(arguments.file(), [&] { return measure_period(restrict_to(trace, window), threshold, direction); });

    return {{"period_ps", result.period * 1e12, 4},
            {"frequency_mhz", result.frequency / 1e6, 4},
            {"cycles", static_cast<double>(result.cycles), 0}};
}

Figures phase(const std::vector<std::string>& words)
{
    const Arguments arguments("phase", words, {"--ref", "--fb", "--level", "--hysteresis", "--from", "--last"});
    const Threshold threshold = threshold_of(arguments, "phase");
    const Window window = window_of(arguments, "phase");
    const std::size_t last = arguments.count("--last", 10);
    const std::string reference_name = arguments.text("--ref");
    const std::string feedback_name = arguments.text("--fb");

    const Waveform waveform = read_waveform(arguments.file());
    const Trace reference = waveform.trace(reference_name);
    const Trace feedback = waveform.trace(feedback_name);
    const PhaseResult result = measure_in(arguments.file(), [&] {
        return measure_phase(restrict_to(reference, window), restrict_to(feedback, window), threshold, last);
    });

    return {{"start_error_ps", result.start_error * 1e12, 4},
            {"lock_error_ps", result.lock_error * 1e12, 4},
            {"static_phase_ps", result.static_phase * 1e12, 4},
            {"pairs", static_cast<double>(result.pairs), 0}};
}

Figures skew(const std::vector<std::string>& words)
{
    const Arguments arguments("skew", words, {"--signals", "--level", "--hysteresis", "--from", "--cycles", "--edge"});
    const Threshold threshold = threshold_of(arguments, "skew");
    const Window window = window_of(arguments, "skew");
    const EdgeSelection selection = selection_of(arguments, "skew", true);
    const std::size_t cycles = arguments.count("--cycles", 20);
    const std::vector<std::string> names = arguments.list("--signals");
    if (names.size() < 2)
        throw MeasureError("skew: option --signals needs at least two names");

    const Waveform waveform = read_waveform(arguments.file());
    std::vector<Trace> taps;
    for (const std::string& name : names)
        taps.push_back(waveform.trace(name));
    const SkewResult result = measure_in(arguments.file(), [&] {
        std::vector<Trace> inside;
        for (const Trace& tap : taps)
            inside.push_back(restrict_to(tap, window));
        return measure_skew(inside, threshold, selection, cycles);
    });

    return {{"skew_ps", result.skew * 1e12, 4},
            {"mean_skew_ps", result.mean_skew * 1e12, 4},
            {"cycles", static_cast<double>(result.cycles), 0}};
}

Figures spur(const std::vector<std::string>& words)
{
    const Arguments arguments("spur", words, {"--signal", "--fref", "--kv", "--from", "--to"});
    const Window window = window_of(arguments, "spur");
    const double reference_frequency = arguments.number("--fref");
    const double oscillator_gain = arguments.number("--kv");
    if (!(reference_frequency > 0))
        throw MeasureError("spur: option --fref must be positive");
    if (!(oscillator_gain > 0))
        throw MeasureError("spur: option --kv must be positive");
    const std::string signal = arguments.text("--signal");

    const Waveform waveform = read_waveform(arguments.file());
    const Trace trace = waveform.trace(signal);
    const SpurResult result = measure_in(arguments.file(), [&] {
        return measure_spur(trace, reference_frequency, oscillator_gain, window);
    });

    return {{"ripple_mv", result.ripple * 1e3, 4}, {"spur_dbc", result.spur_dbc, 4}};
}

Figures tuning(const std::vector<std::string>& words)
{
    const Arguments arguments("tuning", words, {"--window", "--targets", "--preset"}, {"--allow-dead"});
    const std::vector<double> bounds = arguments.numbers("--window", {0.45, 1.25});
    if (bounds.size() != 2 || !(bounds[0] < bounds[1]))
        throw MeasureError("tuning: option --window needs two voltages, low then high");
    const ControlWindow window{bounds[0], bounds[1]};
    const double preset = arguments.number("--preset", 0.85);

    // Targets name the figures, so they must be whole megahertz.
    std::vector<double> targets;
    for (double target : arguments.numbers("--targets", {500, 800})) {
        if (!(target >= 1) || target != std::floor(target) || target > 1e6)
            throw MeasureError("tuning: option --targets needs whole numbers of MHz, not '" + arguments.text("--targets")
                               + "'");
        targets.push_back(target * 1e6);
    }

    const TuningTable table = read_tuning_table(arguments.file(), arguments.flag("--allow-dead"));
    const TuningResult result = measure_in(arguments.file(), [&] { return analyse_tuning(table, window, preset, targets); });

    Figures figures{{"fmin_mhz", result.fmin / 1e6, 4},
                    {"fmax_mhz", result.fmax / 1e6, 4},
                    {"overlap_pct", result.overlap_pct, 4}};
    for (const TargetLock& lock : result.locks) {
        const std::string target = std::to_string(static_cast<long>(std::lround(lock.target / 1e6)));
        figures.push_back({"kv" + target + "_mhz_per_v", lock.gain / 1e6, 4});
        figures.push_back({"vlock" + target + "_v", lock.control, 4});
    }
    return figures;
}

Figures run(const std::string& command, const std::vector<std::string>& words)
{
    if (command == "period")
        return period(words);
    if (command == "phase")
        return phase(words);
    if (command == "skew")
        return skew(words);
    if (command == "spur")
        return spur(words);
    if (command == "tuning")
        return tuning(words);
    throw MeasureError("unknown subcommand '" + command + "' (period, phase, skew, spur or tuning)");
}

}  // namespace

int main(int argc, char** argv)
{
    const std::vector<std::string> words(argv + 1, argv + argc);
    try {
        if (words.empty())
            throw MeasureError("no subcommand given (period, phase, skew, spur or tuning; see --help)");
        if (words.front() == "--help" || words.front() == "help") {
            std::cerr << usage;
            return 0;
        }
        print_figures(run(words.front(), std::vector<std::string>(words.begin() + 1, words.end())));
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "nepmeasure: " << error.what() << '\n';
        return 2;
    }
}
