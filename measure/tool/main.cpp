#include "arguments.hpp"

#include "nepmeasure/clock.hpp"
#include "nepmeasure/edges.hpp"
#include "nepmeasure/error.hpp"
#include "nepmeasure/loop.hpp"
#include "nepmeasure/spur.hpp"
#include "nepmeasure/tuning.hpp"
#include "nepmeasure/waveform.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

using namespace nepmeasure;

namespace {

const char* const usage =
    "usage:\n"
    "  nepmeasure period FILE --signal S --level V [--hysteresis H] [--from T] [--to T] [--edge rise|fall]\n"
    "  nepmeasure phase FILE --ref R --fb F --level V [--hysteresis H] [--from T] [--to T] [--last K] [--drift] [--spread]\n"
    "  nepmeasure count FILE --clock C --divided D --level V [--hysteresis H] [--from T] [--to T]\n"
    "  nepmeasure correction FILE --ref R --fb F --control C --level V [--hysteresis H] [--from T] [--cycles K]\n"
    "  nepmeasure step FILE --ref R --fb F --level V --model MODEL --step-time T --step-ps S [--hysteresis H]"
    " [--from T] [--model-step-cycle K] [--cycles K] [--baseline K]\n"
    "  nepmeasure state FILE --signal S --level V --lead T --out ICFILE [--hysteresis H] [--skip A,B,...]\n"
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
    const Arguments arguments("phase", words, {"--ref", "--fb", "--level", "--hysteresis", "--from", "--to", "--last"},
                              {"--drift", "--spread"});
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

    Figures figures{{"start_error_ps", result.start_error * 1e12, 4},
                    {"lock_error_ps", result.lock_error * 1e12, 4},
                    {"static_phase_ps", result.static_phase * 1e12, 4},
                    {"pairs", static_cast<double>(result.pairs), 0}};
    if (arguments.flag("--drift")) {
        const double drift = measure_in(arguments.file(), [&] { return phase_drift(result, last); });
        figures.push_back({"drift_ps", drift * 1e12, 4});
    }
    if (arguments.flag("--spread")) {
        const double spread = measure_in(arguments.file(), [&] { return phase_spread(result, last); });
        figures.push_back({"spread_ps", spread * 1e12, 4});
    }
    return figures;
}

Figures count(const std::vector<std::string>& words)
{
    const Arguments arguments("count", words, {"--clock", "--divided", "--level", "--hysteresis", "--from", "--to"});
    const Threshold threshold = threshold_of(arguments, "count");
    const Window window = window_of(arguments, "count");

    const Waveform waveform = read_waveform(arguments.file());
    const Trace clock = waveform.trace(arguments.text("--clock"));
    const Trace divided = waveform.trace(arguments.text("--divided"));
    const CountResult result = measure_in(arguments.file(), [&] {
        return measure_count(restrict_to(clock, window), restrict_to(divided, window), threshold);
    });

    return {{"least_cycles", static_cast<double>(result.least), 0},
            {"most_cycles", static_cast<double>(result.most), 0},
            {"periods", static_cast<double>(result.periods), 0}};
}

Figures correction(const std::vector<std::string>& words)
{
    const Arguments arguments("correction", words,
                              {"--ref", "--fb", "--control", "--level", "--hysteresis", "--from", "--cycles"});
    const Threshold threshold = threshold_of(arguments, "correction");
    const Window window = window_of(arguments, "correction");
    const std::size_t cycles = arguments.count("--cycles", 10);

    const Waveform waveform = read_waveform(arguments.file());
    const Trace reference = waveform.trace(arguments.text("--ref"));
    const Trace feedback = waveform.trace(arguments.text("--fb"));
    const Trace control = waveform.trace(arguments.text("--control"));
    const CorrectionResult result = measure_in(arguments.file(), [&] {
        return measure_correction(restrict_to(reference, window), restrict_to(feedback, window),
                                  restrict_to(control, window), threshold, cycles);
    });

    return {{"start_error_ps", result.start_error * 1e12, 4},
            {"end_error_ps", result.end_error * 1e12, 4},
            {"control_change_mv", result.control_change * 1e3, 4},
            {"cycles", static_cast<double>(result.cycles), 0}};
}

