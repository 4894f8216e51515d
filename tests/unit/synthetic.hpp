#pragma once

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <map>
#include <random>
#include <string>
#include <vector>

#include "meas/wave.hpp"

namespace synthetic {

constexpr double pi = 3.14159265358979323846;

// trapezoid pulses, each rising edge centred on its listed time
struct PulseTrain {
    std::vector<double> rises;
    double rise_time = 20e-12;
    double fall_time = 20e-12;
    double width = 1e-9;   // top, from end of rise to start of fall
    double low = 0.0;
    double high = 0.7;

    double value(double t) const
    {
        auto after = std::upper_bound(rises.begin(), rises.end(), t + 0.5 * rise_time);
        if (after == rises.begin())
            return low;
        const double start = *(after - 1) - 0.5 * rise_time;
        const double x = t - start;
        if (x < rise_time)
            return low + (high - low) * x / rise_time;
        if (x < rise_time + width)
            return high;
        if (x < rise_time + width + fall_time)
            return high - (high - low) * (x - rise_time - width) / fall_time;
        return low;
    }

    std::vector<double> corners() const
    {
        std::vector<double> points;
        for (double rise : rises) {
            const double start = rise - 0.5 * rise_time;
            points.insert(points.end(), {start, start + rise_time, start + rise_time + width,
                                         start + rise_time + width + fall_time});
        }
        return points;
    }
};

// random steps between step_min and step_max, plus every corner exactly, as a simulator
// lands on source breakpoints
inline std::vector<double> time_grid(double end, double step_min, double step_max,
                                     std::vector<double> corners, std::uint32_t seed)
{
    std::mt19937 generator(seed);
    std::vector<double> grid{0.0};
    while (grid.back() < end) {
        const double unit = static_cast<double>(generator()) / 4294967296.0;
        grid.push_back(std::min(end, grid.back() + step_min + (step_max - step_min) * unit));
    }
    for (double corner : corners)
        if (corner > 0.0 && corner < end)
            grid.push_back(corner);
    std::sort(grid.begin(), grid.end());

    std::vector<double> kept{grid.front()};
    for (double t : grid)
        if (t - kept.back() > 1e-15)
            kept.push_back(t);
    return kept;
}

// clock whose rising edges (mid level) fall on integer values of its phase in cycles
struct Clock {
    double rise_fraction = 0.02;
    double low = 0.0;
    double high = 0.7;

    double value(double phase, double amplitude_scale = 1.0) const
    {
        double u = phase + 0.5 * rise_fraction;
        u -= std::floor(u);
        double shape;
        if (u < rise_fraction)
            shape = u / rise_fraction;
        else if (u < 0.5)
            shape = 1.0;
        else if (u < 0.5 + rise_fraction)
            shape = 1.0 - (u - 0.5) / rise_fraction;
        else
            shape = 0.0;
        const double mid = 0.5 * (low + high);
        return mid + amplitude_scale * (low + (high - low) * shape - mid);
    }
};

struct LoopCase {
    int n = 16;
    int ref_cycles = 20;
    double ref_period = 2.5e-9;
    double first_ref = 1e-9;
    double vdd = 0.7;
    double fb_lag = 37e-12;        // t_fb - t_ref
    double window_drift = 0.0;     // added to the lag linearly over the last `window` cycles
    int window = 16;
    double clk_delay = 40e-12;     // clk edge after the reference edge
    std::map<int, int> counts;     // reference cycle -> clk edges in it, N elsewhere
    double pm_index = 0.0;         // radians, at f_ref
    double am_depth = 0.0;         // at f_ref, in phase with cos
    bool square_current = false;
    double current = -5e-3;        // constant supply current
};

struct SquareCurrent {
    static constexpr double period = 625e-12;
    static constexpr double low = -2e-3;
    static constexpr double high = -10e-3;
    static constexpr double edge = 10e-12;
    static constexpr double width = 450e-12;

