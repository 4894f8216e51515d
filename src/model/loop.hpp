#pragma once

#include <limits>
#include <vector>

#include "model/params.hpp"

namespace model {

constexpr double never = std::numeric_limits<double>::infinity();

struct Controls {
    int band = 0;
    int trim = 0;
    int n = 16;
    bool pump_en = false;
    bool vctrl_hold = false;
    bool bias_en = true;
};

enum class EdgeKind { reference, feedback };

struct Edge {
    EdgeKind kind;
    double time;
    int monitor_code;   // captured on the last falling reference edge
};

// the control logic, clocked by the reference and feedback edges
class Controller {
public:
    virtual ~Controller() = default;
    virtual Controls on_edge(const Edge& edge, const Controls& current) = 0;
};

// fixed band, trim and N, pumps enabled from the first edge at or after pump_from
class FixedController : public Controller {
public:
    FixedController(int band, int trim, int n, double pump_from)
        : band_(band), trim_(trim), n_(n), pump_from_(pump_from) {}

    Controls initial() const;
    Controls on_edge(const Edge& edge, const Controls& current) override;

private:
    int band_;
    int trim_;
    int n_;
    double pump_from_;
};

// reference edge k (k >= 1) at k T, moved earlier by `step` from edge `step_from` on
struct Reference {
    double period = 2.5e-9;
    long step_from = 1;
    double step = 0.0;

    double edge(long k) const { return k * period - (k >= step_from ? step : 0.0); }
};

struct LoopState {
    double time = 0.0;
    double vctrl = 0.0;
    double prop_fast = 0.0;   // v_prop - prop_rest(vctrl), fast and slow parts
    double prop_slow = 0.0;
    double ring_phase = 0.0;  // ring cycles since the last divider output
    bool ring_running = true;
};

// state locked at zero frequency error in a band: vctrl on the tuning curve, v_prop at rest,
// and the ring phase that puts the feedback edge on the reference edge at t = T
LoopState locked_state(const Params& params, int band, int n);

int monitor_code(const Params& params, double skew);

class Loop {
public:
    Loop(const Params& params, Controller& controller, const Reference& reference, const LoopState& start,
         const Controls& controls);

    void run(double t_end);

    // broken blocks around the logic: pumps that carry no current, a divider that gives no edge
    void break_pumps() { pumps_dead_ = true; }
    void stop_feedback() { feedback_dead_ = true; }

    const LoopState& state() const { return state_; }
    const Controls& controls() const { return controls_; }
    const std::vector<double>& reference_edges() const { return reference_edges_; }
    const std::vector<double>& feedback_edges() const { return feedback_edges_; }
    const std::vector<int>& monitor_codes() const { return monitor_codes_; }

    // t_fb - t_ref with the feedback edge nearest each reference edge
    std::vector<double> phase_errors() const;

private:
    void advance_to(double t);
    double time_of_divider_output(double t_limit) const;
    double pump_current(bool integral) const;
    void on_reference();
    void on_feedback();
    void on_capture();
    void apply(const Controls& controls);
    double next_event() const;

    const Params& params_;
    Controller& controller_;
    Reference reference_;
    LoopState state_;
    Controls controls_;

    bool pumps_dead_ = false;
    bool feedback_dead_ = false;
    bool up_ = false;
    bool dn_ = false;
    double reset_at_ = never;
    double ring_ready_at_ = never;
    long next_reference_ = 1;
    double next_capture_ = never;
    std::vector<double> pending_feedback_;
    double first_feedback_since_capture_ = never;
    int captured_code_ = 10;

    std::vector<double> reference_edges_;
    std::vector<double> feedback_edges_;
    std::vector<int> monitor_codes_;
};

}
