#include "model/loop.hpp"

#include <algorithm>
#include <cmath>

namespace model {

namespace {

constexpr double time_resolution = 1e-16;

// (e^{-t0/tau} - e^{-t1/tau}) tau, without cancellation over short spans
double decay_integral(double tau, double t0, double t1)
{
    return -tau * std::exp(-t0 / tau) * std::expm1(-(t1 - t0) / tau);
}

// vctrl and vbp over one span of constant pumps and controls, t from the start of the span
struct Motion {
    // vctrl: a ramp, or a relaxation towards v_end while held
    double v_start = 0.0;
    double slope = 0.0;
    double v_end = 0.0;
    double tau_v = 0.0;

    // vbp - vbp_rest(vctrl): a fast and a slow part, each relaxing towards its own end value
    double fast_start = 0.0;
    double fast_end = 0.0;
    double tau_fast = 1.0;
    double slow_start = 0.0;
    double slow_end = 0.0;
    double tau_slow = 1.0;

    bool relaxing() const { return tau_v > 0.0; }

    double vctrl(double t) const
    {
        return relaxing() ? v_end + (v_start - v_end) * std::exp(-t / tau_v) : v_start + slope * t;
    }

    double mean_vctrl(double t0, double t1) const
    {
        if (!relaxing() || t1 - t0 < time_resolution)
            return vctrl(0.5 * (t0 + t1));
        return v_end + (v_start - v_end) * decay_integral(tau_v, t0, t1) / (t1 - t0);
    }

    double time_of_vctrl(double v) const
    {
        if (relaxing()) {
            const double ratio = (v - v_end) / (v_start - v_end);
            return ratio > 0.0 && ratio <= 1.0 ? -tau_v * std::log(ratio) : never;
        }
        if (slope == 0.0)
            return never;
        const double t = (v - v_start) / slope;
        return t >= 0.0 ? t : never;
    }

    double fast(double t) const { return fast_end + (fast_start - fast_end) * std::exp(-t / tau_fast); }
    double slow(double t) const { return slow_end + (slow_start - slow_end) * std::exp(-t / tau_slow); }
    double deviation(double t) const { return fast(t) + slow(t); }

    double deviation_integral(double t0, double t1) const
    {
        return (fast_end + slow_end) * (t1 - t0) + (fast_start - fast_end) * decay_integral(tau_fast, t0, t1)
               + (slow_start - slow_end) * decay_integral(tau_slow, t0, t1);
    }

    // time of the one extremum of the deviation, if it has one
    double deviation_turn() const
    {
        const double a = (fast_start - fast_end) / tau_fast;
        const double b = (slow_start - slow_end) / tau_slow;
        if (a == 0.0 || b == 0.0 || tau_fast == tau_slow || -b / a <= 0.0)
            return never;
        const double t = std::log(-b / a) / (1.0 / tau_fast - 1.0 / tau_slow);
        return t > 0.0 ? t : never;
    }
};

// one span between events: a first motion, and a second one from the time vctrl meets an edge
// of the control window
class Span {
public:
    Span(const Params& params, const Controls& controls, const LoopState& state, double i_int, double i_prop)
        : params_(params), curve_(params.bands[controls.band])
    {
        const double share = params.vbp_slow_share;
        const double tau_fast = params.r_out * params.c2;
        Motion& m = first_;
        m.v_start = std::clamp(state.vctrl, params.vctrl_lo, params.vctrl_hi);
        m.fast_start = state.vbp_fast;
        m.slow_start = state.vbp_slow;
        m.tau_fast = tau_fast;
        m.tau_slow = params.vbp_slow_tau;
        m.slow_end = share * i_prop * params.r_out;
        m.fast_end = (1.0 - share) * i_prop * params.r_out;

        // vbp lags its rest by tau_fast times its slope while vctrl ramps; while vctrl is held,
        // tau_hold is far longer than tau_fast, so the lag is left out there
        if (controls.vctrl_hold) {
            m.tau_v = params.tau_hold;
            m.v_end = params.vctrl_hold + i_int * params.tau_hold / params.c1;
        } else {
            m.slope = i_int / params.c1;
            m.fast_end -= tau_fast * params.vbp_rest_slope * m.slope;
        }

        const double lo = params.vctrl_lo;
        const double hi = params.vctrl_hi;
        if (m.relaxing())
            bound_ = m.v_end > hi ? hi : m.v_end < lo ? lo : std::nan("");
        else
            bound_ = m.slope > 0.0 ? hi : m.slope < 0.0 ? lo : std::nan("");
        clamp_at_ = std::isnan(bound_) ? never : m.time_of_vctrl(bound_);
        if (!std::isnan(bound_) && m.v_start == bound_)
            clamp_at_ = 0.0;
        if (clamp_at_ == never)
            return;

        second_ = m;
        second_.v_start = bound_;
        second_.slope = 0.0;
        second_.tau_v = 0.0;
        second_.fast_start = m.fast(clamp_at_);
        second_.slow_start = m.slow(clamp_at_);
        second_.fast_end = (1.0 - share) * i_prop * params.r_out;
    }

    double vctrl(double t) const { return t < clamp_at_ ? first_.vctrl(t) : bound_; }

    // ring cycles over [0, t]
    double phase(double t) const
    {
        double total = 0.0;
        for (const auto& [motion, start, end] : regimes(t)) {
            const auto cuts = pieces(*motion, end - start);
            for (std::size_t i = 0; i + 1 < cuts.size(); ++i)
                total += piece_phase(*motion, cuts[i], cuts[i + 1]);
        }
        return total;
    }

