#include "model/gains.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>

#include "meas/kick.hpp"
#include "model/loop.hpp"
#include "model/span.hpp"

namespace model {

namespace {

std::string trimmed(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

// net currents of both pumps at trim 0, as the loop drives them: into C1, and into the node
// with the sign that raises it
double integral_current(const Params& p, bool up, bool dn)
{
    return (dn ? p.i_cpi_dn * p.dn_ratio(0) : 0.0) - (up ? p.i_cpi_up : 0.0);
}

double prop_current(const Params& p, bool up, bool dn)
{
    const double sinking = (dn ? p.i_cpp_dn * p.dn_ratio(0) : 0.0) - (up ? p.i_cpp_up : 0.0);
    return p.prop_up_raises ? -sinking : sinking;
}

bool finite(double x) { return std::isfinite(x); }

}

Figures::Figures(const std::string& path) : path_(path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError("cannot open figures '" + path + "'");
    std::string raw;
    int line = 0;
    while (std::getline(file, raw)) {
        ++line;
        const std::string content = trimmed(raw.substr(0, raw.find('#')));
        if (content.empty())
            continue;
        const auto fail = [&](const std::string& message) {
            throw ModelError(path + ":" + std::to_string(line) + ": " + message);
        };
        const auto equals = content.find('=');
        if (equals == std::string::npos)
            fail("expected 'name = value'");
        const std::string name = trimmed(content.substr(0, equals));
        const std::string value = trimmed(content.substr(equals + 1));
        char* end = nullptr;
        errno = 0;
        const double number = std::strtod(value.c_str(), &end);
        if (name.empty() || value.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(number))
            fail("'" + content + "' is not a name and a finite number");
        if (!values_.emplace(name, number).second)
            fail(name + " given twice");
    }
}

double Figures::operator[](const std::string& name) const
{
    const auto found = values_.find(name);
    if (found == values_.end())
        throw ModelError(path_ + ": missing " + name);
    return found->second;
}

Params with_kick_gains(Params p, const SignGains& up, const SignGains& dn, double skew, int band, int n)
{
    if (!(skew > 0.0))
        throw ModelError("the trains' skew must be positive");
    const double f = n * p.f_ref;
    const double period = p.period();
    const double ratio = p.dn_ratio(0);
    const TuningCurve& curve = p.bands[band];
    const double v = locked_state(p, band, n).vctrl;
    const double tuning = std::fabs(curve.at(v + 1e-6) - curve.at(v - 1e-6)) / 2e-6;

    // proportional: a pulse of I over the skew leaves an area I·skew·R on the node, which gains the
    // ring K·I·skew·R cycles, so g = K·σ·I·R/f with UP moving the node by σ = ±1 and DN by −σ
    const double sense = p.prop_up_raises ? 1.0 : -1.0;
    const double k_up = up.g * f / (sense * p.i_cpp_up * p.r_prop);
    const double k_dn = dn.g * f / (sense * p.i_cpp_dn * ratio * p.r_prop);
    p.k_prop_above = p.prop_up_raises ? k_up : k_dn;
    p.k_prop_below = p.prop_up_raises ? k_dn : k_up;

    // integral: an event of error e steps the ring by |F'|·I·e/C1, so h = |F'|·I·T/(C1·f), and a leak
    // speeds it by |F'|·I_leak·T/C1 more each cycle, which a train reads as h_leak = |F'|·I_leak·T²/(C1·f·skew)
    // added to h at UP and taken from it at DN. The two signs are split this way, with equal pumps,
    // because unequal pumps would also pump in every reset overlap.
    const double h = 0.5 * (up.h + dn.h);
    const double h_leak = 0.5 * (up.h - dn.h);
    p.i_cpi_up = h * p.c1 * f / (tuning * period);
    p.i_cpi_dn = p.i_cpi_up / ratio;
    p.vctrl_leak = h_leak * p.c1 * f * skew / (tuning * period * period);
    return p;
}

ModelKick model_kick(const Params& params, const KickSetup& setup)
{
    const double period = params.period();
    const double skew = setup.skew;
    if (!finite(skew) || skew == 0.0)
        throw ModelError("the kick skew must be a nonzero number");
    if (setup.cycles < setup.steady_first + 3 || setup.steady_first < 0)
        throw ModelError("a kick train needs at least three cycles after its first steady cycle");
    if (!(setup.lead > std::fabs(skew)) || std::fabs(skew) + params.t_ov + setup.lead >= period)
        throw ModelError("the skew, the reset overlap and the lead do not fit in a reference period");
    if (setup.band < 0 || setup.band >= band_count)
        throw ModelError("band " + std::to_string(setup.band) + " outside 0 .. 7");
    if (!(setup.vctrl >= params.vctrl_lo && setup.vctrl <= params.vctrl_hi))
        throw ModelError("the kick's vctrl lies outside the control window");
    if (setup.baseline != 0 && setup.baseline < 3)
        throw ModelError("a baseline with the pumps on needs at least three zero-skew cycles");

    Controls controls;
    controls.band = setup.band;
    controls.trim = 0;
    controls.pump_en = true;
    LoopState state;
    state.vctrl = setup.vctrl;

    double phase = 0.0;
    auto run_to = [&](double t, bool up, bool dn) {
        const Span span(params, controls, state, integral_current(params, up, dn), prop_current(params, up, dn));
        const double length = t - state.time;
        phase += span.phase(length);
        span.update(state, length);
        state.time = t;
    };

    // reference edge k at (k + 1) T; the first pump turns on at the earlier edge, both are on from
    // the later one and off a reset overlap after it
    std::vector<double> marks;
    const bool up_first = skew > 0.0;
    const int edges = setup.baseline + setup.cycles;
    for (int k = 0; k <= edges; ++k) {
        const double reference = (k + 1) * period;
        run_to(reference - setup.lead, false, false);
        marks.push_back(phase);
        if (k == edges)
            break;
        const double s = k < setup.baseline ? 0.0 : skew;
        run_to(std::min(reference, reference + s), false, false);
        if (s != 0.0)
            run_to(std::max(reference, reference + s), up_first, !up_first);
        run_to(std::max(reference, reference + s) + params.t_ov, true, true);
    }

    // the free-running rate, or that of the last three zero-skew edges
    const int b = setup.baseline;
    const double rate =
        b == 0 ? params.bands[setup.band].at(setup.vctrl) : (marks[b - 1] - marks[b - 3]) / (2.0 * period);

    ModelKick kick;
    for (int k = b; k < edges; ++k)
        kick.advance.push_back((marks[k + 1] - marks[k]) / rate - period);

    const meas::Line steady = meas::steady_line(kick.advance, setup.steady_first);
    kick.g = steady.intercept / skew;
    kick.h = steady.slope / skew;
    return kick;
}

PropGains fit_prop_gains(const Params& params, KickSetup setup, double g_up, double g_dn)
{
    if (!finite(g_up) || !finite(g_dn))
        throw ModelError("the measured gains must be numbers");
    if (!(setup.skew > 0.0))
        throw ModelError("give the skew of the UP train, which is positive");
    const double skew = setup.skew;

    // the side of the node's rest that each train drives
    Params p = params;
    double& k_up_side = p.prop_up_raises ? p.k_prop_above : p.k_prop_below;
    double& k_dn_side = p.prop_up_raises ? p.k_prop_below : p.k_prop_above;
    const double sense = p.prop_up_raises ? 1.0 : -1.0;

    // first guess K = g f / (I R), with the sign that speeds the ring for a positive g
    const double rate = params.bands[setup.band].at(setup.vctrl);
    k_up_side = sense * g_up * rate / (params.i_cpp_up * params.r_prop);
    k_dn_side = sense * g_dn * rate / (params.i_cpp_dn * params.r_prop);

    auto gain = [&](double s) {
        KickSetup train = setup;
        train.skew = s;
        return model_kick(p, train).g;
    };

    // g is affine in the gain of the side that a train drives, as long as the node stays on that
    // side; secant steps, alternating between the sides, absorb what crosses over
    auto solve = [&](double& k, double s, double target) {
        double k0 = k, g0 = gain(s);
        double k1 = k0 == 0.0 ? sense * 1e9 : 1.1 * k0;
        for (int step = 0; step < 8; ++step) {
            k = k1;
            const double g1 = gain(s);
            if (std::fabs(g1 - target) < 1e-7)
                return;
            if (g1 == g0)
                throw ModelError("the model's kick gain does not move with the node's gain");
            const double next = k1 + (target - g1) * (k1 - k0) / (g1 - g0);
            k0 = k1;
            g0 = g1;
            k1 = next;
        }
        k = k1;
    };
    for (int round = 0; round < 6; ++round) {
        solve(k_up_side, skew, g_up);
        solve(k_dn_side, -skew, g_dn);
        if (std::fabs(gain(skew) - g_up) < 1e-6 && std::fabs(gain(-skew) - g_dn) < 1e-6)
            break;
    }

    PropGains result;
    KickSetup up = setup, dn = setup;
    dn.skew = -skew;
    result.up = model_kick(p, up);
    result.dn = model_kick(p, dn);
    if (!(std::fabs(result.up.g - g_up) < 1e-5 && std::fabs(result.dn.g - g_dn) < 1e-5))
        throw ModelError("the node's gains did not converge on the measured kick gains");
    if (!(sense * k_up_side >= 0.0))
        throw ModelError("the UP gain of " + std::to_string(g_up)
                         + " needs the ring to slow where UP drives the node, which the model refuses");
    result.k_below = p.k_prop_below;
    result.k_above = p.k_prop_above;
    return result;
}

double curve_at(const TuningCurve& curve, double vctrl)
{
    const auto& v = curve.points();
    if (v.size() < 2)
        throw ModelError("a tuning curve needs two points");
    if (vctrl >= v.front() && vctrl <= v.back())
        return curve.at(vctrl);
    const std::size_t i = vctrl < v.front() ? 0 : v.size() - 2;
    const double f0 = curve.at(v[i]), f1 = curve.at(v[i + 1]);
    return f0 + (vctrl - v[i]) * (f1 - f0) / (v[i + 1] - v[i]);
}

CurveShift fit_curve_shift(const Params& nominal, int band, const std::vector<CurvePoint>& points)
{
    if (band < 0 || band >= band_count)
        throw ModelError("band " + std::to_string(band) + " outside 0 .. 7");
    if (points.empty())
        throw ModelError("no measured point to move the curves through");
    for (const auto& point : points)
        if (!finite(point.vctrl) || !(point.freq > 0.0) || !finite(point.freq)
            || point.vctrl < nominal.vctrl_lo - 0.1 || point.vctrl > nominal.vctrl_hi + 0.1)
            throw ModelError("a measured point is not a vctrl in the window and a positive frequency");
    const TuningCurve& curve = nominal.bands[band];

    // the best ratio for a shift, and the relative rms that it leaves
    const bool with_ratio = points.size() > 1;
    auto residue = [&](double shift, double& ratio) {
        double sum = 0.0;
        for (const auto& point : points) {
            const double f = curve_at(curve, point.vctrl + shift);
            if (!(f > 0.0))
                return std::numeric_limits<double>::infinity();
            sum += std::log(point.freq / f);
        }
        ratio = with_ratio ? std::exp(sum / points.size()) : 1.0;
        double squares = 0.0;
        for (const auto& point : points) {
            const double e = ratio * curve_at(curve, point.vctrl + shift) / point.freq - 1.0;
            squares += e * e;
        }
        return std::sqrt(squares / points.size());
    };

    // coarse grid over +-0.15 V, then a golden-section search about the best point
    double best = 0.0, ratio = 1.0, lowest = std::numeric_limits<double>::infinity();
    for (double shift = -0.15; shift <= 0.15 + 1e-12; shift += 0.0005) {
        const double r = residue(shift, ratio);
        if (r < lowest) {
            lowest = r;
            best = shift;
        }
    }
    if (!finite(lowest))
        throw ModelError("no shift of band " + std::to_string(band) + " reaches the measured points");
    double a = best - 0.0005, b = best + 0.0005;
    const double golden = 0.5 * (std::sqrt(5.0) - 1.0);
    for (int step = 0; step < 60; ++step) {
        const double c = b - golden * (b - a), d = a + golden * (b - a);
        double unused;
        if (residue(c, unused) < residue(d, unused))
            b = d;
        else
            a = c;
    }

    CurveShift result;
    result.shift = 0.5 * (a + b);
    result.rms = residue(result.shift, result.ratio);
    for (int k = 0; k < band_count; ++k) {
        const auto& v = nominal.bands[k].points();
        std::vector<double> freq;
        for (double x : v) {
            const double f = result.ratio * curve_at(nominal.bands[k], x + result.shift);
            if (!(f > 0.0))
                throw ModelError("band " + std::to_string(k) + " moved by the seed's shift falls to zero");
            freq.push_back(f);
        }
        for (std::size_t i = 1; i < freq.size(); ++i)
            if (!(freq[i] < freq[i - 1]))
                throw ModelError("band " + std::to_string(k) + " does not fall with vctrl");
        result.bands.emplace_back(v, freq);
    }
    return result;
}

double zero_skew_leak(const Params& params, double slope, double skew)
{
    if (!std::isfinite(slope) || !std::isfinite(skew) || std::fabs(skew) >= 0.5 * params.period())
        throw ModelError("the slope and a skew within half a reference period are needed");
    const double up = params.t_ov + std::max(skew, 0.0);
    const double dn = params.t_ov + std::max(-skew, 0.0);
    const double pumped = params.f_ref * (params.i_cpi_dn * params.dn_ratio(0) * dn - params.i_cpi_up * up);
    return pumped - params.c1 * slope;
}

EventCharge zero_skew_charge(const Params& params, double slope, double prop_shift, double skew)
{
    if (!std::isfinite(slope) || !std::isfinite(prop_shift) || !std::isfinite(skew)
        || std::fabs(skew) >= 0.5 * params.period())
        throw ModelError("the slope, the shift and a skew within half a reference period are needed");
    const double late = std::max(skew, 0.0);
    const double early = std::max(-skew, 0.0);
    const double sign = params.prop_up_raises ? 1.0 : -1.0;
    EventCharge charge;
    charge.integral = params.c1 * slope * params.period() + params.i_cpi_up * late
                      - params.i_cpi_dn * params.dn_ratio(0) * early;
    charge.proportional = prop_shift * params.period() / params.r_prop
                          - sign * (params.i_cpp_up * late - params.i_cpp_dn * params.dn_ratio(0) * early);
    return charge;
}

}
