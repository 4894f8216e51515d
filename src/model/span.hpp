#pragma once

#include <cmath>
#include <vector>

#include "model/loop.hpp"

namespace model {

// vctrl and v_prop over one span of constant pumps and controls, t from the start of the span
struct Motion {
    // vctrl: a ramp, or a relaxation towards v_end while held
    double v_start = 0.0;
    double slope = 0.0;
    double v_end = 0.0;
    double tau_v = 0.0;

    // v_prop - prop_rest(vctrl): a fast and a slow part, each relaxing towards its own end value
    double fast_start = 0.0;
    double fast_end = 0.0;
    double tau_fast = 1.0;
    double slow_start = 0.0;
    double slow_end = 0.0;
    double tau_slow = 1.0;

    bool relaxing() const { return tau_v > 0.0; }

    double vctrl(double t) const;
    double mean_vctrl(double t0, double t1) const;
    double time_of_vctrl(double v) const;

    double fast(double t) const { return fast_end + (fast_start - fast_end) * std::exp(-t / tau_fast); }
    double slow(double t) const { return slow_end + (slow_start - slow_end) * std::exp(-t / tau_slow); }
    double deviation(double t) const { return fast(t) + slow(t); }

    double deviation_integral(double t0, double t1) const;

    // time of the one extremum of the deviation, if it has one
    double deviation_turn() const;
};

// one span between events: a first motion, and a second one from the time vctrl meets an edge
// of the control window
class Span {
public:
    Span(const Params& params, const Controls& controls, const LoopState& state, double i_int, double i_prop);

    double vctrl(double t) const { return t < clamp_at_ ? first_.vctrl(t) : bound_; }

    // ring cycles over [0, t]
    double phase(double t) const;

    // time at which the ring has gained `cycles`, or never within t_limit
    double time_of_phase(double cycles, double t_limit) const;

    void update(LoopState& state, double t) const;

private:
    struct Regime {
        const Motion* motion;
        double start;
        double end;
    };

    std::vector<Regime> regimes(double t) const;
    double frequency(const Motion& m, double t) const;
    double piece_phase(const Motion& m, double t0, double t1) const;
    double solve_piece(const Motion& m, double t0, double t1, double cycles, double gain) const;
    std::vector<double> pieces(const Motion& m, double length) const;

    const Params& params_;
    const TuningCurve& curve_;
    double k_below_;
    double k_above_;
    Motion first_;
    Motion second_;
    double bound_;
    double clamp_at_ = never;
};

}