    // time at which the ring has gained `cycles`, or never within t_limit
    double time_of_phase(double cycles, double t_limit) const
    {
        if (cycles <= 0.0)
            return 0.0;
        double total = 0.0;
        for (const auto& [motion, start, end] : regimes(t_limit)) {
            const auto cuts = pieces(*motion, end - start);
            for (std::size_t i = 0; i + 1 < cuts.size(); ++i) {
                const double gain = piece_phase(*motion, cuts[i], cuts[i + 1]);
                if (total + gain >= cycles)
                    return start + solve_piece(*motion, cuts[i], cuts[i + 1], cycles - total, gain);
                total += gain;
            }
        }
        return never;
    }

    void update(LoopState& state, double t) const
    {
        const Motion& m = t < clamp_at_ ? first_ : second_;
        const double local = t < clamp_at_ ? t : t - clamp_at_;
        state.vctrl = vctrl(t);
        state.vbp_fast = m.fast(local);
        state.vbp_slow = m.slow(local);
    }

private:
    struct Regime {
        const Motion* motion;
        double start;
        double end;
    };

    std::vector<Regime> regimes(double t) const
    {
        if (t <= clamp_at_)
            return {{&first_, 0.0, t}};
        return {{&first_, 0.0, clamp_at_}, {&second_, clamp_at_, t}};
    }

    double frequency(const Motion& m, double t) const
    {
        const double deviation = m.deviation(t);
        const double gain = deviation < 0.0 ? params_.k_vbp_below : params_.k_vbp_above;
        return curve_.at(m.vctrl(t)) + gain * deviation;
    }

    // F is linear and the deviation keeps its sign within a piece, so both integrate exactly
    double piece_phase(const Motion& m, double t0, double t1) const
    {
        if (t1 <= t0)
            return 0.0;
        const double middle = m.deviation(0.5 * (t0 + t1));
        const double gain = middle < 0.0 ? params_.k_vbp_below : params_.k_vbp_above;
        const double cycles = (t1 - t0) * curve_.at(m.mean_vctrl(t0, t1)) + gain * m.deviation_integral(t0, t1);
        if (cycles < 0.0)
            throw ModelError("ring frequency below zero; check k_vbp against the pump currents");
        return cycles;
    }

    double solve_piece(const Motion& m, double t0, double t1, double cycles, double gain) const
    {
        if (frequency(m, t0) < 0.0 || frequency(m, t1) < 0.0)
            throw ModelError("ring frequency below zero; check k_vbp against the pump currents");
        double low = t0;
        double high = t1;
        double t = t0 + (t1 - t0) * cycles / gain;
        for (int iteration = 0; iteration < 200 && high - low > time_resolution; ++iteration) {
            const double miss = piece_phase(m, t0, t) - cycles;
            if (miss == 0.0)
                return t;
            (miss < 0.0 ? low : high) = t;
            const double freq = frequency(m, t);
            double next = freq > 0.0 ? t - miss / freq : 0.5 * (low + high);
            if (!(next > low && next < high))
                next = 0.5 * (low + high);
            if (std::fabs(next - t) < time_resolution)
                return next;
            t = next;
        }
        return t;
    }

    // cut times in [0, length] between which F is linear and the deviation is monotonic and of one sign
    std::vector<double> pieces(const Motion& m, double length) const
    {
        std::vector<double> cuts = {0.0, length};
        if (length <= 0.0)
            return cuts;

        const double v0 = m.vctrl(0.0);
        const double v1 = m.vctrl(length);
        for (double point : curve_.points())
            if ((point - v0) * (point - v1) < 0.0)
                cuts.push_back(m.time_of_vctrl(point));

        std::vector<double> monotonic = {0.0, length};
        const double turn = m.deviation_turn();
        if (turn < length)
            monotonic.insert(monotonic.begin() + 1, turn);
        for (std::size_t i = 0; i + 1 < monotonic.size(); ++i) {
            double low = monotonic[i];
            double high = monotonic[i + 1];
            const double at_low = m.deviation(low);
            if (at_low * m.deviation(high) >= 0.0)
                continue;
            while (high - low > time_resolution) {
                const double middle = 0.5 * (low + high);
                if ((m.deviation(middle) < 0.0) == (at_low < 0.0))
                    low = middle;
                else
                    high = middle;
            }
            cuts.push_back(0.5 * (low + high));
        }
        if (cuts.size() > 2) {
            std::sort(cuts.begin(), cuts.end());
            for (double& cut : cuts)
                cut = std::clamp(cut, 0.0, length);
        }
        return cuts;
    }

    const Params& params_;
    const TuningCurve& curve_;
    Motion first_;
    Motion second_;
    double bound_ = std::nan("");
    double clamp_at_ = never;
};

}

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

// net current into C1 (integral) or the vbp node (proportional); the pumps mirror the bias, so
// they carry nothing until the ring runs
double Loop::pump_current(bool integral) const
{
    if (!state_.ring_running)
        return 0.0;
    const double up = integral ? params_.i_cpi_up : params_.i_cpp_up;
    const double dn = (integral ? params_.i_cpi_dn : params_.i_cpp_dn) * params_.dn_ratio(controls_.trim);
    return (dn_ ? dn : 0.0) - (up_ ? up : 0.0);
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
