#include "meas/loop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>

#include "meas/crossing.hpp"
#include "meas/integral.hpp"
#include "meas/spectrum.hpp"

namespace meas {

namespace {

constexpr int samples_per_clk_period = 64;
constexpr double lock_drift_limit = 2e-12;

// keeps a spotless synthetic spectrum finite
constexpr double spur_floor_dbc = -300.0;

double nearest_offset(const std::vector<double>& edges, double t)
{
    auto after = std::lower_bound(edges.begin(), edges.end(), t);
    double best = std::numeric_limits<double>::infinity();
    if (after != edges.end())
        best = *after - t;
    if (after != edges.begin() && t - *(after - 1) < std::fabs(best))
        best = *(after - 1) - t;
    return best;
}

double dbc(double power, double carrier)
{
    if (power <= 0.0)
        return spur_floor_dbc;
    return std::max(spur_floor_dbc, 10.0 * std::log10(power / carrier));
}

std::string time_ns(double t)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4f ns", t * 1e9);
    return text;
}

}

std::vector<PhaseError> phase_errors(const std::vector<double>& ref, const std::vector<double>& fb)
{
    if (ref.size() < 2)
        throw MeasError("phase error needs at least 2 reference edges");
    const double half_period = 0.5 * (ref.back() - ref.front()) / static_cast<double>(ref.size() - 1);

    std::vector<PhaseError> errors;
    for (std::size_t k = 0; k < ref.size(); ++k) {
        const double error = nearest_offset(fb, ref[k]);
        errors.push_back({k, ref[k], error, std::fabs(error) < half_period});
    }
    return errors;
}

std::vector<int> edges_per_cycle(const std::vector<double>& clk, const std::vector<double>& ref,
                                 std::size_t first, std::size_t last)
{
    // count between boundaries half a clock period away from the typical clk edge, because
    // a clk edge that sits on a reference edge would move between cycles with 1 fs of noise
    const double period_estimate = (ref[last] - ref[first]) / static_cast<double>(last - first);
    std::vector<double> delays;
    for (std::size_t j = first; j < last; ++j) {
        const auto next = std::lower_bound(clk.begin(), clk.end(), ref[j]);
        if (next != clk.end() && *next < ref[j + 1])
            delays.push_back(*next - ref[j]);
    }
    double shift = 0.0;
    if (delays.size() > 1 && clk.size() > 1) {
        std::nth_element(delays.begin(), delays.begin() + delays.size() / 2, delays.end());
        const auto edge = std::lower_bound(clk.begin(), clk.end(), ref[first]);
        if (edge != clk.end() && edge + 1 != clk.end()) {
            const double clk_period = *(edge + 1) - *edge;
            if (clk_period < 0.5 * period_estimate)
                shift = delays[delays.size() / 2] - 0.5 * clk_period;
        }
    }

    std::vector<int> counts;
    for (std::size_t j = first; j < last; ++j) {
        const auto begin = std::lower_bound(clk.begin(), clk.end(), ref[j] + shift);
        const auto end = std::lower_bound(clk.begin(), clk.end(), ref[j + 1] + shift);
        counts.push_back(static_cast<int>(end - begin));
    }
    return counts;
}

Spur reference_spur(const std::vector<double>& t, const std::vector<double>& clk,
                    double start, double span, int n, int cycles)
{
    const std::size_t carrier_nominal = static_cast<std::size_t>(n) * cycles;
    const std::size_t count = samples_per_clk_period * carrier_nominal;
    // each sample is the mean of clk over its own bin, not a point value, because point
    // sampling aliases the edge harmonics onto the spurs (+1.2 dB at beta = 0.01)
    auto samples = bin_means(t, clk, start, span, count);

    double mean = 0.0;
    for (double sample : samples)
        mean += sample;
    mean /= static_cast<double>(count);
    for (double& sample : samples)
        sample -= mean;

    // carrier at f = N * f_ref is bin N * K, the spurs K bins either side
    const auto power = power_spectrum(samples);
    std::size_t carrier = carrier_nominal - 2;
    for (std::size_t bin = carrier_nominal - 2; bin <= carrier_nominal + 2; ++bin)
        if (power[bin] > power[carrier])
            carrier = bin;

    const double p_carrier = band_power(power, carrier);
    if (!(p_carrier > 0.0))
        throw MeasError("clk has no carrier at N * f_ref");
    const double p_lower = band_power(power, carrier - cycles);
    const double p_upper = band_power(power, carrier + cycles);

    Spur spur;
    spur.lower_dbc = dbc(p_lower, p_carrier);
    spur.upper_dbc = dbc(p_upper, p_carrier);
    spur.worst_dbc = dbc(std::max(p_lower, p_upper), p_carrier);
    return spur;
}

