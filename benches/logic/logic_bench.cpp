#include "loop.hpp"
#include "parameters.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <set>
#include <string>
#include <vector>

using namespace nepmodel;

namespace {

constexpr double window_low = 0.45;      // V, control window
constexpr double window_high = 1.25;
constexpr double count_window = 64;      // COUNT_WINDOW of the logic
constexpr double gain_window = 256;      // GAIN_WINDOW
constexpr double gain_scale = 200;       // GAIN_SCALE
constexpr double gain_settle = 32;       // GAIN_SETTLE
constexpr unsigned gain_least = 4;       // GAIN_MIN_DIFFERENCE
constexpr double lock_limit = 20e-6;     // the specification's cold-start lock time
// cal_fail must come within 20 us of reset, the cold-start time that a user waits for lock.
// The longest path, a loop released and never locked, is preset 120, enables 64, four search
// counts of 16 + 64 and a few of handshake, two gain counts of 32 + 256 and a few, the division,
// and the 800-cycle deadline after release. A dead fb fails at the gain counts, near 14.2 us.
constexpr double fail_limit = 20e-6;
constexpr double cal_timeout = 800;      // CAL_TIMEOUT, cycles
const std::vector<std::string> corners = {"tt", "ss", "ff", "ff_hot", "ss_cold"};

// DELAY CELL AT THE CORNERS
// The delay cell's rising delay at ff, tt and ss, and the PFD's latency that makes up and dn clear when
// the cell's bench found them clear, 359, 458 and 585 ps after the edges, with the plant's 200 ps reset pulse.
// The window from their fall to the sampling edge is then 295, 329 and 346 ps, as in that bench.
struct Hardware {
    const char* corner;
    double delay;
    double latency;
};
const std::vector<Hardware> hardware = {{"ff", 654e-12, 159e-12}, {"tt", 787e-12, 258e-12}, {"ss", 931e-12, 385e-12}};

Reference at(const Hardware& cell, double duty = 0.5)
{
    return {duty, cell.delay, cell.latency};
}

// LISTED MISSES
// Cases that fail and stay in. They print as misses and count neither as failures nor as passes.
// The counted gain misses where the ring's tuning bends between the side level and the lock point, on
// the extracted ring of the forced control path: 0.79 at ss for N=5 (lock point 0.652 V) and 0.77 for
// N=6 (0.634 V), 1.21 at ff for N=7 and N=8 and 1.31 at ff, 125 C and 1.71 V for N=6, lock points just
// above vpreset whose band's count reached the target, so the lower side was counted, and 0.79 there
// for N=8 (0.836 V).
const std::set<std::string> listed_misses = {"counted_gain ss N=5",     "counted_gain ss N=6",
                                             "counted_gain ff N=7",     "counted_gain ff N=8",
                                             "counted_gain ff_hot N=6", "counted_gain ff_hot N=8"};

struct Outcome {
    bool passed;
    std::string detail;
};

struct Plant {
    std::string corner;
    Parameters parameters;
};

std::string format(const char* pattern, double a = 0, double b = 0, double c = 0, double d = 0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

// BAND RULE
// The band that the search must keep: the slowest band still at or above the
// target at vpreset, or the next slower one where four times its distance is
// still nearer. Each window count lies within one of its exact value, so bands
// within five counts of a tie on that scale may go either way.
struct BandChoice {
    unsigned band;
    double margin;   // Hz by which the other candidate is farther, the slower one's distance weighed four times
};

BandChoice nearer_band(const TuningTable& tuning, double target, double vpreset)
{
    const auto at_preset = [&](unsigned band) { return tuning[band].frequency_at(vpreset); };
    unsigned result = 0;
    for (unsigned bit = 4; bit > 0; bit /= 2) {
        if (at_preset(result | bit) >= target)
            result |= bit;
    }
    // Band 0, where every bit was dropped, is compared with band 1 too.
    const unsigned faster = result;
    const unsigned slower = std::min(result + 1, 7u);
    if (faster == slower)
        return {faster, never};
    const double faster_distance = std::abs(at_preset(faster) - target);
    const double slower_distance = std::abs(at_preset(slower) - target);
    return {faster_distance <= 4 * slower_distance ? faster : slower, std::abs(faster_distance - 4 * slower_distance)};
}

bool band_accepted(const TuningTable& tuning, unsigned chosen, double target, double vpreset, std::string& detail)
{
    const BandChoice choice = nearer_band(tuning, target, vpreset);
    const double five_counts = 5 * target / count_window;
    detail += format("band %.0f (rule %.0f", chosen, choice.band);
    if (choice.margin < five_counts)
        detail += ", within five counts of a tie";
    detail += ")";
    return chosen == choice.band || choice.margin < five_counts;
}

// GAIN RULE
// The logic counts the chosen band at vpreset and at the preset level on the lock point's side, the
// lower one where the band runs at or above the target at vpreset. Each count lies within one of its
// exact value, so the logic's difference lies within two of the exact one, and a band within a count
// of the target at vpreset may take either side. The code follows from the logic's own difference exactly.
double side_level(const Parameters& parameters, bool low)
{
    return low ? parameters.vpreset_low : parameters.vpreset_high;
}

// The faster level's count less the slower one's, so a ring that tunes gives a positive difference.
double exact_difference(const TuningCurve& curve, unsigned n, const Parameters& parameters, bool low)
{
    const double side = curve.frequency_at(side_level(parameters, low));
    const double preset = curve.frequency_at(parameters.vpreset);
    return (low ? preset - side : side - preset) / n * gain_window * reference_period;
}

// The side counted against the rule, from the count at vpreset over the given window: the search's
// 64 cycles, or the 256 of the override's first count.
bool side_accepted(const Loop& loop, const Parameters& parameters, double window, std::string& detail)
{
    const double target = loop.n() * reference_frequency;
    const double at_preset = loop.tuning()[loop.band()].frequency_at(parameters.vpreset);
    const bool rule_low = at_preset >= target;
    const bool counted_low = loop.side_level() < parameters.vpreset;
    const bool near = std::abs(at_preset - target) / loop.n() * window * reference_period < 1;
    detail += std::string(", side ") + (loop.side_level() == 0 ? "none" : counted_low ? "low" : "high") + " (rule "
              + (rule_low ? "low" : "high") + (near ? ", within a count of the target" : "") + ")";
    return loop.side_level() != 0 && (counted_low == rule_low || near);
}

unsigned code_rule(unsigned k, unsigned difference)
{
    const long code = std::lround(k * gain_scale / difference);
    return static_cast<unsigned>(std::clamp(code, 1L, 63L));
}

bool code_accepted(const Loop& loop, unsigned k, const Parameters& parameters, double window, std::string& detail)
{
    const bool low = loop.side_level() < parameters.vpreset;
    const double exact = exact_difference(loop.tuning()[loop.band()], loop.n(), parameters, low);
    const unsigned difference = loop.gain_difference();
    const bool counted = std::abs(difference - exact) <= 2;
    const bool coded = difference >= gain_least && loop.icp() == code_rule(k, difference);
    detail += format("code %.0f (rule %.0f), difference %.0f (exact %.1f)", loop.icp(),
                     difference > 0 ? code_rule(k, difference) : 0, difference, exact);
    const bool sided = side_accepted(loop, parameters, window, detail);
    if (!counted)
        detail += ", difference off by more than two counts";
    return sided && counted && coded;
}

TuningTable scaled(const TuningTable& tuning, double factor)
{
    TuningTable result = tuning;
    for (TuningCurve& curve : result) {
        for (double& frequency : curve.frequency)
            frequency *= factor;
    }
    return result;
}

// RUNS

void release(Loop& loop, unsigned n)
{
    loop.run_until(reset_release);
    loop.set_reset(false);
    loop.run_cycles(first_write);
    if (n != 8)
        loop.write_register(0, n - 5);
}

// Runs until hold falls, or cal_fail, or for the span; true on the release. preset_high and
// preset_low must never be set without hold, nor together, and one of them is raised once.
struct Release {
    bool released = false;
    bool side_seen = false;           // preset_high or preset_low
    bool side_alone = false;          // either without hold
    bool both = false;                // preset_high and preset_low together
    unsigned raises = 0;              // rises of either
    double calibration = 0;           // s from the side level's rise to the release
};

bool ordered(const Release& release)
{
    return release.side_seen && !release.side_alone && !release.both && release.raises == 1;
}

std::string order_detail(const Release& release)
{
    if (!release.side_seen)
        return ", no side level raised";
    if (release.side_alone)
        return ", a side level without hold";
    if (release.both)
        return ", preset_high and preset_low together";
    if (release.raises != 1)
        return format(", side levels raised %.0f times", release.raises);
    return "";
}

Release run_to_release(Loop& loop, double span)
{
    Release release;
    double raised = never;
    bool side_was = false;
    const double end = loop.time() + span;
    while (loop.time() < end && !loop.cal_fail()) {
        loop.run_cycles(1);
        const bool side = loop.preset_high() || loop.preset_low();
        if (side && raised == never)
            raised = loop.time();
        if (side && !side_was)
            ++release.raises;
        side_was = side;
        release.side_seen = release.side_seen || side;
        release.side_alone = release.side_alone || (side && !loop.hold());
        release.both = release.both || (loop.preset_high() && loop.preset_low());
        if (!loop.hold()) {
            release.released = true;
            release.calibration = loop.time() - raised;
            break;
        }
    }
    return release;
}

// Runs until lock or cal_fail, or for the span; true on lock.
bool run_to_lock(Loop& loop, double span)
{
    const double end = loop.time() + span;
    while (loop.time() < end) {
        loop.run_cycles(1);
        if (loop.lock())
            return true;
        if (loop.cal_fail())
            return false;
    }
    return false;
}

// Lock from the present state, with the band rule and the window checked.
Outcome check_lock(Loop& loop, const Plant& plant, unsigned n, double span, double since)
{
    const bool locked = run_to_lock(loop, span);
    std::string detail;
    if (!locked) {
        detail = loop.cal_fail() ? "cal_fail, " : "no lock, ";
        band_accepted(loop.tuning(), loop.band(), n * reference_frequency, plant.parameters.vpreset, detail);
        return {false, detail};
    }
    const double vctrl = loop.vctrl();
    const bool band_ok = band_accepted(loop.tuning(), loop.band(), n * reference_frequency, plant.parameters.vpreset, detail);
    const bool window_ok = vctrl >= window_low && vctrl <= window_high;
    const double lock_time = loop.time() - since;
    detail += format(", code %.0f, vctrl %.3f V, lock %.2f us", loop.icp(), vctrl, lock_time * 1e6);
    if (!window_ok)
        detail += ", vctrl outside the window";
    return {band_ok && window_ok && !loop.cal_fail() && loop.n() == n, detail};
}

// CASES

Outcome cold_start_case(const Plant& plant, unsigned n, const TuningTable& tuning, const Reference& reference = {})
{
    Loop loop(plant.parameters, 0, reference);
    loop.set_tuning(tuning);
    release(loop, n);
    return check_lock(loop, plant, n, 2 * lock_limit, reset_release);
}

// The ring is pinned from the release, since a pinned ring has no gain and would fail the
// calibration before the lock detector sees it. Lock must never rise, and cal_fail must follow
// at the deadline.
Outcome pinned_case(const Plant& plant, unsigned n, double frequency)
{
    Loop loop(plant.parameters);
    release(loop, n);
    if (!run_to_release(loop, lock_limit).released)
        return {false, "no release"};
    loop.disturbance().pinned_frequency = frequency;
    const double slip_period = 1 / std::abs(n * reference_frequency - frequency) * n;
    double locked_since = never;
    double longest = 0;
    while (loop.time() < reset_release + 2 * lock_limit && !loop.cal_fail()) {
        loop.run_cycles(1);
        if (loop.lock() && locked_since == never)
            locked_since = loop.time();
        if (!loop.lock())
            locked_since = never;
        if (locked_since != never)
            longest = std::max(longest, loop.time() - locked_since);
    }
    std::string detail = longest > 0 ? format("lock held for at most %.2f us, ", longest * 1e6) : "lock low, ";
    detail += format("slip period %.2f us, ", slip_period * 1e6);
    detail += std::string(loop.cal_fail() && loop.hold() ? "cal_fail with hold" : "no cal_fail")
              + format(" at %.2f us", (loop.time() - reset_release) * 1e6);
    return {loop.cal_fail() && loop.hold() && longest == 0, detail};
}

// SLIPPING LOOP
// The ring is pinned at the release and the divider placed so that fb meets the next reference edge,
// so the loop slips from the start of its clean stretch, the worst phase for the detector. Where
// lock may rise, it must be lost again, and cal_fail with hold must follow within CAL_TIMEOUT cycles
// of the release or of the last loss of lock.
struct Slip {
    unsigned n;
    double period;   // reference cycles per slip
    bool ring_fast;  // fb leads the reference
    Reference reference;
    bool lock_allowed;
};

struct SlipRun {
    bool released = false;
    bool failed = false;            // cal_fail with hold
    unsigned rises = 0;
    double longest = 0;             // s, longest time locked
    double last_loss = never;       // s after the release
    double fail_time = never;       // s after the release
};

double slip_frequency(const Slip& slip)
{
    const double target = slip.n * reference_frequency;
    return target * (slip.ring_fast ? 1 + 1 / slip.period : 1 - 1 / slip.period);
}

SlipRun run_slip(const Plant& plant, const Slip& slip)
{
    SlipRun result;
    Loop loop(plant.parameters, 0, slip.reference);
    release(loop, slip.n);
    if (!run_to_release(loop, lock_limit).released)
        return result;
    result.released = true;
    loop.disturbance().pinned_frequency = slip_frequency(slip);
    loop.start_in_lock(loop.vctrl());
    const double released = loop.time();
    // Two slips past the deadline, and the time-out after them
    const double end = released + (2 * cal_timeout + 2 * slip.period) * reference_period;
    double locked_since = never;
    while (loop.time() < end && !loop.cal_fail()) {
        loop.run_cycles(1);
        if (loop.lock() && locked_since == never) {
            locked_since = loop.time();
            ++result.rises;
        }
        if (!loop.lock() && locked_since != never) {
            result.longest = std::max(result.longest, loop.time() - locked_since);
            result.last_loss = loop.time() - released;
            locked_since = never;
        }
    }
    if (locked_since != never)
        result.longest = std::max(result.longest, loop.time() - locked_since);
    result.failed = loop.cal_fail() && loop.hold();
    if (result.failed)
        result.fail_time = loop.time() - released;
    return result;
}

Outcome slip_case(const Plant& plant, const Slip& slip)
{
    const SlipRun run = run_slip(plant, slip);
    if (!run.released)
        return {false, "no release"};
    std::string detail = format("ring at %.2f MHz, ", slip_frequency(slip) / 1e6);
    if (run.rises == 0)
        detail += "lock low, ";
    else
        detail += format("lock rose %.0f times, held for at most %.2f us, ", run.rises, run.longest * 1e6);
    const double since = run.last_loss == never ? 0 : run.last_loss;
    const bool in_time = run.failed && run.fail_time - since <= (cal_timeout + 2) * reference_period;
    if (run.failed)
        detail += format("cal_fail with hold %.2f us after the release", run.fail_time * 1e6);
    else
        detail += "no cal_fail";
    if (run.failed && run.last_loss != never)
        detail += format(", %.2f us after the last loss", (run.fail_time - run.last_loss) * 1e6);
    if (run.failed && !in_time)
        detail += ", later than CAL_TIMEOUT";
    return {in_time && (slip.lock_allowed || run.rises == 0), detail};
}

std::string slip_name(const Slip& slip)
{
    return format("slip 1 in %.0f, N=%.0f, duty %.0f%%, delay %.0f ps, ", slip.period, slip.n,
                  slip.reference.duty * 100, slip.reference.delay * 1e12)
           + (slip.ring_fast ? "ring fast" : "ring slow");
}

Outcome fail_within_case(Loop& loop, const char* what)
{
    bool lock_seen = false;
    while (loop.time() < reset_release + fail_limit && !loop.cal_fail()) {
        loop.run_cycles(1);
        lock_seen = lock_seen || loop.lock();
    }
    const bool failed = loop.cal_fail() && loop.hold();
    std::string detail = std::string(what) + (failed ? ", cal_fail with hold" : ", no cal_fail")
                         + format(" at %.2f us", (loop.time() - reset_release) * 1e6);
    if (lock_seen)
        detail += ", lock seen";
    return {failed && !lock_seen, detail};
}

Outcome feedback_low_case(const Plant& plant)
{
    Loop loop(plant.parameters);
    loop.disturbance().feedback_low = true;
    release(loop, 8);
    return fail_within_case(loop, "fb held low");
}

Outcome unreachable_case(const Plant& plant)
{
    // Every band slowed so that band 0 tops out at 790 MHz
    const TuningCurve& fastest = plant.parameters.tuning[0];
    const double top = *std::max_element(fastest.frequency.begin(), fastest.frequency.end());
    Loop loop(plant.parameters);
    loop.set_tuning(scaled(plant.parameters.tuning, 790e6 / top));
    release(loop, 8);
    return fail_within_case(loop, "band 0 tops out at 790 MHz");
}

Outcome reset_in_search_case(const Plant& plant)
{
    Loop loop(plant.parameters);
    release(loop, 8);
    loop.run_until(reset_release + 3.5e-6);
    std::string detail = format("reset at 3.5 us in band %.0f", loop.band());
    const bool searching = loop.hold() && loop.ring_enable() == 15;
    loop.set_reset(true);
    const bool cleared = loop.hold() && loop.ring_enable() == 0 && !loop.lock() && !loop.cal_fail()
                         && loop.read_register(0) == 3;
    loop.run_cycles(5);
    const double again = loop.time() + 2.5e-9;
    loop.run_until(again);
    loop.set_reset(false);
    loop.run_cycles(first_write);
    const Outcome lock = check_lock(loop, plant, 8, 2 * lock_limit, again);
    detail += std::string(searching ? "" : " (not searching)") + (cleared ? ", outputs cleared, " : ", outputs not cleared, ")
              + lock.detail;
    return {searching && cleared && lock.passed, detail};
}

Outcome change_n_case(const Plant& plant)
{
    Loop loop(plant.parameters);
    release(loop, 8);
    if (!run_to_lock(loop, 2 * lock_limit))
        return {false, "no first lock at N=8"};
    const unsigned first_band = loop.band();
    loop.write_register(0, 1);
    const double written = loop.time();
    loop.run_cycles(4);
    const bool held = loop.hold() && !loop.lock() && loop.n() == 6 && loop.read_register(0) == 1;
    const Outcome lock = check_lock(loop, plant, 6, 2 * lock_limit, written);
    return {held && lock.passed,
            format("band %.0f at N=8, then N=6 ", first_band) + (held ? "held, " : "not held, ") + lock.detail};
}

Outcome restart_after_fail_case(const Plant& plant)
{
    Loop loop(plant.parameters);
    loop.disturbance().feedback_low = true;
    release(loop, 8);
    const Outcome failed = fail_within_case(loop, "fb held low");
    if (!failed.passed)
        return {false, failed.detail};
    loop.disturbance().feedback_low = false;
    loop.run_cycles(2);
    loop.write_register(3, 1);
    const double written = loop.time();
    loop.run_cycles(4);
    const bool restarted = loop.hold() && !loop.cal_fail();
    const Outcome lock = check_lock(loop, plant, 8, 2 * lock_limit, written);
    return {restarted && lock.passed, std::string("cal_fail, then restart ") + (restarted ? "cleared it, " : "did not clear it, ")
                                          + lock.detail};
}

// The loss of lock comes after the deadline, so cal_fail with hold must follow CAL_TIMEOUT cycles later.
Outcome loss_of_lock_case(const Plant& plant)
{
    Loop loop(plant.parameters);
    release(loop, 8);
    if (!run_to_lock(loop, 2 * lock_limit))
        return {false, "no first lock"};
    loop.run_cycles(cal_timeout + 50);
    // The ring's frequency falls 2% below anything the band reaches.
    loop.disturbance().pinned_frequency = 784e6;
    const double disturbed = loop.time();
    while (loop.lock() && loop.time() < disturbed + 10e-6)
        loop.run_cycles(1);
    const bool dropped = !loop.lock();
    const double lost = loop.time();
    while (!loop.cal_fail() && loop.time() < lost + 2 * cal_timeout * reference_period)
        loop.run_cycles(1);
    const bool failed = loop.cal_fail() && loop.hold() && !loop.lock()
                        && loop.time() - lost <= (cal_timeout + 2) * reference_period;
    std::string detail = std::string("ring pinned at 784 MHz in lock, lock ") + (dropped ? "dropped" : "held")
                         + format(" after %.2f us, ", (lost - disturbed) * 1e6);
    detail += (loop.cal_fail() ? "cal_fail" : "no cal_fail") + std::string(loop.hold() ? " with hold" : "")
              + format(" %.2f us after the loss", (loop.time() - lost) * 1e6);
    return {dropped && failed, detail};
}

// A reference phase step in lock drops lock; the loop pulls in and locks again within CAL_TIMEOUT
// cycles, so neither cal_fail nor hold may follow.
Outcome lock_regained_case(const Plant& plant, double step)
{
    Loop loop(plant.parameters);
    release(loop, 8);
    if (!run_to_lock(loop, 2 * lock_limit))
        return {false, "no first lock"};
    loop.run_cycles(cal_timeout + 50);
    loop.shift_reference(loop.reference_edges() + 1, step);
    const double stepped = loop.time();
    while (loop.lock() && loop.time() < stepped + 1e-6)
        loop.run_cycles(1);
    const bool dropped = !loop.lock();
    const double lost = loop.time();
    while (!loop.lock() && !loop.cal_fail() && loop.time() < lost + 2 * cal_timeout * reference_period)
        loop.run_cycles(1);
    const bool regained = loop.lock();
    const double back = loop.time();
    loop.run_cycles(2 * cal_timeout);
    const bool kept = loop.lock() && !loop.cal_fail() && !loop.hold();
    std::string detail = format("reference stepped by %.1f ns in lock, lock ", step * 1e9);
    detail += dropped ? format("dropped after %.2f us, ", (lost - stepped) * 1e6) : "held, ";
    detail += regained ? format("regained %.2f us after the loss, ", (back - lost) * 1e6) : "not regained, ";
    detail += kept ? "no cal_fail" : "cal_fail or hold followed";
    return {dropped && regained && kept, detail};
}

// With the band override no count of the band exists, so the logic counts it at vpreset first, then at the
// level on the side that count shows, and settles back at vpreset for GAIN_SETTLE cycles before the release.
Outcome override_case(const Plant& plant, unsigned n, unsigned band)
{
    Loop loop(plant.parameters);
    release(loop, n);
    const unsigned k = loop.read_register(2) & 7u;
    loop.write_register(1, 8 | band);
    double lowered = never;
    loop.on_reference_edge = [&](double time) {
        if (lowered == never && loop.side_level() != 0 && !loop.preset_high() && !loop.preset_low())
            lowered = time;
    };
    const Release calibrated = run_to_release(loop, lock_limit);
    loop.on_reference_edge = nullptr;
    std::string detail = format("override band %.0f at N=%.0f, ", band, n);
    const bool coded = calibrated.released && code_accepted(loop, k, plant.parameters, gain_window, detail);
    const double settled = loop.time() - lowered;
    const bool waited = calibrated.released && settled >= gain_settle * reference_period;
    detail += format(", released %.2f us after the side level fell", settled * 1e6);
    const Outcome lock = check_lock(loop, plant, n, 2 * lock_limit, reset_release);
    const bool kept = loop.band() == band;
    detail += order_detail(calibrated) + ", " + lock.detail;
    return {coded && ordered(calibrated) && waited && lock.passed && kept, detail};
}

// GAIN CALIBRATION

Outcome gain_code_case(const Plant& plant, unsigned n)
{
    Loop loop(plant.parameters);
    release(loop, n);
    const unsigned k = loop.read_register(2) & 7u;
    const Release calibrated = run_to_release(loop, lock_limit);
    if (!calibrated.released)
        return {false, loop.cal_fail() ? "cal_fail in the calibration" : "no release"};
    std::string detail = format("k %.0f, band %.0f, ", k, loop.band());
    const bool coded = code_accepted(loop, k, plant.parameters, count_window, detail);
    detail += format(", calibration %.2f us", calibrated.calibration * 1e6) + order_detail(calibrated);
    return {coded && ordered(calibrated), detail};
}

// COUNTED GAIN
// The gain that the logic counted, difference x N / (256 x 10 ns x the step to the side level), against
// the table's gain at the lock point nearest vpreset, within 20%, with the side checked as in the code rule.
Outcome counted_gain_case(const Plant& plant, unsigned n)
{
    Loop loop(plant.parameters);
    release(loop, n);
    const Release calibrated = run_to_release(loop, lock_limit);
    if (!calibrated.released)
        return {false, loop.cal_fail() ? "cal_fail in the calibration" : "no release"};
    const TuningCurve& curve = loop.tuning()[loop.band()];
    const double vpreset = plant.parameters.vpreset;
    double vlock = 0;
    if (!lock_point(curve, n * reference_frequency, vpreset, vlock))
        return {false, format("band %.0f does not reach the target", loop.band())};
    std::string detail = format("band %.0f, lock point %.3f V ", loop.band(), vlock)
                         + (vlock < vpreset ? "below" : "above") + " vpreset";
    const bool sided = side_accepted(loop, plant.parameters, count_window, detail);
    const double step = std::abs(loop.side_level() - vpreset);
    const double counted = loop.gain_difference() * n / (gain_window * reference_period * step);
    const double table = curve.gain_at(vlock);
    const double ratio = counted / table;
    detail += format(", counted %.0f MHz/V, at the lock point %.0f MHz/V, ratio %.2f", counted / 1e6, table / 1e6, ratio);
    return {sided && ratio >= 0.8 && ratio <= 1.2, detail};
}

// Every band's gain on both sides of vpreset cut to about 1.5 counts at N=8 between vpreset and either
// side level, its frequency at vpreset kept, so the search is unchanged and the difference falls below
// GAIN_MIN_DIFFERENCE on whichever side the logic counts.
TuningTable flattened(const TuningTable& tuning, const Parameters& parameters, double counts)
{
    const double rise = counts * 8 / (gain_window * reference_period);
    const double slope_above = rise / (parameters.vpreset_high - parameters.vpreset);
    const double slope_below = rise / (parameters.vpreset - parameters.vpreset_low);
    TuningTable result;
    for (std::size_t band = 0; band < band_count; ++band) {
        const TuningCurve& curve = tuning[band];
        const double at_preset = curve.frequency_at(parameters.vpreset);
        TuningCurve& flat = result[band];
        for (std::size_t i = 0; i < curve.control.size(); ++i) {
            if (curve.control[i] < parameters.vpreset) {
                flat.control.push_back(curve.control[i]);
                flat.frequency.push_back(at_preset + slope_below * (curve.control[i] - parameters.vpreset));
            }
        }
        flat.control.push_back(parameters.vpreset);
        flat.frequency.push_back(at_preset);
        for (std::size_t i = 0; i < curve.control.size(); ++i) {
            if (curve.control[i] > parameters.vpreset) {
                flat.control.push_back(curve.control[i]);
                flat.frequency.push_back(at_preset + slope_above * (curve.control[i] - parameters.vpreset));
            }
        }
    }
    return result;
}

Outcome flat_gain_case(const Plant& plant)
{
    Loop loop(plant.parameters);
    loop.set_tuning(flattened(plant.parameters.tuning, plant.parameters, 1.5));
    release(loop, 8);
    const Release calibrated = run_to_release(loop, fail_limit);
    const bool failed = loop.cal_fail() && loop.hold() && !calibrated.released && calibrated.side_seen;
    const bool low = loop.side_level() < plant.parameters.vpreset;
    std::string detail = format("band %.0f, side ", loop.band()) + (low ? "low" : "high")
                         + format(", exact difference %.1f, ", exact_difference(loop.tuning()[loop.band()], 8,
                                                                                plant.parameters, low));
    detail += failed ? "cal_fail with hold, never released" : (calibrated.released ? "released" : "no cal_fail");
    detail += format(" at %.2f us", (loop.time() - reset_release) * 1e6);
    return {failed, detail};
}

// k written in lock: icp follows from the kept difference within 20 cycles (the write, 11
// division steps and the flops around them), with no restart and lock kept.
Outcome gain_write_case(const Plant& plant)
{
    Loop loop(plant.parameters);
    release(loop, 8);
    if (!run_to_lock(loop, 2 * lock_limit))
        return {false, "no first lock"};
    const unsigned band = loop.band();
    const unsigned difference = loop.gain_difference();
    const unsigned first = loop.icp();
    std::string detail = format("band %.0f, difference %.0f, code %.0f at k %.0f", band, difference, first,
                                loop.read_register(2) & 7u);
    bool passed = true;
    bool held = false;
    for (const unsigned written : {5u, 0u, 7u}) {
        loop.write_register(2, written);
        const unsigned k = written == 0 ? 1 : written;
        const unsigned expected = code_rule(k, difference);
        for (int cycle = 0; cycle < 1000; ++cycle) {
            loop.run_cycles(1);
            held = held || loop.hold() || !loop.lock();
            if (cycle == 20) {
                detail += format(", k %.0f code %.0f (rule %.0f)", k, loop.icp(), expected);
                passed = passed && loop.icp() == expected && (loop.read_register(2) & 7u) == k;
            }
        }
    }
    const bool kept = !held && loop.band() == band && loop.gain_difference() == difference;
    detail += kept ? ", no restart, lock kept" : ", hold set, lock lost or difference changed";
    return {passed && kept, detail};
}

// DETECTOR SCAN
// The slowest slip at which lock never rises, by bisection on the slip period, for each delay and
// either sign of the error; then the duty range over which a good loop locks and slips of one in
// 1,000 and 10,000 meet their cases.
int scan_detector(const Plant& plant)
{
    for (const bool fast : {false, true}) {
        for (const Hardware& cell : hardware) {
            const double delay = cell.delay;
            double resolved = 100;     // lock never rises
            double missed = 1e6;       // lock rises
            Slip slip{8, missed, fast, at(cell), true};
            if (run_slip(plant, slip).rises == 0) {
                std::printf("# scan ring %s, delay %.0f ps: lock low up to 1 in %.0f\n", fast ? "fast" : "slow",
                            delay * 1e12, missed);
                continue;
            }
            while (missed / resolved > 1.01) {
                slip.period = std::sqrt(missed * resolved);
                if (run_slip(plant, slip).rises == 0)
                    resolved = slip.period;
                else
                    missed = slip.period;
            }
            std::printf("# scan ring %s, delay %.0f ps: lock low at 1 in %.0f, rises at 1 in %.0f\n",
                        fast ? "fast" : "slow", delay * 1e12, resolved, missed);
        }
    }
    for (int percent = 10; percent <= 90; percent += 5) {
        const Reference reference = at(hardware[1], percent / 100.0);
        const Outcome locked = cold_start_case(plant, 8, plant.parameters.tuning, reference);
        std::string slips;
        for (const bool fast : {false, true}) {
            const Outcome thousand = slip_case(plant, {8, 1000, fast, reference, false});
            const Outcome ten_thousand = slip_case(plant, {8, 10000, fast, reference, true});
            slips += std::string(", ring ") + (fast ? "fast" : "slow") + " 1 in 1000 "
                     + (thousand.passed ? "passed" : "FAILED") + ", 1 in 10000 "
                     + (ten_thousand.passed ? "passed" : "FAILED");
        }
        std::printf("# scan duty %d%%: cold start %s%s\n", percent, locked.passed ? "passed" : "FAILED", slips.c_str());
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    const bool scan = argc == 3 && std::string(argv[2]) == "--scan";
    if (argc != 2 && !scan) {
        std::fputs("usage: logic_bench CASES_DIR [--scan]\n", stderr);
        return 2;
    }
    const std::string folder = argv[1];

    std::vector<Plant> plants;
    try {
        for (const std::string& corner : corners) {
            Plant plant{corner, read_parameters({folder + "/plant_" + corner + ".txt"})};
            plant.parameters.tuning = read_tuning_file(folder + "/tuning_" + corner + ".txt");
            plant.parameters.keys.insert("tuning");
            require_loop_keys(plant.parameters, folder + "/plant_" + corner + ".txt");
            plants.push_back(plant);
        }
    } catch (const ModelError& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 2;
    }
    const Plant& typical = plants.front();
    if (scan)
        return scan_detector(typical);

    unsigned failures = 0;
    unsigned misses = 0;
    unsigned cases = 0;
    const auto run = [&](const std::string& name, const std::function<Outcome()>& body) {
        Outcome outcome;
        try {
            outcome = body();
        } catch (const ModelError& error) {
            outcome = {false, std::string("error: ") + error.what()};
        }
        ++cases;
        const bool listed = listed_misses.count(name) != 0;
        const char* verdict = outcome.passed ? "passed" : listed ? "MISSED" : "FAILED";
        if (!outcome.passed && listed)
            ++misses;
        else if (!outcome.passed)
            ++failures;
        std::printf("# %s %s: %s%s\n", verdict, name.c_str(), outcome.detail.c_str(),
                    outcome.passed && listed ? " (listed as a miss)" : "");
        std::fflush(stdout);
    };

    // COLD START, EVERY N AND CORNER
    for (const Plant& plant : plants) {
        for (unsigned n = 5; n <= 8; ++n)
            run("cold_start " + plant.corner + " N=" + std::to_string(n),
                [&] { return cold_start_case(plant, n, plant.parameters.tuning); });
    }

    // COLD START AT THE DELAY'S ENDS AND THE DUTY'S ENDS
    for (const Plant& plant : plants) {
        for (const Hardware& cell : {hardware.front(), hardware.back()}) {
            for (const double duty : {0.45, 0.55}) {
                for (unsigned n = 5; n <= 8; ++n)
                    run("cold_start " + plant.corner + " N=" + std::to_string(n)
                            + format(", duty %.0f%%, delay %.0f ps", duty * 100, cell.delay * 1e12),
                        [&] { return cold_start_case(plant, n, plant.parameters.tuning, at(cell, duty)); });
            }
        }
    }

    // TARGET ACROSS ONE BAND STEP
    // The table is scaled so that 800 MHz moves from the slower band's frequency at
    // vpreset to the faster one's, in eight steps.
    for (const Plant& plant : plants) {
        const TuningTable& tuning = plant.parameters.tuning;
        const double vpreset = plant.parameters.vpreset;
        unsigned band = 0;
        while (band < 6 && tuning[band + 1].frequency_at(vpreset) >= 800e6)
            ++band;
        const double faster = tuning[band].frequency_at(vpreset);
        const double slower = tuning[band + 1].frequency_at(vpreset);
        for (int step = 0; step < 8; ++step) {
            const double target = slower + (faster - slower) * (step + 0.5) / 8;
            const double factor = 800e6 / target;
            run("band_step " + plant.corner + " " + format("%.0f MHz", target / 1e6) + " between bands "
                    + std::to_string(band) + " and " + std::to_string(band + 1),
                [&] { return cold_start_case(plant, 8, scaled(tuning, factor)); });
        }
    }

    // GAIN CALIBRATION
    for (const Plant& plant : plants) {
        for (unsigned n = 5; n <= 8; ++n)
            run("gain_code " + plant.corner + " N=" + std::to_string(n), [&] { return gain_code_case(plant, n); });
    }
    for (const Plant& plant : plants) {
        for (unsigned n = 5; n <= 8; ++n)
            run("counted_gain " + plant.corner + " N=" + std::to_string(n), [&] { return counted_gain_case(plant, n); });
    }
    run("flat gain", [&] { return flat_gain_case(typical); });
    run("k written while locked", [&] { return gain_write_case(typical); });

    // CALIBRATION THAT CANNOT SUCCEED
    run("slipping ring at 798 MHz, N=8", [&] { return pinned_case(typical, 8, 798e6); });
    run("slipping ring at 620 MHz, N=6", [&] { return pinned_case(typical, 6, 620e6); });
    for (const bool fast : {false, true}) {
        for (const Hardware& cell : hardware) {
            for (const double duty : {0.45, 0.55}) {
                for (const double period : {1000.0, 10000.0}) {
                    const Slip slip{8, period, fast, at(cell, duty), period > 1000};
                    run(slip_name(slip), [&] { return slip_case(typical, slip); });
                }
            }
        }
    }
    run("fb held low", [&] { return feedback_low_case(typical); });
    run("band 0 short of 800 MHz", [&] { return unreachable_case(typical); });

    // RESETS, RESTARTS AND MODE CHANGES
    run("reset during the band search", [&] { return reset_in_search_case(typical); });
    run("N written while locked", [&] { return change_n_case(typical); });
    run("restart after cal_fail", [&] { return restart_after_fail_case(typical); });
    run("loss of lock", [&] { return loss_of_lock_case(typical); });
    run("lock regained after a phase step", [&] { return lock_regained_case(typical, 2e-9); });
    // The override at the first N whose band by the rule has its lock point below vpreset and at the first
    // whose lock point lies above, on the typical table first and then on the others in turn, since the
    // typical table may hold lock points on one side only.
    for (const bool below : {true, false}) {
        const std::string name = std::string("band override, lock point ") + (below ? "below" : "above") + " vpreset";
        run(name, [&]() -> Outcome {
            for (const Plant& plant : plants) {
                for (unsigned n = 5; n <= 8; ++n) {
                    const double target = n * reference_frequency;
                    const unsigned band = nearer_band(plant.parameters.tuning, target, plant.parameters.vpreset).band;
                    if ((plant.parameters.tuning[band].frequency_at(plant.parameters.vpreset) >= target) == below)
                        return override_case(plant, n, band);
                }
            }
            return {false, "no N of any table has such a lock point"};
        });
    }

    std::printf("failures = %u\n", failures);
    std::printf("misses = %u\n", misses);
    std::printf("cases = %u\n", cases);
    return 0;
}
