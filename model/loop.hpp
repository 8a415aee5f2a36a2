#pragma once

#include "parameters.hpp"

#include <cstdint>
#include <deque>
#include <functional>
#include <limits>
#include <memory>
#include <vector>

namespace nepmodel {

constexpr double reference_frequency = 100e6;
constexpr double reference_period = 1 / reference_frequency;
constexpr double never = std::numeric_limits<double>::infinity();
// The pump's branches need this much headroom from either rail (assumed).
constexpr double pump_headroom = 0.25;

// FILTER
// Series R and C1 from vctrl to ground, C2 across them, the pump's current into vctrl.

struct Filter {
    double resistance;
    double c1;
    double c2;
};

struct FilterState {
    double vctrl;
    double vc1;   // voltage on C1
};

// Exact response to a constant current from a state: the total charge grows
// linearly and the voltage across R relaxes with tau = R C1 C2 / (C1 + C2),
// so vctrl(s) = a + b s + c exp(-s / tau).
class FilterTrajectory {
public:
    FilterTrajectory(const Filter& filter, const FilterState& start, double current);

    // vctrl held at a pump compliance limit, C1 charging towards it through R.
    static FilterTrajectory held(const Filter& filter, const FilterState& start);

    double vctrl(double s) const;
    double vctrl_slope(double s) const;
    double vctrl_curvature(double s) const;
    double vctrl_integral(double s) const;   // from 0 to s
    FilterState state(double s) const;

    // vctrl(s) = a + b s + c exp(-s / tau)
    struct Law {
        double a;
        double b;
        double c;
        double tau;
    };
    Law law() const { return {a_, b_, c_, tau_}; }

private:
    Filter filter_;
    double charge_;
    double current_;
    double drop_start_;    // vctrl - vc1
    double drop_final_;
    double tau_;
    double a_;
    double b_;
    double c_;
};

// RING CONTROL
// The rings' starving lines follow vctrl through a first-order lag,
// lag dv/ds = vctrl(s) - v(s). Driven by vctrl = a + b s + c exp(-s / tau) it
// has the closed form
//   v(s) = a + b (s - lag) + (v0 - a + b lag) exp(-s / lag)
//          + c tau / (tau - lag) (exp(-s / tau) - exp(-s / lag)),
// so it is advanced exactly between events, with no sub-step. Without a lag v = vctrl.
class RingControl {
public:
    RingControl(const FilterTrajectory& trajectory, double start, double lag);

    double value(double s) const;
    double slope(double s) const;
    double curvature(double s) const;
    double integral(double s) const;   // from 0 to s

private:
    const FilterTrajectory& trajectory_;
    double start_;
    double lag_;
};

// OSCILLATOR
// One piece of an interval on which f = offset + slope * v, v the rings' control voltage.
struct PhasePiece {
    double start;
    double end;
    double offset;
    double slope;
};

// The interval [0, span] cut where the control voltage crosses a breakpoint of
// the curve, so the phase (in cycles) integrates exactly on each piece.
class PhaseIntegral {
public:
    PhaseIntegral(const TuningCurve& curve, const RingControl& control, double span);
    PhaseIntegral(double pinned_frequency, const RingControl& control, double span);

    double phase(double s) const;
    // Time at which the phase has grown by cycles, or never within the span.
    double time_to(double cycles) const;

private:
    double piece_phase(const PhasePiece& piece, double s) const;

    const RingControl& control_;
    std::vector<PhasePiece> pieces_;
    std::vector<double> phase_before_;
};

// LOOP AROUND THE LOGIC

struct Disturbance {
    double pinned_frequency = 0;   // Hz; zero follows the tuning table
    bool feedback_low = false;     // divider output stuck low
};

// REFERENCE
// The reference's duty, the lock detector's delay cell that makes reference_delayed and feedback_delayed, and
// the PFD's latency from an input edge to up or dn, which comes before its reset pulse. The defaults are the
// delay cell's bench at tt, where up and dn clear 458 ps after the edges, less the plant's 200 ps reset pulse.
struct Reference {
    double duty = 0.5;             // high share of a period
    double delay = 787e-12;        // s, the delay cell's rising delay
    double latency = 258e-12;      // s, PFD input edge to up or dn
};

class Loop {
public:
    // divider_phase is the divider's count, as a share of N, when the rings start.
    explicit Loop(const Parameters& parameters, double divider_phase = 0, const Reference& reference = {});
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    void run_until(double time);
    void run_cycles(double cycles) { run_until(time_ + cycles * reference_period); }