double supply_power(const std::vector<double>& t, const std::vector<double>& current, double vdd,
                    double from, double to)
{
    return -vdd * mean_over(t, current, from, to);
}

namespace {

struct Window {
    std::size_t first;
    std::size_t last;
};

// phase errors over the last K reference cycles up to the window's end, every one matched
Window judge_window(LoopFigures& figures, const std::vector<double>& ref, const std::vector<double>& fb,
                    const std::string& ref_name, const std::string& fb_name, const LoopSettings& settings)
{
    const int cycles = settings.cycles;
    const std::size_t usable = static_cast<std::size_t>(
        std::upper_bound(ref.begin(), ref.end(), settings.window_end) - ref.begin());
    if (usable < static_cast<std::size_t>(cycles) + 2)
        throw MeasError(std::to_string(usable) + " rising edges on " + ref_name + " up to the window's end, need "
                        + std::to_string(cycles + 2) + " for " + std::to_string(cycles) + " cycles");
    if (fb.empty())
        throw MeasError("no rising edge on " + fb_name);
    const std::size_t last = usable - 1;
    const std::size_t first = last - cycles;

    figures.trajectory = phase_errors(ref, fb);
    double error_sum = 0.0;
    double error_min = std::numeric_limits<double>::infinity();
    double error_max = -error_min;
    for (std::size_t k = first; k <= last; ++k) {
        const auto& sample = figures.trajectory[k];
        if (!sample.matched)
            throw MeasError("no " + fb_name + " edge within half a reference period of the " + ref_name
                            + " edge at " + time_ns(sample.t_ref));
        error_sum += sample.error;
        error_min = std::min(error_min, sample.error);
        error_max = std::max(error_max, sample.error);
    }
    const double static_error = error_sum / static_cast<double>(cycles + 1);
    figures.phase_error_ps = static_error * 1e12;
    figures.phase_drift_ps = (error_max - error_min) * 1e12;
    figures.phase_excursion_ps = std::max(error_max - static_error, static_error - error_min) * 1e12;

    // the first span of `cycles` cycles up to the window's end whose errors all lie within the
    // band of their own mean
    figures.hold_k = -1;
    for (std::size_t k = 0; k + cycles <= last && figures.hold_k < 0; ++k) {
        if (ref[k] < settings.hold_from)
            continue;
        double sum = 0.0, low = std::numeric_limits<double>::infinity(), high = -low;
        bool matched = true;
        for (std::size_t j = k; j <= k + cycles && matched; ++j) {
            const auto& sample = figures.trajectory[j];
            matched = sample.matched;
            sum += sample.error;
            low = std::min(low, sample.error);
            high = std::max(high, sample.error);
        }
        const double mean = sum / static_cast<double>(cycles + 1);
        if (matched && high - mean <= settings.hold_band && mean - low <= settings.hold_band)
            figures.hold_k = static_cast<long>(k);
    }
    return {first, last};
}

void judge_counts(LoopFigures& figures, const std::vector<int>& counts, int n)
{
    figures.cycle_count_min = *std::min_element(counts.begin(), counts.end());
    figures.cycle_count_max = *std::max_element(counts.begin(), counts.end());
    figures.locked = figures.cycle_count_min == n && figures.cycle_count_max == n
                     && figures.phase_drift_ps * 1e-12 < lock_drift_limit;
}

void check_settings(const LoopSettings& settings)
{
    if (settings.n < 2)
        throw MeasError("N must be at least 2");
    if (settings.cycles < 1)
        throw MeasError("cycles must be at least 1");
    if (!(settings.vdd > 0.0))
        throw MeasError("vdd must be positive");
    if (!(settings.hold_band > 0.0))
        throw MeasError("the hold band must be positive");
}

}

LoopFigures measure_loop(const Wave& wave, const LoopColumns& columns, const LoopSettings& settings)
{
    check_settings(settings);
    const auto& t = wave.time;
    const double level = 0.5 * settings.vdd;
    const auto ref = rising_edges(t, wave.column(columns.ref), level);
    const auto fb = rising_edges(t, wave.column(columns.fb), level);
    const auto clk = rising_edges(t, wave.column(columns.clk), level);
    const auto& supply = wave.column(columns.supply);

    LoopFigures figures;
    const auto window = judge_window(figures, ref, fb, columns.ref, columns.fb, settings);
    judge_counts(figures, edges_per_cycle(clk, ref, window.first, window.last), settings.n);

    const double start = ref[window.first];
    const double span = ref[window.last] - start;
    figures.spur = reference_spur(t, wave.column(columns.clk), start, span, settings.n, settings.cycles);
    figures.power_mw = supply_power(t, supply, settings.vdd, start, ref[window.last]) * 1e3;
    return figures;
}