Figures state(const std::vector<std::string>& words)
{
    const Arguments arguments("state", words, {"--signal", "--level", "--hysteresis", "--lead", "--out", "--skip"});
    const Threshold threshold = threshold_of(arguments, "state");
    const double lead = arguments.number("--lead");
    const std::string out = arguments.text("--out");
    const std::vector<std::string> skip =
        arguments.given("--skip") ? arguments.list("--skip") : std::vector<std::string>{};

    const Waveform waveform = read_waveform(arguments.file());
    const Trace signal = waveform.trace(arguments.text("--signal"));
    const StateChoice choice = measure_in(arguments.file(), [&] { return choose_state(signal, threshold, lead); });
    const std::vector<NodeValue> nodes = state_at(waveform, choice.row, skip);

    std::ofstream file(out);
    for (const NodeValue& node : nodes) {
        char value[32];
        std::snprintf(value, sizeof value, "%.9g", node.value);
        file << ".ic v(" << node.name << ")=" << value << "\n";
    }
    file.close();
    if (!file)
        throw MeasureError("state: cannot write " + out);

    return {{"state_time_ns", choice.time * 1e9, 6},
            {"next_edge_ns", choice.next_edge * 1e9, 6},
            {"nodes", static_cast<double>(nodes.size()), 0}};
}

Figures step(const std::vector<std::string>& words)
{
    const Arguments arguments("step", words,
                              {"--ref", "--fb", "--level", "--hysteresis", "--from", "--model", "--step-time",
                               "--step-ps", "--model-step-cycle", "--cycles", "--baseline"});
    const Threshold threshold = threshold_of(arguments, "step");
    const Window window = window_of(arguments, "step");
    const double step_time = arguments.number("--step-time");
    const double step_size = arguments.number("--step-ps") * 1e-12;
    const double model_step_cycle = arguments.number("--model-step-cycle", 10);
    if (model_step_cycle != std::floor(model_step_cycle))
        throw MeasureError("step: option --model-step-cycle needs a whole number");
    const std::size_t cycles = arguments.given("--cycles") ? arguments.count("--cycles", 1) : 0;
    const std::size_t baseline = arguments.count("--baseline", 5);

    const Waveform waveform = read_waveform(arguments.file());
    const Trace reference = waveform.trace(arguments.text("--ref"));
    const Trace feedback = waveform.trace(arguments.text("--fb"));
    const StepResponse bench = measure_in(arguments.file(), [&] {
        const PhaseResult phase =
            measure_phase(restrict_to(reference, window), restrict_to(feedback, window), threshold, 1);
        return step_response_of(phase, step_time);
    });
    const StepResponse model =
        read_step_response(arguments.text("--model"), static_cast<long>(model_step_cycle));
    const StepComparison result = measure_in(arguments.file() + " against " + arguments.text("--model"),
                                             [&] { return compare_step(bench, model, step_size, cycles, baseline); });

    const double share = 100 / std::abs(step_size);
    return {{"mismatch_pct", result.mismatch * share, 4},
            {"peak_difference_pct", (result.peak_bench - result.peak_model) * share, 4},
            {"settling_difference_pct", result.settling_difference * share, 4},
            {"bench_peak_ps", result.peak_bench * 1e12, 4},
            {"model_peak_ps", result.peak_model * 1e12, 4},
            {"bench_peak_cycle", static_cast<double>(result.peak_cycle_bench), 0},
            {"model_peak_cycle", static_cast<double>(result.peak_cycle_model), 0},
            {"cycles", static_cast<double>(result.cycles), 0}};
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
    if (command == "count")
        return count(words);
    if (command == "correction")
        return correction(words);
    if (command == "step")
        return step(words);
    if (command == "state")
        return state(words);
    if (command == "skew")
        return skew(words);
    if (command == "spur")
        return spur(words);
    if (command == "tuning")
        return tuning(words);
    throw MeasureError("unknown subcommand '" + command
                       + "' (period, phase, count, correction, step, state, skew, spur or tuning)");
}

}  // namespace

int main(int argc, char** argv)
{
    const std::vector<std::string> words(argv + 1, argv + argc);
    try {
        if (words.empty())
            throw MeasureError("no subcommand given (period, phase, count, correction, step, state, skew, spur or tuning;"
                               " see --help)");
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