    // CONTROLS
    void set_reset(bool asserted);
    // The strobe rises after the next falling clock edge and is taken at the rising one.
    void write_register(unsigned address, unsigned data);
    unsigned read_register(unsigned address);
    void set_tuning(const TuningTable& tuning) { tuning_ = tuning; }
    Disturbance& disturbance() { return disturbance_; }
    // Reference edges from this rising edge on come later by the shift.
    void shift_reference(std::uint64_t from_edge, double shift);
    // Filter at vctrl and the divider placed so that fb meets the next reference edge.
    // Returns the rising reference edge that the first fb edge meets.
    std::uint64_t start_in_lock(double vctrl);

    // STATE
    double time() const { return time_; }
    double vctrl() const;
    double ring_control() const;   // the lagged vctrl that sets the frequency
    double lag() const;            // s, the control lag at the logic's N
    unsigned band() const;
    unsigned ring_enable() const;
    unsigned n() const;
    unsigned icp() const;
    bool hold() const;
    bool preset_high() const;
    bool preset_low() const;
    double side_level() const { return side_level_; }   // V, the last preset level off vpreset, zero before one
    bool lock() const;
    bool cal_fail() const;
    unsigned gain_difference() const;   // the logic's stored difference of the two preset counts
    std::uint64_t reference_edges() const { return rising_edges_; }
    double frequency() const;   // oscillator, at the present ring control voltage
    const TuningTable& tuning() const { return tuning_; }

    // OBSERVERS
    std::function<void(double)> on_reference_edge;   // rising, at the PFD input
    std::function<void(double)> on_feedback_edge;    // rising, at the PFD input
    std::function<void(double, double)> on_pump;     // up and down on-times of one PFD cycle

private:
    struct Logic;

    double clock_edge_time(std::uint64_t edge) const;
    double delayed_edge_time() const;
    double pump_current() const;
    double next_event() const;
    void advance(double until);
    void apply_outputs();
    void evaluate();
    void clock_edge();
    void delayed_edge();
    void feedback_delayed_edge();
    void pfd_events();
    void feedback_events();
    void divider_crossing();
    const TuningCurve& band_curve() const;

    Parameters parameters_;
    Filter filter_;
    TuningTable tuning_;
    Disturbance disturbance_;
    Reference reference_;
    std::unique_ptr<Logic> logic_;

    double time_ = 0;
    FilterState filter_state_;
    double ring_voltage_;        // lagged vctrl, used while the lag is above zero
    double side_level_ = 0;      // V, the last preset level off vpreset that the logic raised
    int compliance_ = 0;   // +1 or -1 while vctrl is held at the top or bottom limit

    // clock
    std::uint64_t clock_edges_ = 0;   // half periods done
    std::uint64_t rising_edges_ = 0;
    std::uint64_t delayed_edges_ = 0;  // half periods of reference_delayed done
    std::uint64_t shift_from_ = std::numeric_limits<std::uint64_t>::max();
    double shift_ = 0;
    std::deque<std::pair<unsigned, unsigned>> writes_;
    bool strobe_ = false;

    // PFD
    bool up_ = false;
    bool down_ = false;
    double up_set_ = never;
    double down_set_ = never;
    double pfd_reset_ = never;
    double up_since_ = 0;
    double down_since_ = 0;

    // oscillator and divider
    bool running_ = false;
    double divider_phase_;
    double phase_ = 0;          // cycles since the last fb rise was counted
    double target_ = 0;         // phase of the next divider transition
    bool next_rising_ = true;
    unsigned divide_by_ = 8;
    std::deque<std::pair<double, bool>> feedback_;   // pending fb transitions
    bool fb_ = false;
    std::deque<std::pair<double, bool>> feedback_delayed_;   // pending transitions out of the delay cell
};

// COLD START
// rst_n is released between clock edges. The logic leaves reset through two
// flops, so registers are written from the fourth cycle after it.
constexpr double reset_release = 22.5e-9;
constexpr double first_write = 4;   // reference cycles after the release

struct ColdStart {
    bool locked = false;
    bool cal_fail = false;
    double lock_time = never;    // s after the release of rst_n
    unsigned band = 0;
    unsigned code = 0;           // pump code at lock, or at cal_fail
    unsigned difference = 0;     // the logic's difference of the two preset counts
    double side_level = 0;       // V, the preset level counted beside vpreset
    double vctrl_at_lock = 0;
    double pump_duty = 0;        // share of a reference period with a pump branch on, in lock
};

ColdStart cold_start(const Parameters& parameters, unsigned n, double divider_phase, double limit);

// Lock point: vctrl where the band's curve meets the target, nearest vpreset.
// Returns false when the band does not reach it.
bool lock_point(const TuningCurve& curve, double target, double vpreset, double& vctrl);

}  // namespace nepmodel