std::vector<int> phase_counts(const std::vector<double>& t, const std::vector<double>& phase, double freq,
                              const std::vector<double>& ref, std::size_t first, std::size_t last)
{
    if (!(freq > 0.0))
        throw MeasError("the clock frequency must be positive");
    std::vector<double> cycles;
    for (std::size_t j = first; j <= last; ++j) {
        if (ref[j] < t.front() || ref[j] > t.back())
            throw MeasError("reference edge outside the phase column");
        const auto next = std::lower_bound(t.begin(), t.end(), ref[j]);
        const std::size_t i = std::max<std::size_t>(1, static_cast<std::size_t>(next - t.begin()));
        const double share = t[i] > t[i - 1] ? (ref[j] - t[i - 1]) / (t[i] - t[i - 1]) : 1.0;
        cycles.push_back(freq * ref[j] + phase[i - 1] + share * (phase[i] - phase[i - 1]));
    }

    // count between boundaries half a cycle away from where the reference edges fall, because a
    // boundary at an edge would move a count between cycles with rounding
    double sum_cos = 0.0, sum_sin = 0.0;
    for (double c : cycles) {
        sum_cos += std::cos(2 * M_PI * c);
        sum_sin += std::sin(2 * M_PI * c);
    }
    const double boundary = std::atan2(sum_sin, sum_cos) / (2 * M_PI) + 0.5;
    std::vector<int> counts;
    for (std::size_t j = 1; j < cycles.size(); ++j)
        counts.push_back(static_cast<int>(std::floor(cycles[j] - boundary) - std::floor(cycles[j - 1] - boundary)));
    return counts;
}

std::vector<double> phase_clock(const std::vector<double>& t, const std::vector<double>& phase, double freq,
                                double from, double to, int per_cycle, std::vector<double>& grid)
{
    if (!(freq > 0.0) || per_cycle < 4 || !(to > from))
        throw MeasError("a phase clock needs a positive frequency, 4 samples a cycle and a span");
    if (from < t.front() || to > t.back())
        throw MeasError("the phase clock's span lies outside the phase column");
    // one sample past each end, so that the spectrum's bins reach both edges of the span
    const double step = 1.0 / (freq * per_cycle);
    const std::size_t count = static_cast<std::size_t>(std::ceil((to - from) / step)) + 3;
    grid.clear();
    std::vector<double> clock;
    std::size_t i = 1;
    for (std::size_t j = 0; j < count; ++j) {
        const double x = std::min(std::max(from + (static_cast<double>(j) - 1.0) * step, t.front()), t.back());
        while (i + 1 < t.size() && t[i] < x)
            ++i;
        const double share = t[i] > t[i - 1] ? (x - t[i - 1]) / (t[i] - t[i - 1]) : 1.0;
        const double cycles = freq * x + phase[i - 1] + share * (phase[i] - phase[i - 1]);
        grid.push_back(x);
        clock.push_back(std::sin(2 * M_PI * (cycles - std::floor(cycles))));
    }
    return clock;
}

LoopFigures measure_settle(const Wave& wave, const std::string& ref_column, const std::string& fb_column,
                           const std::string& phase_column, double freq, const LoopSettings& settings)
{
    check_settings(settings);
    const auto& t = wave.time;
    const double level = 0.5 * settings.vdd;
    const auto ref = rising_edges(t, wave.column(ref_column), level);
    const auto fb = rising_edges(t, wave.column(fb_column), level);

    LoopFigures figures;
    const auto window = judge_window(figures, ref, fb, ref_column, fb_column, settings);
    const auto& phase = wave.column(phase_column);
    judge_counts(figures, phase_counts(t, phase, freq, ref, window.first, window.last), settings.n);

    const double start = ref[window.first];
    const double span = ref[window.last] - start;
    std::vector<double> grid;
    const auto clock = phase_clock(t, phase, freq, start, ref[window.last], samples_per_clk_period, grid);
    figures.spur = reference_spur(grid, clock, start, span, settings.n, settings.cycles);
    figures.power_mw = 0.0;
    return figures;
}

}
