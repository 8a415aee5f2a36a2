#include "loop.hpp"

#include "Vnepsync_ctrl.h"
#include "verilated.h"
// Verilator's root header, which holds the public difference, uses anonymous structs.
#pragma GCC diagnostic push
#pragma GCC diagnostic ignored "-Wpedantic"
#include "Vnepsync_ctrl___024root.h"
#pragma GCC diagnostic pop

#include <algorithm>
#include <cmath>

namespace nepmodel {

// FILTER

FilterTrajectory::FilterTrajectory(const Filter& filter, const FilterState& start, double current)
    : filter_(filter), current_(current)
{
    const double total = filter.c1 + filter.c2;
    charge_ = filter.c1 * start.vc1 + filter.c2 * start.vctrl;
    drop_start_ = start.vctrl - start.vc1;
    drop_final_ = current * filter.resistance * filter.c1 / total;
    tau_ = filter.resistance * filter.c1 * filter.c2 / total;
    a_ = (charge_ + filter.c1 * drop_final_) / total;
    b_ = current / total;
    c_ = filter.c1 / total * (drop_start_ - drop_final_);
}

FilterTrajectory FilterTrajectory::held(const Filter& filter, const FilterState& start)
{
    // C2 much larger than C1 leaves vctrl where it is and gives tau = R C1.
    const Filter stiff{filter.resistance, filter.c1, 1e9 * filter.c1};
    FilterTrajectory trajectory(stiff, start, 0);
    trajectory.a_ = start.vctrl;
    trajectory.b_ = 0;
    trajectory.c_ = 0;
    return trajectory;
}

double FilterTrajectory::vctrl(double s) const
{
    return a_ + b_ * s + c_ * std::exp(-s / tau_);
}

double FilterTrajectory::vctrl_slope(double s) const
{
    return b_ - c_ / tau_ * std::exp(-s / tau_);
}

double FilterTrajectory::vctrl_curvature(double s) const
{
    return c_ / (tau_ * tau_) * std::exp(-s / tau_);
}

double FilterTrajectory::vctrl_integral(double s) const
{
    return a_ * s + b_ * s * s / 2 - c_ * tau_ * std::expm1(-s / tau_);
}

FilterState FilterTrajectory::state(double s) const
{
    const double total = filter_.c1 + filter_.c2;
    const double charge = charge_ + current_ * s;
    const double drop = drop_final_ + (drop_start_ - drop_final_) * std::exp(-s / tau_);
    return {(charge + filter_.c1 * drop) / total, (charge - filter_.c2 * drop) / total};
}

// RING CONTROL

namespace {

// expm1(x) / x, which tends to 1 at x = 0
double relative_expm1(double x)
{
    return x == 0 ? 1 : std::expm1(x) / x;
}

// tau / (tau - lag) (exp(-s / tau) - exp(-s / lag)), written as
// (s / lag) exp(-s / slower) relative_expm1(-|1 / tau - 1 / lag| s),
// which stays finite as the two time constants meet.
double lagged_decay(double s, double tau, double lag)
{
    const double slower = std::max(tau, lag);
    const double apart = std::abs(1 / tau - 1 / lag);
    return s / lag * std::exp(-s / slower) * relative_expm1(-apart * s);
}

}  // namespace

RingControl::RingControl(const FilterTrajectory& trajectory, double start, double lag)
    : trajectory_(trajectory), start_(start), lag_(lag)
{
}

double RingControl::value(double s) const
{
    if (lag_ == 0)
        return trajectory_.vctrl(s);
    const FilterTrajectory::Law law = trajectory_.law();
    return law.a + law.b * (s - lag_) + (start_ - law.a + law.b * lag_) * std::exp(-s / lag_)
           + law.c * lagged_decay(s, law.tau, lag_);
}

// lag v' = vctrl - v
double RingControl::slope(double s) const
{
    if (lag_ == 0)
        return trajectory_.vctrl_slope(s);
    return (trajectory_.vctrl(s) - value(s)) / lag_;
}

// lag v'' = vctrl' - v'
double RingControl::curvature(double s) const
{
    if (lag_ == 0)
        return trajectory_.vctrl_curvature(s);
    return (trajectory_.vctrl_slope(s) - slope(s)) / lag_;
}

// The integral of lag v' = vctrl - v
double RingControl::integral(double s) const
{
    return trajectory_.vctrl_integral(s) - lag_ * (value(s) - start_);
}

// OSCILLATOR

namespace {

// Time in [low, high] where a monotone function meets the value.
template <typename Function>
double solve_monotone(Function function, double value, double low, double high)
{
    const bool rising = function(high) >= function(low);
    for (int i = 0; i < 200 && high - low > 1e-18; ++i) {
        const double middle = (low + high) / 2;
        if ((function(middle) < value) == rising)
            low = middle;
        else
            high = middle;
    }
    return (low + high) / 2;
}

// Each part between two cuts split where the function changes sign, for a
// function with at most one zero in each part.
template <typename Function>
std::vector<double> split_at_zeros(Function function, const std::vector<double>& cuts)
{
    std::vector<double> split{cuts.front()};
    for (std::size_t k = 0; k + 1 < cuts.size(); ++k) {
        if (function(cuts[k]) * function(cuts[k + 1]) < 0)
            split.push_back(solve_monotone(function, 0, cuts[k], cuts[k + 1]));
        split.push_back(cuts[k + 1]);
    }
    return split;
}

}  // namespace

PhaseIntegral::PhaseIntegral(const TuningCurve& curve, const RingControl& control, double span)
    : control_(control)
{
    // Monotone parts of the control voltage. Its curvature is a constant
    // times one exponential, or a sum of two with the lag, so it has at most
    // one zero, and the slope at most one in each part on either side.
    const std::vector<double> bends = split_at_zeros([&](double s) { return control.curvature(s); }, {0, span});
    const std::vector<double> cuts = split_at_zeros([&](double s) { return control.slope(s); }, bends);

    // Breakpoints crossed inside each part
    std::vector<double> times{0};
    for (std::size_t k = 0; k + 1 < cuts.size(); ++k) {
        const double v_start = control.value(cuts[k]);
        const double v_end = control.value(cuts[k + 1]);
        std::vector<double> crossings;
        for (double breakpoint : curve.control) {
            if ((breakpoint - v_start) * (breakpoint - v_end) < 0)
                crossings.push_back(solve_monotone([&](double s) { return control.value(s); }, breakpoint,
                                                   cuts[k], cuts[k + 1]));
        }
        std::sort(crossings.begin(), crossings.end());
        times.insert(times.end(), crossings.begin(), crossings.end());
        times.push_back(cuts[k + 1]);
    }

    // Linear law on each piece, from its middle
    for (std::size_t k = 0; k + 1 < times.size(); ++k) {
        if (!(times[k + 1] > times[k]))
            continue;
        const double middle = control.value((times[k] + times[k + 1]) / 2);
        const double slope = curve.segment_slope(middle);
        pieces_.push_back({times[k], times[k + 1], curve.frequency_at(middle) - slope * middle, slope});
    }
    if (pieces_.empty())
        pieces_.push_back({0, span, curve.frequency_at(control.value(0)), 0});

    double total = 0;
    for (const PhasePiece& piece : pieces_) {
        phase_before_.push_back(total);
        total += piece_phase(piece, piece.end);
    }
}

PhaseIntegral::PhaseIntegral(double pinned_frequency, const RingControl& control, double span)
    : control_(control)
{
    pieces_.push_back({0, span, pinned_frequency, 0});
    phase_before_.push_back(0);
}

double PhaseIntegral::piece_phase(const PhasePiece& piece, double s) const
{
    const double linear = piece.offset * (s - piece.start);
    if (piece.slope == 0)
        return linear;
    return linear + piece.slope * (control_.integral(s) - control_.integral(piece.start));
}

double PhaseIntegral::phase(double s) const
{
    std::size_t k = 0;
    while (k + 1 < pieces_.size() && pieces_[k].end < s)
        ++k;
    return phase_before_[k] + piece_phase(pieces_[k], s);
}

double PhaseIntegral::time_to(double cycles) const
{
    for (std::size_t k = 0; k < pieces_.size(); ++k) {
        const PhasePiece& piece = pieces_[k];
        const double after = phase_before_[k] + piece_phase(piece, piece.end);
        if (after < cycles)
            continue;
        const double wanted = cycles - phase_before_[k];
        if (piece.slope == 0)
            return piece.start + wanted / piece.offset;

        // Newton inside the bracket, bisection when a step leaves it
        double low = piece.start;
        double high = piece.end;
        double s = piece.start + (piece.end - piece.start) * std::clamp(wanted / (after - phase_before_[k]), 0.0, 1.0);
        for (int i = 0; i < 100; ++i) {
            const double error = piece_phase(piece, s) - wanted;
            if (error < 0)
                low = s;
            else
                high = s;
            const double rate = piece.offset + piece.slope * control_.value(s);
            double next = s - error / rate;
            if (!(next > low && next < high))
                next = (low + high) / 2;
            if (std::abs(next - s) < 1e-19 || high - low < 1e-19)
                return next;
            s = next;
        }
        return s;
    }
    return never;
}

// LOGIC

struct Loop::Logic {
    VerilatedContext context;
    Vnepsync_ctrl top;

