#include "meas/kick.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "meas/integral.hpp"
#include "meas/wave.hpp"

namespace meas {

double ring_phase(const std::vector<double>& edges, double t)
{
    if (edges.size() < 2 || t < edges.front() || t >= edges.back())
        throw MeasError("ring phase asked outside the clock edges");
    const auto next = std::upper_bound(edges.begin(), edges.end(), t);
    const std::size_t i = static_cast<std::size_t>(next - edges.begin()) - 1;
    return static_cast<double>(i) + (t - edges[i]) / (edges[i + 1] - edges[i]);
}

namespace {

std::vector<double> edges_from(const std::vector<double>& ref, double from)
{
    std::vector<double> result;
    for (double edge : ref)
        if (edge >= from)
            result.push_back(edge);
    return result;
}

}

KickFigures measure_kick(const std::vector<double>& ref, const std::vector<double>& clk,
                         const std::vector<double>& t, const std::vector<double>& node,
                         const KickSettings& settings)
{
    if (settings.skew == 0)
        throw MeasError("kick skew is zero");
    if (settings.cycles < settings.steady_first + 3)
        throw MeasError("too few train cycles for the steady fit");

    // free-running rate from the baseline cycles
    std::vector<double> base;
    for (double edge : ref)
        if (edge >= settings.baseline_from && edge < settings.baseline_to)
            base.push_back(edge);
    if (base.size() < 3)
        throw MeasError("fewer than 3 baseline reference edges");
    const double lead = settings.lead;
    const double cycles_per_second = (ring_phase(clk, base.back() - lead) - ring_phase(clk, base.front() - lead))
                                     / (base.back() - base.front());
    const RunningIntegral area(t, node);
    const double node_base = (area.at(base.back()) - area.at(base.front())) / (base.back() - base.front());

    // train cycles
    const auto train = edges_from(ref, settings.train_from);
    if (train.size() < static_cast<std::size_t>(settings.cycles) + 1)
        throw MeasError(std::to_string(train.size()) + " train reference edges, need "
                        + std::to_string(settings.cycles + 1));
    KickFigures figures{};
    std::vector<double> fast(settings.cycles), slow(settings.cycles);
    for (int j = 0; j < settings.cycles; ++j) {
        const double start = train[j], end = train[j + 1];
        const double gained = ring_phase(clk, end - lead) - ring_phase(clk, start - lead)
                              - cycles_per_second * (end - start);
        figures.advance.push_back(gained / cycles_per_second);
        const double split = std::min(start + settings.fast_span, end);
        fast[j] = area.at(split) - area.at(start) - node_base * (split - start);
        slow[j] = area.at(end) - area.at(split) - node_base * (end - split);
    }

    // steady state: advance = a + b k
    const int first = settings.steady_first;
    const int count = settings.cycles - first;
    const Line steady = steady_line(figures.advance, first);
    const double slope = steady.slope;
    const double intercept = steady.intercept;
    double residue = 0;
    for (int k = first; k < settings.cycles; ++k) {
        const double e = figures.advance[k] - intercept - slope * k;
        residue += e * e;
    }

    figures.g_first = figures.advance[0] / settings.skew;
    figures.g_steady = intercept / settings.skew;
    figures.h = slope / settings.skew;
    figures.fit_rms = std::sqrt(residue / count);
    figures.fast_first = fast[0];
    double fast_sum = 0, slow_sum = 0;
    for (int k = first; k < settings.cycles; ++k) {
        fast_sum += fast[k];
        slow_sum += slow[k];
    }
    figures.fast_steady = fast_sum / count;
    figures.slow_steady = slow_sum / count;
    return figures;
}

KickPair pair_kicks(double g_up, double h_up, double g_dn, double h_dn)
{
    if (!(g_up > 0) || !(g_dn > 0))
        throw MeasError("a proportional gain is not positive, so the pump acts with the wrong sign");
    if (!(h_up > 0) || !(h_dn > 0))
        throw MeasError("an integral gain is not positive");
    KickPair pair;
    pair.sign_ratio = g_dn / g_up;
    pair.g_mean = (g_up + g_dn) / 2;
    pair.h_mean = (h_up + h_dn) / 2;
    pair.zeta = (pair.g_mean + pair.h_mean) / (2 * std::sqrt(pair.h_mean));
    return pair;
}

GainShift worst_gain_shift(double g_nominal, const std::vector<double>& shifted)
{
    if (!(g_nominal > 0))
        throw MeasError("the nominal proportional gain is not positive");
    if (shifted.empty())
        throw MeasError("no shifted gain to compare");
    GainShift result{-1, 0};
    for (std::size_t i = 0; i < shifted.size(); ++i) {
        if (!(shifted[i] > 0))
            throw MeasError("a shifted proportional gain is not positive");
        const double shift = std::fabs(shifted[i] / g_nominal - 1);
        if (shift > result.shift)
            result = {shift, i};
    }
    return result;
}

Monotonic check_monotonic(const std::vector<double>& x, const std::vector<double>& y, bool rising)
{
    if (x.size() != y.size() || x.size() < 3)
        throw MeasError("a monotonic check needs at least 3 points");
    Monotonic result{true, INFINITY, -INFINITY};
    for (std::size_t i = 1; i < x.size(); ++i) {
        if (!(x[i] > x[i - 1]))
            throw MeasError("the monotonic check's x does not rise");
        const double slope = (y[i] - y[i - 1]) / (x[i] - x[i - 1]) * (rising ? 1 : -1);
        result.slope_min = std::min(result.slope_min, slope);
        result.slope_max = std::max(result.slope_max, slope);
        if (!(slope > 0))
            result.monotonic = false;
    }
    return result;
}

}
