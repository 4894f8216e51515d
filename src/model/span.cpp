#include "model/span.hpp"

#include <algorithm>

namespace model {

namespace {

constexpr double time_resolution = 1e-16;

// (e^{-t0/tau} - e^{-t1/tau}) tau, without cancellation over short spans
double decay_integral(double tau, double t0, double t1)
{
    return -tau * std::exp(-t0 / tau) * std::expm1(-(t1 - t0) / tau);
}

}

double Motion::vctrl(double t) const
{
    return relaxing() ? v_end + (v_start - v_end) * std::exp(-t / tau_v) : v_start + slope * t;
}

double Motion::mean_vctrl(double t0, double t1) const
{
    if (!relaxing() || t1 - t0 < time_resolution)
        return vctrl(0.5 * (t0 + t1));
    return v_end + (v_start - v_end) * decay_integral(tau_v, t0, t1) / (t1 - t0);
}

double Motion::time_of_vctrl(double v) const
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

double Motion::deviation_integral(double t0, double t1) const
{
    return (fast_end + slow_end) * (t1 - t0) + (fast_start - fast_end) * decay_integral(tau_fast, t0, t1)
           + (slow_start - slow_end) * decay_integral(tau_slow, t0, t1);
}

double Motion::deviation_turn() const
{
    const double a = (fast_start - fast_end) / tau_fast;
    const double b = (slow_start - slow_end) / tau_slow;
    if (a == 0.0 || b == 0.0 || tau_fast == tau_slow || -b / a <= 0.0)
        return never;
    const double t = std::log(-b / a) / (1.0 / tau_slow - 1.0 / tau_fast);
    return t > 0.0 ? t : never;
}

Span::Span(const Params& params, const Controls& controls, const LoopState& state, double i_int, double i_prop)
    : params_(params), curve_(params.bands[controls.band]), bound_(std::nan(""))
{
    // the node's gains follow the band's frequency at the span's start, which moves little within a span
    const double scale = params.prop_gain_scale(curve_.at(state.vctrl));
    k_below_ = scale * params.k_prop_below;
    k_above_ = scale * params.k_prop_above;

    const double share = params.prop_slow_share;
    const double tau_fast = params.r_prop * params.c_prop;
    Motion& m = first_;
    m.v_start = std::clamp(state.vctrl, params.vctrl_lo, params.vctrl_hi);
    m.fast_start = state.prop_fast;
    m.slow_start = state.prop_slow;
    m.tau_fast = tau_fast;
    m.tau_slow = params.prop_slow_tau;
    m.slow_end = share * i_prop * params.r_prop;
    m.fast_end = (1.0 - share) * i_prop * params.r_prop;

    // v_prop lags its rest by tau_fast times its slope while vctrl ramps; while vctrl is held,
    // tau_hold is far longer than tau_fast, so the lag is left out there
    if (controls.vctrl_hold) {
        m.tau_v = params.tau_hold;
        m.v_end = params.vctrl_hold + i_int * params.tau_hold / params.c1;
    } else {
        m.slope = i_int / params.c1;
        m.fast_end -= tau_fast * params.prop_rest_slope * m.slope;

    }

    // window edge that the motion heads for, and when it gets there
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
    second_.fast_end = (1.0 - share) * i_prop * params.r_prop;

}

double Span::phase(double t) const
{
    double total = 0.0;
    for (const auto& [motion, start, end] : regimes(t)) {
        const auto cuts = pieces(*motion, end - start);
        for (std::size_t i = 0; i + 1 < cuts.size(); ++i)
            total += piece_phase(*motion, cuts[i], cuts[i + 1]);
    }
    return total;
}

double Span::time_of_phase(double cycles, double t_limit) const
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

void Span::update(LoopState& state, double t) const
{
    const Motion& m = t < clamp_at_ ? first_ : second_;
    const double local = t < clamp_at_ ? t : t - clamp_at_;
    state.vctrl = vctrl(t);
    state.prop_fast = m.fast(local);
    state.prop_slow = m.slow(local);
}

std::vector<Span::Regime> Span::regimes(double t) const
{
    if (t <= clamp_at_)
        return {{&first_, 0.0, t}};
    return {{&first_, 0.0, clamp_at_}, {&second_, clamp_at_, t}};
}

double Span::frequency(const Motion& m, double t) const
{
    const double deviation = m.deviation(t);
    const double gain = deviation < 0.0 ? k_below_ : k_above_;
    return curve_.at(m.vctrl(t)) + gain * deviation;
}

// F is linear and the deviation keeps its sign within a piece, so both integrate exactly
double Span::piece_phase(const Motion& m, double t0, double t1) const
{
    if (t1 <= t0)
        return 0.0;
    const double middle = m.deviation(0.5 * (t0 + t1));
    const double gain = middle < 0.0 ? k_below_ : k_above_;
    const double cycles = (t1 - t0) * curve_.at(m.mean_vctrl(t0, t1)) + gain * m.deviation_integral(t0, t1);
    if (cycles < 0.0)
        throw ModelError("ring frequency below zero; check k_prop against the pump currents");
    return cycles;
}

double Span::solve_piece(const Motion& m, double t0, double t1, double cycles, double gain) const
{
    if (frequency(m, t0) < 0.0 || frequency(m, t1) < 0.0)
        throw ModelError("ring frequency below zero; check k_prop against the pump currents");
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
std::vector<double> Span::pieces(const Motion& m, double length) const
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

}
