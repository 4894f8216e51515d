#include "model/loop.hpp"

#include <algorithm>
#include <cmath>

#include "model/span.hpp"

namespace model {

Controls FixedController::initial() const
{
    Controls controls;
    controls.band = band_;
    controls.trim = trim_;
    controls.n = n_;
    controls.pump_en = pump_from_ <= 0.0;
    return controls;
}

Controls FixedController::on_edge(const Edge& edge, const Controls& current)
{
    Controls next = current;
    next.pump_en = edge.time >= pump_from_;
    return next;
}

LoopState locked_state(const Params& params, int band, int n)
{
    if (band < 0 || band >= band_count)
        throw ModelError("band " + std::to_string(band) + " outside 0 .. 7");
    if (n <= 0)
        throw ModelError("divide ratio must be positive");
    const double target = n * params.f_ref;
    const double v = params.bands[band].vctrl_for(target);
    if (std::isnan(v) || v < params.vctrl_lo || v > params.vctrl_hi)
        throw ModelError("band " + std::to_string(band) + " does not reach "
                         + std::to_string(target * 1e-9) + " GHz inside the control window");
    LoopState state;
    state.vctrl = v;
    state.ring_phase = n * params.t_div / params.period();
    return state;
}

int monitor_code(const Params& params, double skew)
{
    int code = 0;
    for (int k = 0; k < monitor_taps; ++k)
        if ((k - 10) * params.monitor_tau + params.monitor_offset[k] < skew)
            ++code;
    return code;
}

Loop::Loop(const Params& params, Controller& controller, const Reference& reference, const LoopState& start,
           const Controls& controls)
    : params_(params), controller_(controller), reference_(reference), state_(start), controls_(controls)
{
    if (!controls_.bias_en)
        state_.ring_running = false;
    else if (!state_.ring_running)
        ring_ready_at_ = state_.time + params_.t_bias;
    while (reference_.edge(next_reference_) <= state_.time)
        ++next_reference_;
}

double Loop::next_event() const
{
    double t = std::min({reset_at_, ring_ready_at_, next_capture_, reference_.edge(next_reference_)});
    for (double edge : pending_feedback_)
        t = std::min(t, edge);
    return t;
}

void Loop::run(double t_end)
{
    while (state_.time < t_end) {
        const double t_next = std::min(next_event(), t_end);
        const double t_out = time_of_divider_output(t_next);
        if (t_out <= t_next) {
            advance_to(t_out);
            state_.ring_phase = 0.0;
            if (!feedback_dead_)
                pending_feedback_.push_back(t_out + params_.t_div);
            continue;
        }
        advance_to(t_next);

        // events due now, resets first so that an edge on a reset is kept
        if (reset_at_ <= state_.time) {
            up_ = dn_ = false;
            reset_at_ = never;
        }
        while (!pending_feedback_.empty() && pending_feedback_.front() <= state_.time) {
            pending_feedback_.erase(pending_feedback_.begin());
            on_feedback();
        }
        if (reference_.edge(next_reference_) <= state_.time)
            on_reference();
        if (next_capture_ <= state_.time)
            on_capture();
        if (ring_ready_at_ <= state_.time) {
            state_.ring_running = true;
            ring_ready_at_ = never;
        }
    }
}

double Loop::time_of_divider_output(double t_limit) const
{
    if (!state_.ring_running)
        return never;
    const Span span(params_, controls_, state_, pump_current(true), pump_current(false));
    const double t = span.time_of_phase(controls_.n - state_.ring_phase, t_limit - state_.time);
    return t == never ? never : state_.time + t;
}

// net current into C1 (integral) or the proportional node; the pumps mirror the bias, so
// they carry nothing until the ring runs, while the leak on vctrl never stops
double Loop::pump_current(bool integral) const
{
    const double leak = integral ? -params_.vctrl_leak : 0.0;
    if (!state_.ring_running || pumps_dead_)
        return leak;
    const double up = integral ? params_.i_cpi_up : params_.i_cpp_up;
    const double dn = (integral ? params_.i_cpi_dn : params_.i_cpp_dn) * params_.dn_ratio(controls_.trim);
    const double sinking = (dn_ ? dn : 0.0) - (up_ ? up : 0.0);
    return (!integral && params_.prop_up_raises ? -sinking : sinking) + leak;
}

void Loop::advance_to(double t)
{
    const Span span(params_, controls_, state_, pump_current(true), pump_current(false));
    const double length = t - state_.time;
    if (state_.ring_running)
        state_.ring_phase += span.phase(length);
    span.update(state_, length);
    state_.time = t;
}

void Loop::on_reference()
{
    const double t = state_.time;
    reference_edges_.push_back(t);
    ++next_reference_;
    next_capture_ = t + 0.5 * reference_.period;
    if (controls_.pump_en && reset_at_ == never) {
        up_ = true;
        if (dn_)
            reset_at_ = t + params_.t_ov;
    }
    apply(controller_.on_edge({EdgeKind::reference, t, captured_code_}, controls_));
}

void Loop::on_feedback()
{
    const double t = state_.time;
    feedback_edges_.push_back(t);
    if (first_feedback_since_capture_ == never)
        first_feedback_since_capture_ = t;
    if (controls_.pump_en && reset_at_ == never) {
        dn_ = true;
        if (up_)
            reset_at_ = t + params_.t_ov;
    }
    apply(controller_.on_edge({EdgeKind::feedback, t, captured_code_}, controls_));
}

// the arbiters compare this cycle's reference edge with the first feedback edge since the last
// capture; with no feedback edge every reference tap wins
void Loop::on_capture()
{
    const double skew = first_feedback_since_capture_ - reference_edges_.back();
    captured_code_ = monitor_code(params_, skew);
    monitor_codes_.push_back(captured_code_);
    first_feedback_since_capture_ = never;
    next_capture_ = never;
}

void Loop::apply(const Controls& controls)
{
    if (controls.band < 0 || controls.band >= band_count)
        throw ModelError("controller set band " + std::to_string(controls.band));
    if (controls.n <= 0)
        throw ModelError("controller set N = " + std::to_string(controls.n));
    params_.dn_ratio(controls.trim);

    if (!controls.bias_en) {
        state_.ring_running = false;
        ring_ready_at_ = never;
    } else if (!controls_.bias_en) {
        ring_ready_at_ = state_.time + params_.t_bias;
    }
    if (!controls.pump_en) {
        up_ = dn_ = false;
        reset_at_ = never;
    }
    controls_ = controls;
}

std::vector<double> Loop::phase_errors() const
{
    if (feedback_edges_.empty())
        throw ModelError("no feedback edge in the run");
    std::vector<double> errors;
    for (double t : reference_edges_) {
        const auto after = std::lower_bound(feedback_edges_.begin(), feedback_edges_.end(), t);
        double best = after != feedback_edges_.end() ? *after - t : never;
        if (after != feedback_edges_.begin() && t - *(after - 1) < std::fabs(best))
            best = *(after - 1) - t;
        errors.push_back(best);
    }
    return errors;
}

}