    // trapezoid mean, the edges counted at their midpoint
    static double mean()
    {
        const double on = width + edge;
        return (high * on + low * (period - on)) / period;
    }
};

inline std::vector<double> ref_edges(const LoopCase& c)
{
    std::vector<double> edges;
    for (int k = 0; k <= c.ref_cycles; ++k)
        edges.push_back(c.first_ref + k * c.ref_period);
    return edges;
}

inline meas::Wave loop_wave(const LoopCase& c, std::uint32_t seed = 1)
{
    const double end = c.first_ref + (c.ref_cycles + 0.4) * c.ref_period;

    PulseTrain ref;
    ref.rises = ref_edges(c);
    ref.width = 0.5 * c.ref_period - ref.rise_time;
    ref.high = c.vdd;

    PulseTrain fb = ref;
    const int window_first = c.ref_cycles - c.window;
    for (int k = 0; k <= c.ref_cycles; ++k) {
        double lag = c.fb_lag;
        if (k > window_first)
            lag += c.window_drift * (k - window_first) / c.window;
        fb.rises[k] += lag;
    }

    PulseTrain supply;
    supply.rise_time = supply.fall_time = SquareCurrent::edge;
    supply.width = SquareCurrent::width;
    supply.low = SquareCurrent::low;
    supply.high = SquareCurrent::high;
    for (double t = 0.25e-9; t < end; t += SquareCurrent::period)
        supply.rises.push_back(t);

    // clk phase at each reference edge
    std::vector<double> anchors{-c.clk_delay * c.n / c.ref_period};
    for (int k = 0; k < c.ref_cycles; ++k) {
        const auto found = c.counts.find(k);
        anchors.push_back(anchors.back() + (found == c.counts.end() ? c.n : found->second));
    }
    const auto ref_times = ref_edges(c);
    auto clk_phase = [&](double t) {
        const double slope = c.n / c.ref_period;
        double phase;
        if (t <= ref_times.front()) {
            phase = anchors.front() + slope * (t - ref_times.front());
        } else if (t >= ref_times.back()) {
            phase = anchors.back() + slope * (t - ref_times.back());
        } else {
            const auto k = static_cast<std::size_t>((t - c.first_ref) / c.ref_period);
            const double x = (t - ref_times[k]) / c.ref_period;
            phase = anchors[k] + x * (anchors[k + 1] - anchors[k]);
        }
        return phase + c.pm_index / (2 * pi) * std::sin(2 * pi * (t - c.first_ref) / c.ref_period);
    };

    Clock clock;
    clock.rise_fraction = 3e-12 * c.n / c.ref_period;
    clock.high = c.vdd;

    auto corners = ref.corners();
    const auto fb_corners = fb.corners();
    corners.insert(corners.end(), fb_corners.begin(), fb_corners.end());
    if (c.square_current) {
        const auto supply_corners = supply.corners();
        corners.insert(corners.end(), supply_corners.begin(), supply_corners.end());
    }

    meas::Wave wave;
    wave.time = time_grid(end, 0.2e-12, 1.2e-12, corners, seed);
    wave.names = {"v(ref)", "v(fb)", "v(clk)", "i(vdd)"};
    wave.columns.assign(4, {});
    for (double t : wave.time) {
        const double am = 1.0 + c.am_depth * std::cos(2 * pi * (t - c.first_ref) / c.ref_period);
        wave.columns[0].push_back(ref.value(t));
        wave.columns[1].push_back(fb.value(t));
        wave.columns[2].push_back(clock.value(clk_phase(t), am));
        wave.columns[3].push_back(c.square_current ? supply.value(t) : c.current);
    }
    return wave;
}

// monitor sweep: one skew and one captured code a reference period, and one more reference
// edge that closes the last period
struct MonitorCase {
    double vdd = 0.7;
    double period = 1e-9;
    double first_ref = 1e-9;
    double capture = 0.55;         // code of a period appears this fraction of a period after its edge
    int bits = 20;
    std::vector<double> skews;     // t_fb - t_ref
    std::vector<int> codes;
};

// skews from -70 to +70 ps in 2 ps steps, code = base + number of boundaries below the skew
inline MonitorCase monitor_staircase(const std::vector<double>& boundaries, int base)
{
    MonitorCase c;
    for (int k = 0; k <= 70; ++k) {
        const double skew = (-70.0 + 2.0 * k) * 1e-12;
        c.skews.push_back(skew);
        c.codes.push_back(base + static_cast<int>(std::count_if(boundaries.begin(), boundaries.end(),
                                                                 [skew](double b) { return b < skew; })));
    }
    return c;
}

inline meas::Wave monitor_wave(const MonitorCase& c, std::uint32_t seed = 1)
{
    const std::size_t periods = c.skews.size();
    const double edge = 10e-12;
    const double end = c.first_ref + (periods + 0.3) * c.period;

    PulseTrain ref;
    ref.high = c.vdd;
    ref.width = 0.5 * c.period - ref.rise_time;
    for (std::size_t k = 0; k <= periods; ++k)
        ref.rises.push_back(c.first_ref + k * c.period);
    PulseTrain fb = ref;
    fb.rises.pop_back();
    for (std::size_t k = 0; k < periods; ++k)
        fb.rises[k] += c.skews[k];

    std::vector<double> captures;
    for (std::size_t k = 0; k < periods; ++k)
        captures.push_back(ref.rises[k] + c.capture * c.period);
    auto bit_value = [&](int bit, double t) {
        const auto after = std::upper_bound(captures.begin(), captures.end(), t);
        if (after == captures.begin())
            return 0.0;
        const std::size_t k = static_cast<std::size_t>(after - captures.begin()) - 1;
        const double now = bit < c.codes[k] ? c.vdd : 0.0;
        const double before = k > 0 && bit < c.codes[k - 1] ? c.vdd : 0.0;
        const double x = (t - captures[k]) / edge;
        return x >= 1.0 ? now : before + (now - before) * x;
    };

    auto corners = ref.corners();
    const auto fb_corners = fb.corners();
    corners.insert(corners.end(), fb_corners.begin(), fb_corners.end());
    for (double t : captures)
        corners.insert(corners.end(), {t, t + edge});

    meas::Wave wave;
    wave.time = time_grid(end, 4e-12, 16e-12, corners, seed);
    wave.names = {"v(ref)", "v(fb)"};
    for (int bit = 0; bit < c.bits; ++bit)
        wave.names.push_back("v(m" + std::to_string(bit) + ")");
    wave.columns.assign(wave.names.size(), {});
    for (double t : wave.time) {
        wave.columns[0].push_back(ref.value(t));
        wave.columns[1].push_back(fb.value(t));
        for (int bit = 0; bit < c.bits; ++bit)
            wave.columns[2 + bit].push_back(bit_value(bit, t));
    }
    return wave;
}

}