    Logic() : top(&context, "nepsync_ctrl") {}
    ~Logic() { top.final(); }
};

// LOOP

Loop::Loop(const Parameters& parameters, double divider_phase, const Reference& reference)
    : parameters_(parameters),
      filter_{parameters.resistance, parameters.c1, parameters.c2},
      tuning_(parameters.tuning),
      reference_(reference),
      logic_(std::make_unique<Logic>()),
      filter_state_{parameters.vpreset, parameters.vpreset},
      ring_voltage_(parameters.vpreset),
      divider_phase_(divider_phase)
{
    if (!(reference.duty > 0 && reference.duty < 1))
        throw ModelError("reference duty must lie between 0 and 1");
    // The logic retimes each capture at the falling edge, which must come after it.
    if (!(reference.delay >= 0 && reference.delay < reference.duty * reference_period))
        throw ModelError("reference_delayed must rise before the reference falls");
    if (!(reference.latency >= 0 && reference.latency < reference.delay))
        throw ModelError("the PFD's latency must be shorter than the delay cell's");
    Vnepsync_ctrl& top = logic_->top;
    top.clk = 0;
    top.reference_delayed = 0;
    top.feedback_delayed = 0;
    top.fb = 0;
    top.up = 0;
    top.dn = 0;
    top.reg_we = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    set_reset(true);
}

Loop::~Loop() = default;

// Even edges rise, odd ones fall a duty later.
double Loop::clock_edge_time(std::uint64_t edge) const
{
    const double high = edge % 2 == 1 ? reference_.duty * reference_period : 0;
    const double time = static_cast<double>(edge / 2) * reference_period + high;
    return edge / 2 >= shift_from_ ? time + shift_ : time;
}

double Loop::delayed_edge_time() const
{
    return clock_edge_time(delayed_edges_) + reference_.delay;
}

const TuningCurve& Loop::band_curve() const
{
    const unsigned code = band();
    const TuningCurve& curve = tuning_[code];
    if (curve.control.empty())
        throw ModelError("band " + std::to_string(code) + " is not in the tuning table");
    return curve;
}

double Loop::vctrl() const
{
    return filter_state_.vctrl;
}

double Loop::ring_control() const
{
    return lag() > 0 ? ring_voltage_ : filter_state_.vctrl;
}

// Each N locks at its own point, whose starving lines carry their own current.
double Loop::lag() const
{
    return parameters_.control_lag(n());
}

unsigned Loop::band() const { return logic_->top.band; }
unsigned Loop::ring_enable() const { return logic_->top.ring_en; }
unsigned Loop::n() const { return logic_->top.n_sel + 5u; }
unsigned Loop::icp() const { return logic_->top.icp; }
bool Loop::hold() const { return logic_->top.hold; }
bool Loop::preset_high() const { return logic_->top.preset_high; }
bool Loop::preset_low() const { return logic_->top.preset_low; }
bool Loop::lock() const { return logic_->top.lock; }
bool Loop::cal_fail() const { return logic_->top.cal_fail; }
unsigned Loop::gain_difference() const { return logic_->top.rootp->nepsync_ctrl__DOT__gain_difference; }

double Loop::frequency() const
{
    if (disturbance_.pinned_frequency > 0)
        return disturbance_.pinned_frequency;
    return band_curve().frequency_at(ring_control());
}

// CONTROLS

void Loop::set_reset(bool asserted)
{
    logic_->top.rst_n = asserted ? 0 : 1;
    evaluate();
}

void Loop::write_register(unsigned address, unsigned data)
{
    writes_.emplace_back(address & 3u, data & 0xffu);
}

unsigned Loop::read_register(unsigned address)
{
    Vnepsync_ctrl& top = logic_->top;
    const unsigned driven = top.reg_addr;
    top.reg_addr = address & 3u;
    top.eval();
    const unsigned data = top.reg_rdata;
    top.reg_addr = driven;
    top.eval();
    return data;
}

void Loop::shift_reference(std::uint64_t from_edge, double shift)
{
    shift_from_ = from_edge;
    shift_ = shift;
}

std::uint64_t Loop::start_in_lock(double vctrl)
{
    filter_state_ = {vctrl, vctrl};
    ring_voltage_ = vctrl;
    compliance_ = 0;
    up_ = down_ = false;
    up_set_ = down_set_ = pfd_reset_ = never;
    feedback_.clear();
    feedback_delayed_.clear();
    fb_ = false;
    logic_->top.fb = 0;
    logic_->top.feedback_delayed = 0;
    logic_->top.up = 0;
    logic_->top.dn = 0;
    evaluate();

    // The edges meet when up and dn rise together, so fb trails ref by the PFD's delay difference.
    std::uint64_t edge = (clock_edges_ + 1) / 2 * 2;
    double crossing = clock_edge_time(edge) + parameters_.pfd_delay - parameters_.divider_delay;
    while (crossing <= time_) {
        edge += 2;
        crossing = clock_edge_time(edge) + parameters_.pfd_delay - parameters_.divider_delay;
    }
    running_ = true;
    divide_by_ = n();
    next_rising_ = true;
    target_ = divide_by_;
    phase_ = target_ - frequency() * (crossing - time_);
    return edge / 2;
}

// EVENTS

double Loop::pump_current() const
{
    if (hold() || !(up_ || down_))
        return 0;
    const PumpPoint pump = parameters_.pump_at(icp());
    return (up_ ? pump.up : 0) - (down_ ? pump.down : 0);
}

double Loop::next_event() const
{
    double next = std::min({clock_edge_time(clock_edges_), delayed_edge_time(), up_set_, down_set_, pfd_reset_});
    if (!feedback_.empty())
        next = std::min(next, feedback_.front().first);
    if (!feedback_delayed_.empty())
        next = std::min(next, feedback_delayed_.front().first);
    return next;
}

void Loop::evaluate()
{
    logic_->context.time(static_cast<std::uint64_t>(std::llround(time_ * 1e12)));
    logic_->top.eval();
    apply_outputs();
}

void Loop::apply_outputs()
{
    if (hold()) {
        // The bias cell gives preset_high the priority.
        const double level = preset_high() ? parameters_.vpreset_high
                             : preset_low() ? parameters_.vpreset_low
                                            : parameters_.vpreset;
        if (preset_high() || preset_low())
            side_level_ = level;
        filter_state_ = {level, level};
    }

    const bool enabled = ring_enable() != 0;
    if (enabled && !running_) {
        running_ = true;
        divide_by_ = n();
        next_rising_ = true;
        target_ = divide_by_;
        phase_ = divider_phase_ * divide_by_;
    } else if (!enabled) {
        running_ = false;
    }
}

void Loop::clock_edge()
{
    Vnepsync_ctrl& top = logic_->top;
    const bool rising = clock_edges_ % 2 == 0;
    ++clock_edges_;

    if (rising) {
        ++rising_edges_;
        if (on_reference_edge)
            on_reference_edge(time_);
        if (up_set_ == never)
            up_set_ = time_ + reference_.latency + std::max(parameters_.pfd_delay, 0.0);
        top.clk = 1;
        evaluate();
        return;
    }

    top.up = up_;
    top.dn = down_;
    top.clk = 0;
    evaluate();
    if (strobe_) {
        top.reg_we = 0;
        strobe_ = false;
    }
    if (!writes_.empty()) {
        top.reg_we = 1;
        top.reg_addr = writes_.front().first;
        top.reg_wdata = writes_.front().second;
        writes_.pop_front();
        strobe_ = true;
    }
    evaluate();
}

// The logic samples up and dn at the rise of reference_delayed.
void Loop::delayed_edge()
{
    Vnepsync_ctrl& top = logic_->top;
    const bool rising = delayed_edges_ % 2 == 0;
    ++delayed_edges_;
    top.up = up_;
    top.dn = down_;
    top.reference_delayed = rising;
    evaluate();
}

// The logic samples dn at the rise of feedback_delayed, fb through a second delay cell.
void Loop::feedback_delayed_edge()
{
    Vnepsync_ctrl& top = logic_->top;
    const bool level = feedback_delayed_.front().second;
    feedback_delayed_.pop_front();
    top.up = up_;
    top.dn = down_;
    top.feedback_delayed = level;
    evaluate();
}

void Loop::pfd_events()
{
    if (pfd_reset_ <= time_) {
        if (on_pump)
            on_pump(time_ - up_since_, time_ - down_since_);
        up_ = down_ = false;
        pfd_reset_ = never;
    }
    // Edges that arrive while the reset pulse is on are lost, as in the flip-flops.
    if (up_set_ <= time_) {
        up_set_ = never;
        if (!up_ && pfd_reset_ == never) {
            up_ = true;
            up_since_ = time_;
        }
    }
    if (down_set_ <= time_) {
        down_set_ = never;
        if (!down_ && pfd_reset_ == never) {
            down_ = true;
            down_since_ = time_;
        }
    }
    if (up_ && down_ && pfd_reset_ == never)
        pfd_reset_ = time_ + parameters_.pfd_reset;
    logic_->top.up = up_;
    logic_->top.dn = down_;
}

void Loop::feedback_events()
{
    while (!feedback_.empty() && feedback_.front().first <= time_) {
        const bool level = feedback_.front().second;
        feedback_.pop_front();
        if (level == fb_)
            continue;
        fb_ = level;
        logic_->top.fb = level;
        evaluate();
        feedback_delayed_.emplace_back(time_ + reference_.delay, level);
        if (level) {
            if (on_feedback_edge)
                on_feedback_edge(time_);
            if (down_set_ == never)
                down_set_ = time_ + reference_.latency + std::max(-parameters_.pfd_delay, 0.0);
        }
    }
}

void Loop::divider_crossing()
{
    const bool rising = next_rising_;
    if (rising) {
        phase_ -= target_;
        divide_by_ = n();
        target_ = divide_by_ / 2;
        next_rising_ = false;
    } else {
        target_ = divide_by_;
        next_rising_ = true;
    }
    const bool level = rising && !disturbance_.feedback_low;
    feedback_.emplace_back(time_ + parameters_.divider_delay, level);
}

void Loop::advance(double until)
{
    const double span = until - time_;
    if (span <= 0)
        return;

    // Pump compliance
    const double current = pump_current();
    const double top = parameters_.vdd - pump_headroom;
    const double bottom = pump_headroom;
    if (compliance_ != 0) {
        const double limit = compliance_ > 0 ? top : bottom;
        const double needed = (limit - filter_state_.vc1) / filter_.resistance;
        if (compliance_ * (current - needed) < 0 || hold())
            compliance_ = 0;
    }
    const FilterTrajectory trajectory = compliance_ != 0 ? FilterTrajectory::held(filter_, filter_state_)
                                                         : FilterTrajectory(filter_, filter_state_, current);
    double stop = span;
    int reached = 0;
    if (compliance_ == 0 && !hold()) {
        if (current > 0 && trajectory.vctrl(span) > top) {
            stop = solve_monotone([&](double s) { return trajectory.vctrl(s); }, top, 0, span);
            reached = 1;
        } else if (current < 0 && trajectory.vctrl(span) < bottom) {
            stop = solve_monotone([&](double s) { return trajectory.vctrl(s); }, bottom, 0, span);
            reached = -1;
        }
    }

    // Rings' control voltage, behind the lag
    const RingControl control(trajectory, ring_control(), lag());

    if (running_) {
        const PhaseIntegral integral = disturbance_.pinned_frequency > 0
                                           ? PhaseIntegral(disturbance_.pinned_frequency, control, stop)
                                           : PhaseIntegral(band_curve(), control, stop);
        const double crossing = integral.time_to(target_ - phase_);
        if (crossing <= stop) {
            filter_state_ = trajectory.state(crossing);
            ring_voltage_ = control.value(crossing);
            time_ = std::min(time_ + crossing, until);
            phase_ = target_;
            divider_crossing();
            return;
        }
        phase_ += integral.phase(stop);
    }
    filter_state_ = trajectory.state(stop);
    ring_voltage_ = control.value(stop);
    if (reached != 0) {
        filter_state_.vctrl = reached > 0 ? top : bottom;
        compliance_ = reached;
        time_ = std::min(time_ + stop, until);
        return;
    }
    time_ = until;
}

void Loop::run_until(double time)
{
    while (time_ < time || next_event() <= time_) {
        if (next_event() <= time_) {
            pfd_events();
            feedback_events();
            pfd_events();
            if (clock_edge_time(clock_edges_) <= time_)
                clock_edge();
            else if (delayed_edge_time() <= time_)
                delayed_edge();
            else if (!feedback_delayed_.empty() && feedback_delayed_.front().first <= time_)
                feedback_delayed_edge();
            continue;
        }
        // Stops early at a divider transition, which schedules an fb edge.
        advance(std::min(next_event(), time));
    }
}

// COLD START

ColdStart cold_start(const Parameters& parameters, unsigned n, double divider_phase, double limit)
{
    Loop loop(parameters, divider_phase);
    loop.run_until(reset_release);
    loop.set_reset(false);
    loop.run_cycles(first_write);
    if (n != 8)
        loop.write_register(0, n - 5);

    ColdStart result;
    while (loop.time() < reset_release + limit) {
        loop.run_cycles(1);
        if (loop.lock()) {
            result.locked = true;
            result.lock_time = loop.time() - reset_release;
            result.band = loop.band();
            result.code = loop.icp();
            result.difference = loop.gain_difference();
            result.side_level = loop.side_level();
            result.vctrl_at_lock = loop.vctrl();
            break;
        }
        if (loop.cal_fail()) {
            result.cal_fail = true;
            result.band = loop.band();
            result.code = loop.icp();
            result.difference = loop.gain_difference();
            result.side_level = loop.side_level();
            return result;
        }
    }
    if (!result.locked)
        return result;

    // Pump on-time in lock
    double on_time = 0;
    int pulses = 0;
    loop.on_pump = [&](double up, double down) {
        on_time += std::max(up, down);
        ++pulses;
    };
    loop.run_cycles(100);
    result.pump_duty = pulses > 0 ? on_time / pulses / reference_period : 0;
    return result;
}

// LOCK POINT

bool lock_point(const TuningCurve& curve, double target, double vpreset, double& vctrl)
{
    bool found = false;
    for (std::size_t k = 0; k + 1 < curve.control.size(); ++k) {
        const double f0 = curve.frequency[k];
        const double f1 = curve.frequency[k + 1];
        if ((f0 - target) * (f1 - target) > 0 || f0 == f1)
            continue;
        const double crossing = curve.control[k] + (target - f0) * (curve.control[k + 1] - curve.control[k]) / (f1 - f0);
        if (!found || std::abs(crossing - vpreset) < std::abs(vctrl - vpreset))
            vctrl = crossing;
        found = true;
    }
    return found;
}

}  // namespace nepmodel
