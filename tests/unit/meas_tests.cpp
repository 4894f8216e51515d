#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "meas/cli.hpp"
#include "meas/crossing.hpp"
#include "meas/integral.hpp"
#include "meas/loop.hpp"
#include "meas/monitor.hpp"
#include "meas/ringfit.hpp"
#include "meas/wave.hpp"
#include "synthetic.hpp"
#include "kick_tests.hpp"

namespace fs = std::filesystem;
using synthetic::LoopCase;
using synthetic::MonitorCase;

namespace {

fs::path cases_dir = "tests/cases";
fs::path scratch_dir;

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void expect(bool condition, const std::string& what)
{
    if (!condition)
        throw Failure(what);
}

void expect_near(double value, double expected, double tolerance, const std::string& what)
{
    if (!(std::fabs(value - expected) <= tolerance)) {
        std::ostringstream text;
        text << what << " = " << value << ", expected " << expected << " +- " << tolerance;
        throw Failure(text.str());
    }
}

struct Run {
    int status;
    std::string out;
    std::string err;
};

Run estmeas(const std::vector<std::string>& args)
{
    std::ostringstream out;
    std::ostringstream err;
    const int status = meas::run_estmeas(args, out, err);
    return {status, out.str(), err.str()};
}

// every stdout line must read `name = number`
std::map<std::string, double> results(const Run& run)
{
    expect(run.status == 0, "estmeas exit " + std::to_string(run.status) + ": " + run.err);
    std::map<std::string, double> values;
    std::istringstream lines(run.out);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name, equals, number, rest;
        fields >> name >> equals >> number;
        expect(equals == "=" && !(fields >> rest), "unparsed output line '" + line + "'");
        char* end = nullptr;
        const double value = std::strtod(number.c_str(), &end);
        expect(!number.empty() && *end == '\0', "unparsed value in '" + line + "'");
        values[name] = value;
    }
    return values;
}

double get(const std::map<std::string, double>& values, const std::string& name)
{
    const auto found = values.find(name);
    expect(found != values.end(), "no " + name + " in output");
    return found->second;
}

void expect_refused(const std::vector<std::string>& args, const std::string& what)
{
    const Run run = estmeas(args);
    expect(run.status == 2, what + ": exit " + std::to_string(run.status) + ", expected 2");
    expect(run.out.empty(), what + ": stdout not empty");
    expect(!run.err.empty(), what + ": no message on stderr");
}

std::string scratch(const std::string& name)
{
    return (scratch_dir / name).string();
}

std::string case_file(const std::string& name)
{
    const fs::path path = cases_dir / name;
    expect(fs::exists(path), "missing test case " + path.string());
    return path.string();
}

meas::LoopFigures loop_figures(const LoopCase& c, int cycles = 16)
{
    return meas::measure_loop(synthetic::loop_wave(c), {"v(ref)", "v(fb)", "v(clk)", "i(vdd)"},
                              {c.n, c.vdd, cycles});
}

double sideband_dbc(double amplitude)
{
    return 20.0 * std::log10(std::fabs(amplitude) / 2.0);
}

// frequency

void test_edge_times()
{
    synthetic::PulseTrain pulse;
    pulse.rises = {100e-12, 400e-12};
    pulse.rise_time = 10e-12;
    pulse.fall_time = 30e-12;
    pulse.width = 100e-12;
    const auto t = synthetic::time_grid(600e-12, 0.3e-12, 1.7e-12, pulse.corners(), 7);
    std::vector<double> y;
    for (double x : t)
        y.push_back(pulse.value(x));

    const auto rising = meas::rising_edges(t, y, 0.35);
    const auto falling = meas::falling_edges(t, y, 0.35);
    expect(rising.size() == 2 && falling.size() == 2, "two rising and two falling edges");
    expect_near(rising[0] * 1e12, 100.0, 1e-6, "first rising edge ps");
    expect_near(rising[1] * 1e12, 400.0, 1e-6, "second rising edge ps");
    expect_near(falling[0] * 1e12, 100.0 + 5.0 + 100.0 + 15.0, 1e-6, "first falling edge ps");

    // level at the top sample counts as crossed
    const auto at_top = meas::rising_edges({0.0, 1.0, 2.0}, {0.0, 0.7, 0.7}, 0.7);
    expect(at_top.size() == 1 && at_top[0] == 1.0, "y0 < level <= y1 is a rising edge");
}

meas::Wave clock_column(const synthetic::PulseTrain& clock, std::vector<double> time)
{
    meas::Wave wave;
    wave.time = std::move(time);
    wave.names = {"v(clk)"};
    wave.columns.assign(1, {});
    for (double t : wave.time)
        wave.columns[0].push_back(clock.value(t));
    return wave;
}

meas::Wave clock_wave(double freq, double end, std::uint32_t seed)
{
    synthetic::PulseTrain clock;
    const double period = 1.0 / freq;
    clock.rise_time = clock.fall_time = 3e-12;
    clock.width = 0.3 * period - 3e-12;
    for (double t = 20e-12; t < end; t += period)
        clock.rises.push_back(t);
    return clock_column(clock, synthetic::time_grid(end, 0.4e-12, 2.5e-12, {}, seed));
}

void test_freq_known_clock()
{
    meas::write_wave(clock_wave(6.4e9, 10e-9, 3), scratch("clock.txt"));
    const auto values = results(estmeas({"freq", "--wave", scratch("clock.txt"), "--signal", "v(clk)",
                                         "--level", "0.35"}));
    expect_near(get(values, "freq_ghz"), 6.4, 6.4e-3, "freq_ghz");
    expect(get(values, "edges") == 64, "64 rising edges in 10 ns");
}

void test_freq_range_uses_rising_edges()
{
    // rising edges at 1113.75 .. 1895 ps and falling ones at 1004.375 .. 1941.875 ps in range
    meas::write_wave(clock_wave(6.4e9, 10e-9, 4), scratch("clock_range.txt"));
    const std::vector<std::string> base = {"--wave", scratch("clock_range.txt"), "--signal", "v(clk)",
                                           "--level", "0.35", "--from", "1.0e-9", "--to", "1.99e-9"};
    std::vector<std::string> freq = {"freq"}, rising = {"edges"}, falling = {"edges"};
    freq.insert(freq.end(), base.begin(), base.end());
    rising.insert(rising.end(), base.begin(), base.end());
    falling.insert(falling.end(), base.begin(), base.end());
    falling.push_back("--falling");

    const auto values = results(estmeas(freq));
    expect_near(get(values, "freq_ghz"), 6.4, 6.4e-3, "freq_ghz over a range");
    expect(get(values, "edges") == 6, "6 rising edges in range");
    expect(get(results(estmeas(rising)), "edges") == 6, "edges: 6 rising");
    expect(get(results(estmeas(falling)), "edges") == 7, "edges --falling: 7 falling");
}

// loop: lock and phase

void test_loop_locked_cli()
{
    LoopCase c;
    meas::write_wave(synthetic::loop_wave(c), scratch("locked.txt"));
    const auto values = results(estmeas({"loop", "--wave", scratch("locked.txt"), "--ref", "v(ref)", "--fb",
                                         "v(fb)", "--clk", "v(clk)", "--supply", "i(vdd)", "--n", "16",
                                         "--vdd", "0.7", "--trajectory", scratch("trajectory.csv")}));
    expect(get(values, "locked") == 1, "locked");
    expect(get(values, "cycle_count_min") == 16 && get(values, "cycle_count_max") == 16, "16 clk edges a cycle");
    expect_near(get(values, "phase_error_ps"), 37.0, 0.1, "phase_error_ps");
    expect_near(get(values, "phase_drift_ps"), 0.0, 0.01, "phase_drift_ps");
    expect_near(get(values, "power_mw"), 3.5, 3.5e-3, "power_mw");
    expect(get(values, "spur_dbc") < -70.0, "spur of a clean clock below -70 dBc");
    expect_near(get(values, "phase_excursion_ps"), 0.0, 0.01, "phase_excursion_ps");
    expect(get(values, "hold_k") == 0, "held from the first reference edge");
    expect(values.size() == 11, "11 result lines");

    std::ifstream csv(scratch("trajectory.csv"));
    std::string line;
    std::getline(csv, line);
    expect(line == "k,t_ref_ns,phase_error_ps", "trajectory header");
    int rows = 0;
    while (std::getline(csv, line)) {
        int k;
        double t_ns, error_ps;
        expect(std::sscanf(line.c_str(), "%d,%lf,%lf", &k, &t_ns, &error_ps) == 3, "trajectory row " + line);
        expect(k == rows, "trajectory k in order");
        expect_near(t_ns, 1.0 + 2.5 * k, 1e-5, "trajectory t_ref_ns");
        expect_near(error_ps, 37.0, 0.01, "trajectory phase_error_ps");
        ++rows;
    }
    expect(rows == c.ref_cycles + 1, "one trajectory row per reference edge");
}

void test_loop_phase_sign()
{
    LoopCase c;
    c.fb_lag = -37e-12;
    const auto figures = loop_figures(c);
    expect_near(figures.phase_error_ps, -37.0, 0.1, "phase_error_ps with fb early");
    expect(figures.locked, "locked with fb early");
}

void test_nearest_fb_edge()
{
    // unequal neighbours in both orders
    const auto before_closer = meas::phase_errors({0.0, 1e-9}, {-30e-12, 50e-12, 0.97e-9, 1.05e-9});
    expect_near(before_closer[0].error * 1e12, -30.0, 1e-9, "nearest fb edge before");
    expect_near(before_closer[1].error * 1e12, -30.0, 1e-9, "nearest fb edge before, second");
    const auto after_closer = meas::phase_errors({0.0, 1e-9}, {-50e-12, 30e-12, 0.95e-9, 1.03e-9});
    expect_near(after_closer[0].error * 1e12, 30.0, 1e-9, "nearest fb edge after");
    expect_near(after_closer[1].error * 1e12, 30.0, 1e-9, "nearest fb edge after, second");
}

void test_loop_cycle_count()
{
    // first and last cycle of the window, which holds reference cycles 4 .. 19
    LoopCase short_cycle;
    short_cycle.counts[4] = 15;
    const auto slow = loop_figures(short_cycle);
    expect(!slow.locked, "15 edges in one cycle is not locked");
    expect(slow.cycle_count_min == 15 && slow.cycle_count_max == 16, "counts 15 .. 16");

    LoopCase long_cycle;
    long_cycle.counts[19] = 17;
    const auto fast = loop_figures(long_cycle);
    expect(!fast.locked, "17 edges in one cycle is not locked");
    expect(fast.cycle_count_min == 16 && fast.cycle_count_max == 17, "counts 16 .. 17");

    LoopCase before_window;
    before_window.counts[3] = 15;
    const auto settled = loop_figures(before_window);
    expect(settled.locked, "a slip before the window leaves the loop locked");
    expect(settled.cycle_count_min == 16, "window excludes cycle 3");

    LoopCase short_window;
    short_window.counts[11] = 15;
    expect(loop_figures(short_window, 8).locked, "an 8-cycle window excludes cycle 11");
    expect(!loop_figures(short_window, 9).locked, "a 9-cycle window holds cycle 11");
}

void test_count_clk_on_reference_edge()
{
    // clk edges land 0.3 ps either side of the reference edges, alternately
    const double ref_period = 2.5e-9;
    const int n = 16;
    std::vector<double> ref;
    for (int k = 0; k <= 8; ++k)
        ref.push_back(1e-9 + k * ref_period);
    std::vector<double> clk;
    for (int k = 0; k <= 8 * n; ++k) {
        double t = 1e-9 + k * ref_period / n;
        if (k % n == 0)
            t += (k / n) % 2 ? -0.3e-12 : 0.3e-12;
        clk.push_back(t);
    }
    const auto counts = meas::edges_per_cycle(clk, ref, 0, 8);
    for (int count : counts)
        expect(count == n, "16 edges in every cycle with clk on the reference edge");

    clk.erase(clk.begin() + 3 * n + 5);
    const auto missing = meas::edges_per_cycle(clk, ref, 0, 8);
    expect(*std::min_element(missing.begin(), missing.end()) == n - 1, "a missing edge still counts 15");
}

void test_loop_drift()
{
    for (double drift : {5e-12, -5e-12}) {
        LoopCase c;
        c.window_drift = drift;
        const auto figures = loop_figures(c);
        const std::string what = "drift " + std::to_string(drift * 1e12) + " ps";
        expect(!figures.locked, what + " is not locked");
        expect_near(figures.phase_drift_ps, 5.0, 0.01, what + ": phase_drift_ps");
        expect_near(figures.phase_error_ps, 37.0 + 0.5 * drift * 1e12, 0.1, what + ": phase_error_ps");
    }

    LoopCase small;
    small.window_drift = 1.5e-12;
    const auto figures = loop_figures(small);
    expect(figures.locked, "1.5 ps drift is locked");
    expect_near(figures.phase_drift_ps, 1.5, 0.01, "phase_drift_ps");
}

void test_loop_window_end()
{
    // cycle 19, the last, holds 17 clocks; a window that ends at edge 19 leaves it out
    LoopCase c;
    c.counts[19] = 17;
    expect(!loop_figures(c).locked, "the last cycle's extra clock is in the default window");
    meas::LoopSettings settings{c.n, c.vdd, 16};
    settings.window_end = c.first_ref + 19.04 * c.ref_period;
    const auto early = meas::measure_loop(synthetic::loop_wave(c), {"v(ref)", "v(fb)", "v(clk)", "i(vdd)"}, settings);
    expect(early.locked && early.cycle_count_max == 16, "a window ending at edge 19 is locked");
    expect(early.trajectory.size() == 21, "the trajectory still holds every edge");

    meas::write_wave(synthetic::loop_wave(c), scratch("window_end.txt"));
    const std::vector<std::string> base = {"loop", "--wave", scratch("window_end.txt"), "--ref", "v(ref)", "--fb", "v(fb)",
                                           "--clk", "v(clk)", "--supply", "i(vdd)", "--n", "16", "--vdd", "0.7"};
    auto ending = [&](const std::string& to) {
        auto args = base;
        args.insert(args.end(), {"--to", to});
        return args;
    };
    expect(get(results(estmeas(ending("48.6e-9"))), "locked") == 1, "--to before the last cycle");
    expect(get(results(estmeas(ending("51.1e-9"))), "locked") == 0, "--to after it");
    expect_refused(ending("38e-9"), "a window end that leaves 15 cycles");
    expect_refused(ending("late"), "garbled --to");
}

// a pulse of `period` / 2 from `rise`, with 20 ps ramps centred on its edges, so that a crossing
// at half its height lies exactly on the edge
double ramp_pulse(double x, double rise, double period)
{
    const double ramp = 20e-12;
    const double up = std::clamp((x - rise) / ramp + 0.5, 0.0, 1.0);
    const double down = std::clamp((rise + period / 2 - x) / ramp + 0.5, 0.0, 1.0);
    return 0.7 * std::min(up, down);
}

meas::Wave lag_wave(const std::vector<double>& lags)
{
    // reference at 400 MHz from 1 ns and a feedback edge lags[k] after reference edge k, with a
    // still phase column
    meas::Wave wave;
    wave.names = {"v(ref)", "v(fb)", "v(phi)"};
    wave.columns.resize(3);
    const double period = 2.5e-9, first = 1e-9;
    const long samples = std::lround((first + (lags.size() - 0.6) * period) / 1e-12);
    for (long i = 0; i <= samples; ++i) {
        const double x = i * 1e-12;
        const long k = static_cast<long>(std::floor((x - first) / period));
        double ref = 0.0, fb = 0.0;
        for (long j = k - 1; j <= k + 1; ++j) {
            if (j < 0 || j >= static_cast<long>(lags.size()))
                continue;
            ref = std::max(ref, ramp_pulse(x, first + j * period, period));
            fb = std::max(fb, ramp_pulse(x, first + j * period + lags[j], period));
        }
        wave.time.push_back(x);
        wave.columns[0].push_back(ref);
        wave.columns[1].push_back(fb);
        wave.columns[2].push_back(0.0);
    }
    return wave;
}

void test_hold_start()
{
    // error 5 ps plus 20 ps halving every cycle: within 2 ps of the static error from edge 4 on
    std::vector<double> lags;
    for (int k = 0; k < 30; ++k)
        lags.push_back(5e-12 + 20e-12 * std::pow(0.5, k));
    meas::LoopSettings settings{16, 0.7, 16};
    const auto falling = meas::measure_settle(lag_wave(lags), "v(ref)", "v(fb)", "v(phi)", 6.4e9, settings);
    expect(falling.hold_k == 4, "hold from edge 4, not " + std::to_string(falling.hold_k));
    expect_near(falling.phase_error_ps, 5.0, 0.02, "static error");
    settings.hold_band = 3e-12;
    const auto wider = meas::measure_settle(lag_wave(lags), "v(ref)", "v(fb)", "v(phi)", 6.4e9, settings);
    expect(wider.hold_k == 3, "a 3 ps band holds from edge 3");

    // a later excursion of either sign moves the hold past it
    for (double spike : {3e-12, -3e-12}) {
        auto spiked = lags;
        spiked[8] += spike;
        settings.hold_band = 2e-12;
        const auto figures = meas::measure_settle(lag_wave(spiked), "v(ref)", "v(fb)", "v(phi)", 6.4e9, settings);
        expect(figures.hold_k == 9, "hold after the spike at edge 8, not " + std::to_string(figures.hold_k));
        meas::LoopSettings later = settings;
        later.hold_from = 1e-9 + 11.5 * 2.5e-9;
        expect(meas::measure_settle(lag_wave(spiked), "v(ref)", "v(fb)", "v(phi)", 6.4e9, later).hold_k == 12,
               "no span starts before the hold's start time");
        auto late = lags;
        late[20] += spike;
        const auto window = meas::measure_settle(lag_wave(late), "v(ref)", "v(fb)", "v(phi)", 6.4e9, settings);
        expect_near(window.phase_excursion_ps, 3.0 - 3.0 / 17, 0.05, "excursion of a spike in the window");
        expect(window.hold_k == -1, "no 16 cycles clear of a spike at edge 20");
    }

    // an error that swings by 5 ps every cycle never holds
    std::vector<double> swinging;
    for (int k = 0; k < 30; ++k)
        swinging.push_back(k % 2 ? 7.5e-12 : 2.5e-12);
    expect(meas::measure_settle(lag_wave(swinging), "v(ref)", "v(fb)", "v(phi)", 6.4e9, settings).hold_k == -1,
           "a swinging error never holds");
}

void test_settle_phase_spur()
{
    // the phase column modulated at f_ref by beta radians gives sidebands of beta / 2
    for (double beta : {0.01, 0.04}) {
        auto wave = lag_wave(std::vector<double>(24, 10e-12));
        for (std::size_t i = 0; i < wave.time.size(); ++i)
            wave.columns[2][i] = beta / (2 * M_PI) * std::sin(2 * M_PI * 400e6 * wave.time[i]);
        const auto figures = meas::measure_settle(wave, "v(ref)", "v(fb)", "v(phi)", 6.4e9, {16, 0.7, 16});
        const std::string what = "beta " + std::to_string(beta);
        expect_near(figures.spur.lower_dbc, sideband_dbc(beta), 0.5, what + ": lower sideband");
        expect_near(figures.spur.upper_dbc, sideband_dbc(beta), 0.5, what + ": upper sideband");
    }
    const auto still = meas::measure_settle(lag_wave(std::vector<double>(24, 10e-12)), "v(ref)", "v(fb)", "v(phi)",
                                            6.4e9, {16, 0.7, 16});
    expect(still.spur.worst_dbc < -70.0, "a still phase has no spur");
}

// loop: spur

void test_spur_phase_modulation()
{
    for (double beta : {0.01, 0.04}) {
        LoopCase c;
        c.pm_index = beta;
        const auto figures = loop_figures(c);
        const std::string what = "beta " + std::to_string(beta);
        expect(figures.locked, what + ": locked");
        expect_near(figures.spur.worst_dbc, sideband_dbc(beta), 0.5, what + ": spur_dbc");
        expect_near(figures.spur.lower_dbc, sideband_dbc(beta), 0.5, what + ": spur_lower_dbc");
        expect_near(figures.spur.upper_dbc, sideband_dbc(beta), 0.5, what + ": spur_upper_dbc");
    }
}

void test_spur_picks_larger_sideband()
{
    // PM and AM add in the upper sideband and cancel in part in the lower one when the AM is positive
    const double beta = 0.04;
    for (double am : {0.02, -0.02}) {
        LoopCase c;
        c.pm_index = beta;
        c.am_depth = am;
        const auto figures = loop_figures(c);
        const double upper = sideband_dbc(beta + am);
        const double lower = sideband_dbc(beta - am);
        const std::string what = "am " + std::to_string(am);
        expect_near(figures.spur.upper_dbc, upper, 0.5, what + ": spur_upper_dbc");
        expect_near(figures.spur.lower_dbc, lower, 0.5, what + ": spur_lower_dbc");
        expect_near(figures.spur.worst_dbc, std::max(upper, lower), 0.5, what + ": spur_dbc");
    }
}

// loop: power

void test_power()
{
    LoopCase constant;
    constant.current = -5e-3;
    expect_near(loop_figures(constant).power_mw, 3.5, 3.5e-3, "power_mw, 5 mA delivered");

    LoopCase sink;
    sink.current = 5e-3;
    expect_near(loop_figures(sink).power_mw, -3.5, 3.5e-3, "power_mw, 5 mA absorbed");

    LoopCase square;
    square.square_current = true;
    const double expected = -0.7 * synthetic::SquareCurrent::mean() * 1e3;
    expect_near(expected, 5.5216, 1e-4, "square current reference value");
    expect_near(loop_figures(square).power_mw, expected, expected * 1e-3, "power_mw, square current");
}

void test_mean_over()
{
    // ramp y = t on an uneven grid, window ends between samples
    const std::vector<double> t = {0.0, 0.1, 0.35, 0.4, 0.9, 1.0};
    expect_near(meas::mean_over(t, t, 0.05, 0.95), 0.5, 1e-12, "mean of a ramp");
    expect_near(meas::mean_over(t, t, 0.2, 0.3), 0.25, 1e-12, "mean inside one step");
}

meas::Wave clock_at(const std::vector<double>& rises, double end, std::uint32_t seed)
{
    synthetic::PulseTrain clock;
    clock.rise_time = clock.fall_time = 3e-12;
    clock.width = 40e-12;
    clock.rises = rises;
    return clock_column(clock, synthetic::time_grid(end, 0.4e-12, 2.5e-12, clock.corners(), seed));
}

void test_freq_spread()
{
    // periods of 140 and 160 ps in turn: mean 150 ps, every period 1/15 from it
    std::vector<double> rises;
    for (int i = 0; i <= 20; ++i)
        rises.push_back(20e-12 + 150e-12 * i - (i % 2 ? 10e-12 : 0.0));
    meas::write_wave(clock_at(rises, 3.3e-9, 5), scratch("uneven.txt"));
    const std::vector<std::string> uneven = {"freq", "--wave", scratch("uneven.txt"), "--signal", "v(clk)",
                                             "--level", "0.35"};
    auto wide = uneven;
    wide.insert(wide.end(), {"--spread", "0.1"});
    const auto values = results(estmeas(wide));
    expect_near(get(values, "spread"), 1.0 / 15.0, 1e-6, "spread of alternating periods");
    expect_near(get(values, "freq_ghz"), 1e3 / 150.0, 1e-5, "freq_ghz of alternating periods");
    auto tight = uneven;
    tight.insert(tight.end(), {"--spread", "0.05"});
    expect_refused(tight, "alternating periods against --spread 0.05");

    // a regular clock passes, and the same clock with one edge dropped fails
    rises.clear();
    for (int i = 0; i <= 20; ++i)
        rises.push_back(20e-12 + 156.25e-12 * i);
    meas::write_wave(clock_at(rises, 3.4e-9, 6), scratch("regular.txt"));
    const auto regular = results(estmeas({"freq", "--wave", scratch("regular.txt"), "--signal", "v(clk)",
                                          "--level", "0.35", "--spread", "0.02"}));
    expect_near(get(regular, "freq_ghz"), 6.4, 1e-5, "freq_ghz of a regular clock");
    expect(get(regular, "spread") < 1e-6, "spread of a regular clock");
    rises.erase(rises.begin() + 10);
    meas::write_wave(clock_at(rises, 3.4e-9, 6), scratch("dropped.txt"));
    const std::vector<std::string> dropped = {"freq", "--wave", scratch("dropped.txt"), "--signal", "v(clk)",
                                              "--level", "0.35"};
    expect(get(results(estmeas(dropped)), "spread") > 0.8, "spread with a dropped edge");
    auto checked = dropped;
    checked.insert(checked.end(), {"--spread", "0.02"});
    expect_refused(checked, "dropped edge against --spread 0.02");

    for (const std::string bad : {"0", "-0.02", "1.5", "wide", ""})
        expect_refused({"freq", "--wave", scratch("regular.txt"), "--signal", "v(clk)", "--level", "0.35",
                        "--spread", bad},
                       "--spread '" + bad + "'");
}

// garbled input

void test_small_case_reference()
{
    const auto values = results(estmeas({"freq", "--wave", case_file("small_wave.txt"), "--signal", "v(a)",
                                         "--level", "0.35"}));
    expect_near(get(values, "freq_ghz"), 1.0, 1e-9, "freq_ghz of small_wave.txt");
    expect(get(values, "edges") == 3, "3 edges in small_wave.txt");
}

void test_repeated_time_accepted()
{
    const auto values = results(estmeas({"edges", "--wave", case_file("time_repeated.txt"), "--signal", "v(a)",
                                          "--level", "0.35"}));
    expect(get(values, "edges") == 3, "3 rising edges, one across a repeated time point");
}

void test_edge_times_listed()
{
    const auto values = results(estmeas({"edges", "--wave", case_file("time_repeated.txt"), "--signal", "v(a)",
                                          "--level", "0.35", "--times"}));
    expect(get(values, "edges") == 3, "3 edges listed");
    expect_near(get(values, "edge_1"), 0.5e-9, 1e-15, "first rising edge mid-ramp");
    expect_near(get(values, "edge_2"), 1.3e-9, 1e-15, "second rising edge after the repeated time");
    const auto falling = results(estmeas({"edges", "--wave", case_file("time_repeated.txt"), "--signal", "v(a)",
                                           "--level", "0.35", "--times", "--falling"}));
    expect_near(get(falling, "edge_1"), 1.0e-9, 1e-15, "first falling edge");
}

void test_mean_of_column()
{
    // v(b) of the case file holds 0.7 to 0.55 ns and 0.5 from the repeated time at 1.05 ns to 1.55 ns
    const auto early = results(estmeas({"mean", "--wave", case_file("time_repeated.txt"), "--signal", "v(b)",
                                         "--to", "0.5e-9"}));
    expect_near(get(early, "mean"), 0.7, 1e-9, "mean of a constant stretch");
    const auto late = results(estmeas({"mean", "--wave", case_file("time_repeated.txt"), "--signal", "v(b)",
                                        "--from", "1.1e-9", "--to", "1.5e-9"}));
    expect_near(get(late, "mean"), 0.5, 1e-9, "mean after the step at a repeated time");
    expect_refused({"mean", "--wave", case_file("time_repeated.txt"), "--signal", "v(b)", "--from", "2e-9",
                    "--to", "1e-9"},
                   "empty range");
    expect_refused({"mean", "--wave", case_file("nan_value.txt"), "--signal", "v(a)"}, "garbled file");
}

void test_garbled_files()
{
    const std::vector<std::string> garbled = {
        "empty.txt", "no_header.txt", "bad_token.txt", "short_row.txt", "long_row.txt",
        "time_backwards.txt", "nan_value.txt", "one_row.txt", "two_edges.txt",
    };
    for (const auto& name : garbled)
        expect_refused({"freq", "--wave", case_file(name), "--signal", "v(a)", "--level", "0.35"}, name);
    expect_refused({"freq", "--wave", scratch("no_such_file.txt"), "--signal", "v(a)", "--level", "0.35"},
                   "missing file");
    expect_refused({"freq", "--wave", case_file("small_wave.txt"), "--signal", "v(nope)", "--level", "0.35"},
                   "missing column");
    expect_refused({"edges", "--wave", case_file("bad_token.txt"), "--signal", "v(a)", "--level", "0.35"},
                   "edges on bad_token.txt");
}

void test_bad_arguments()
{
    const std::string wave = case_file("small_wave.txt");
    expect_refused({}, "no command");
    expect_refused({"period", "--wave", wave}, "unknown command");
    expect_refused({"freq", "--wave", wave, "--signal", "v(a)"}, "missing --level");
    expect_refused({"freq", "--wave", wave, "--signal", "v(a)", "--level", "half"}, "garbled --level");
    expect_refused({"freq", "--wave", wave, "--signal", "v(a)", "--level", "0.35", "--slope", "1"},
                   "unknown option");
    expect_refused({"freq", "--wave", wave, "--signal", "v(a)", "--level", "0.35", "--level", "0.3"},
                   "repeated option");
    expect_refused({"freq", "--wave", wave, "--signal", "v(a)", "--level", "0.35", "--from", "1.5e-9"},
                   "too few edges after --from");
}

void test_loop_refused()
{
    LoopCase c;
    meas::write_wave(synthetic::loop_wave(c), scratch("loop_ok.txt"));
    const std::vector<std::string> base = {"loop", "--wave", scratch("loop_ok.txt"), "--ref", "v(ref)", "--fb",
                                           "v(fb)", "--clk", "v(clk)", "--supply", "i(vdd)", "--vdd", "0.7"};
    auto with = [&](std::vector<std::string> extra) {
        auto args = base;
        args.insert(args.end(), extra.begin(), extra.end());
        return args;
    };
    expect(estmeas(with({"--n", "16"})).status == 0, "reference run passes");
    expect_refused(with({"--n", "16", "--cycles", "20"}), "K + 2 reference edges needed");
    expect_refused(with({"--n", "0"}), "--n 0");
    expect_refused(with({"--n", "16", "--cycles", "x"}), "garbled --cycles");
    expect_refused(with({}), "missing --n");

    auto no_supply = with({"--n", "16"});
    no_supply[10] = "i(vsupply)";
    expect_refused(no_supply, "missing supply column");

    // fb stuck low
    auto wave = synthetic::loop_wave(c);
    for (double& v : wave.columns[1])
        v = 0.0;
    meas::write_wave(wave, scratch("loop_no_fb.txt"));
    auto no_fb = with({"--n", "16"});
    no_fb[2] = scratch("loop_no_fb.txt");
    expect_refused(no_fb, "fb without edges");

    // fb edges only in the first half of the file
    wave = synthetic::loop_wave(c);
    for (std::size_t i = 0; i < wave.time.size(); ++i)
        if (wave.time[i] > 25e-9)
            wave.columns[1][i] = 0.0;
    meas::write_wave(wave, scratch("loop_fb_lost.txt"));
    auto fb_lost = with({"--n", "16"});
    fb_lost[2] = scratch("loop_fb_lost.txt");
    expect_refused(fb_lost, "fb lost inside the window");

    auto bad_trajectory = with({"--n", "16", "--trajectory", scratch("no_dir/trajectory.csv")});
    expect_refused(bad_trajectory, "unwritable trajectory");
}


// monitor

// code boundaries every 12 ps, the centre one at +1 ps
std::vector<double> even_boundaries()
{
    std::vector<double> boundaries;
    for (int j = 0; j <= 10; ++j)
        boundaries.push_back((-59.0 + 12.0 * j) * 1e-12);
    return boundaries;
}

std::vector<meas::MonitorPoint> monitor_points(const MonitorCase& c)
{
    meas::MonitorColumns columns{"v(ref)", "v(fb)", {}};
    for (int bit = 0; bit < c.bits; ++bit)
        columns.bits.push_back("v(m" + std::to_string(bit) + ")");
    return meas::read_monitor_codes(synthetic::monitor_wave(c), columns, {c.vdd, meas::whole_file_start, 50e-12});
}

std::string monitor_file(const MonitorCase& c, const std::string& name)
{
    meas::write_wave(synthetic::monitor_wave(c), scratch(name));
    return scratch(name);
}

void test_monitor_staircase()
{
    const auto c = synthetic::monitor_staircase(even_boundaries(), 5);
    const auto points = monitor_points(c);
    expect(points.size() == c.skews.size(), "one point a period");
    for (std::size_t k = 0; k < points.size(); ++k) {
        expect_near(points[k].skew * 1e12, c.skews[k] * 1e12, 1e-3, "skew of period " + std::to_string(k));
        expect(points[k].code == c.codes[k], "code of period " + std::to_string(k));
    }
    const auto figures = meas::monitor_figures(points, -60e-12, 60e-12);
    expect_near(figures.step * 1e12, 12.0, 1e-3, "step_ps of a 12 ps staircase");
    expect(figures.monotonic, "staircase is monotonic");
    expect(figures.has_offset, "staircase passes from 10 to 11");
    expect_near(figures.offset * 1e12, 1.0, 1e-3, "offset_ps at the centre boundary");
    expect(figures.code_min == 5 + 1 && figures.code_max == 5 + 10, "codes 6 to 15 inside the window");
}

void test_monitor_wide_step()
{
    auto boundaries = even_boundaries();
    boundaries.erase(boundaries.begin() + 5);   // the one at +1 ps
    const auto figures = meas::monitor_figures(monitor_points(synthetic::monitor_staircase(boundaries, 5)),
                                               -60e-12, 60e-12);
    expect_near(figures.step * 1e12, 24.0, 1e-3, "step_ps with one boundary missing");
    expect(figures.monotonic, "wide step is still monotonic");
    expect_near(figures.offset * 1e12, 13.0, 1e-3, "offset_ps moves to the next boundary");
}

void test_monitor_falling_code()
{
    auto c = synthetic::monitor_staircase(even_boundaries(), 5);
    c.codes[45] -= 1;   // +20 ps reads one below both neighbours
    const auto figures = meas::monitor_figures(monitor_points(c), -60e-12, 60e-12);
    expect(!figures.monotonic, "a falling code reads monotonic 0");

    auto outside = synthetic::monitor_staircase(even_boundaries(), 5);
    outside.codes[2] += 1;   // -66 ps, outside the window
    expect(meas::monitor_figures(monitor_points(outside), -60e-12, 60e-12).monotonic,
           "a fall outside -60 to +60 ps is not judged");
}

void test_monitor_worst_seed()
{
    const std::string even = monitor_file(synthetic::monitor_staircase(even_boundaries(), 5), "monitor_even.txt");
    auto boundaries = even_boundaries();
    boundaries.erase(boundaries.begin() + 5);
    const std::string wide = monitor_file(synthetic::monitor_staircase(boundaries, 5), "monitor_wide.txt");
    auto c = synthetic::monitor_staircase(even_boundaries(), 5);
    c.codes[45] -= 1;
    const std::string falling = monitor_file(c, "monitor_falling.txt");

    auto run = [](const std::string& first, const std::string& second, const std::string& seeds) {
        return results(estmeas({"monitor", "--waves", first + "," + second, "--seeds", seeds, "--vdd", "0.7"}));
    };
    for (const auto& values : {run(even, wide, "3,8"), run(wide, even, "8,3")}) {
        expect_near(get(values, "step_ps"), 24.0, 1e-3, "worst step_ps");
        expect(get(values, "step_worst_seed") == 8, "seed 8 sets the step");
        expect_near(get(values, "seed_3_step_ps"), 12.0, 1e-3, "seed 3 step_ps");
        expect(get(values, "monotonic") == 1, "both seeds monotonic");
    }
    for (const auto& values : {run(even, falling, "1,2"), run(falling, even, "2,1")}) {
        expect(get(values, "monotonic") == 0, "one falling seed makes monotonic 0");
        expect(get(values, "seed_1_monotonic") == 1 && get(values, "seed_2_monotonic") == 0, "each seed's own");
    }
}

void test_monitor_refused()
{
    const auto good = synthetic::monitor_staircase(even_boundaries(), 5);
    const std::string wave = monitor_file(good, "monitor_good.txt");
    auto monitor = [](const std::string& waves, const std::string& seeds) {
        return std::vector<std::string>{"monitor", "--waves", waves, "--seeds", seeds, "--vdd", "0.7"};
    };
    expect(estmeas(monitor(wave, "1")).status == 0, "reference run passes");
    expect_refused(monitor(scratch("no_such_wave.txt"), "1"), "missing wave");
    expect_refused(monitor(case_file("bad_token.txt"), "1"), "garbled wave");
    expect_refused(monitor(case_file("small_wave.txt"), "1"), "wave without code bits");
    expect_refused(monitor(wave + "," + wave, "1"), "two waves for one seed");
    expect_refused(monitor(wave, "x"), "seed that is not a number");
    expect_refused(monitor(wave + ",", "1,2"), "empty wave name");
    expect_refused({"monitor", "--waves", wave, "--seeds", "1"}, "missing --vdd");

    // a bit halfway between the rails when it is read
    auto wave_data = synthetic::monitor_wave(good);
    const double read = 1e-9 + 31 * 1e-9 - 50e-12;
    for (std::size_t i = 0; i < wave_data.time.size(); ++i)
        if (std::fabs(wave_data.time[i] - read) < 100e-12)
            wave_data.columns[2 + 4][i] = 0.35;
    meas::write_wave(wave_data, scratch("monitor_mid_bit.txt"));
    expect_refused(monitor(scratch("monitor_mid_bit.txt"), "1"), "bit at mid-rail");

    // one feedback edge missing
    auto no_fb = good;
    no_fb.skews[20] = 600e-12;
    expect_refused(monitor(monitor_file(no_fb, "monitor_no_fb.txt"), "1"), "period without a feedback edge");

    // two periods at one skew
    auto repeated = good;
    repeated.skews[31] = repeated.skews[30] + 0.05e-12;
    expect_refused(monitor(monitor_file(repeated, "monitor_repeated.txt"), "1"), "two periods at one skew");

    // sweep short of the window
    MonitorCase narrow;
    for (int k = 0; k <= 50; ++k) {
        narrow.skews.push_back((-50.0 + 2.0 * k) * 1e-12);
        narrow.codes.push_back(10);
    }
    expect_refused(monitor(monitor_file(narrow, "monitor_narrow.txt"), "1"), "sweep inside the window");
}

// odd boundaries, so that every one lies inside a 2 ps interval of the refined sweep
const std::vector<double> refine_boundaries = {-51e-12, -39e-12, -25e-12, -13e-12, -1e-12, 11e-12,
                                               25e-12,  37e-12,  49e-12};

// skews in the given order, code = 5 + number of boundaries below the skew
MonitorCase refine_case(const std::vector<double>& skews)
{
    MonitorCase c;
    c.skews = skews;
    for (double skew : skews)
        c.codes.push_back(5 + static_cast<int>(std::count_if(refine_boundaries.begin(), refine_boundaries.end(),
                                                             [skew](double b) { return b < skew; })));
    return c;
}

// -62 to +62 ps in 4 ps steps and one more step to +66 ps
std::vector<double> coarse_skews()
{
    std::vector<double> skews;
    for (int k = 0; k <= 32; ++k)
        skews.push_back((-62.0 + 4.0 * k) * 1e-12);
    return skews;
}

// change_ps column of a table written for one seed
std::vector<double> table_changes(const std::string& path)
{
    std::ifstream file(path);
    expect(static_cast<bool>(file), "table " + path + " written");
    std::string text;
    std::getline(file, text);
    expect(text == "seed,t_ref_ns,skew_ps,code,change_ps", "table header '" + text + "'");
    std::vector<double> changes;
    double last_skew = -1e9;
    while (std::getline(file, text)) {
        std::vector<std::string> fields;
        std::istringstream line(text);
        for (std::string field; std::getline(line, field, ',');)
            fields.push_back(field);
        if (!text.empty() && text.back() == ',')
            fields.push_back("");
        expect(fields.size() == 5, "five fields in '" + text + "'");
        const double skew = std::stod(fields[2]);
        expect(skew > last_skew, "table rows in skew order");
        last_skew = skew;
        if (!fields[4].empty())
            changes.push_back(std::stod(fields[4]));
    }
    return changes;
}

void test_monitor_refined()
{
    const auto coarse = coarse_skews();
    const auto coarse_figures = meas::monitor_figures(monitor_points(refine_case(coarse)), -60e-12, 60e-12);
    expect_near(coarse_figures.step * 1e12, 16.0, 1e-3, "step_ps of the 4 ps sweep");
    expect_near(coarse_figures.offset * 1e12, 12.0, 1e-3, "offset_ps of the 4 ps sweep");

    // the table names the midpoints to refine
    const std::string coarse_wave = monitor_file(refine_case(coarse), "monitor_coarse.txt");
    results(estmeas({"monitor", "--waves", coarse_wave, "--seeds", "1", "--vdd", "0.7", "--table",
                     scratch("monitor_coarse.csv")}));
    const auto midpoints = table_changes(scratch("monitor_coarse.csv"));
    const std::vector<double> expected = {-52, -40, -24, -12, 0, 12, 24, 36, 48};
    expect(midpoints.size() == expected.size(), std::to_string(midpoints.size()) + " changes in the table, expected 9");
    for (std::size_t i = 0; i < expected.size(); ++i)
        expect_near(midpoints[i], expected[i], 1e-2, "change " + std::to_string(i));

    // one more period at each midpoint, after the sweep or ahead of it
    auto after = coarse;
    auto ahead = std::vector<double>{};
    for (double midpoint : midpoints) {
        after.push_back(midpoint * 1e-12);
        ahead.push_back(midpoint * 1e-12);
    }
    ahead.insert(ahead.end(), coarse.begin(), coarse.end());
    for (const auto& skews : {after, ahead}) {
        const auto refined = refine_case(skews);
        const auto figures = meas::monitor_figures(monitor_points(refined), -60e-12, 60e-12);
        expect_near(figures.step * 1e12, 14.0, 1e-3, "step_ps refined to 2 ps");
        expect(figures.monotonic, "refined staircase is monotonic");
        expect_near(figures.offset * 1e12, 11.0, 1e-3, "offset_ps refined to 2 ps");
        const auto values = results(estmeas({"monitor", "--waves", monitor_file(refined, "monitor_refined.txt"),
                                             "--seeds", "4", "--vdd", "0.7", "--table",
                                             scratch("monitor_refined.csv")}));
        expect_near(get(values, "step_ps"), 14.0, 1e-3, "step_ps of the refined run");
        const auto refined_changes = table_changes(scratch("monitor_refined.csv"));
        expect(refined_changes.size() == expected.size(), "one change a boundary after refinement");
        for (std::size_t i = 0; i < expected.size(); ++i)
            expect_near(refined_changes[i], refine_boundaries[i] * 1e12, 1e-2, "refined change " + std::to_string(i));
    }

    // a midpoint that reads below both neighbours
    auto falling = refine_case(after);
    falling.codes[coarse.size() + 3] -= 2;   // -12 ps reads 7 between 8 and 9
    expect(!meas::monitor_figures(monitor_points(falling), -60e-12, 60e-12).monotonic,
           "a falling code at a midpoint reads monotonic 0");
}

void test_kick_known_gains()
{
    // g = 0.26 and h = 0.01 at a 50 ps skew
    kick_case::Ring ring;
    const double skew = 50e-12, g = 0.26, h = 0.01;
    for (int j = 0; j < 41; ++j)
        ring.advance.push_back(g * skew + h * skew * j);
    const auto ref = ring.ref_edges(56);
    const auto clk = ring.clk_edges(ref.back() + 1e-9);
    const std::vector<double> t = {0, 200e-9}, node = {0.3, 0.3};
    const auto figures = meas::measure_kick(ref, clk, t, node, kick_case::settings(skew));
    expect_near(figures.g_first, g, 0.002, "g_first");
    expect_near(figures.g_steady, g, 0.002, "g_steady");
    expect_near(figures.h, h, 0.0002, "h");
    expect_near(figures.advance[10] * 1e12, (g + 10 * h) * 50, 0.05, "advance of cycle 10");
}

void test_kick_pair()
{
    std::ofstream(scratch("kick_up.txt")) << "g_first = 0.2100\ng_steady = 0.2000\nh = 0.01000\n";
    std::ofstream(scratch("kick_dn.txt")) << "g_first = 0.3300\ng_steady = 0.3000\nh = 0.00640\n";
    auto pair = [](const std::string& up, const std::string& dn) {
        return estmeas({"kickpair", "--up", scratch(up), "--dn", scratch(dn)});
    };

    const auto values = results(pair("kick_up.txt", "kick_dn.txt"));
    expect_near(get(values, "sign_ratio"), 1.5, 1e-4, "dn over up");
    expect_near(get(values, "g_mean"), 0.25, 1e-4, "g_mean");
    expect_near(get(values, "h_mean"), 0.0082, 1e-5, "h_mean");
    expect_near(get(values, "zeta"), (0.25 + 0.0082) / (2 * std::sqrt(0.0082)), 2e-3, "zeta");
    expect_near(get(results(pair("kick_dn.txt", "kick_up.txt")), "sign_ratio"), 1 / 1.5, 1e-4, "swapped files");

    std::ofstream(scratch("kick_wrong.txt")) << "g_steady = -0.1000\nh = 0.01000\n";
    std::ofstream(scratch("kick_noh.txt")) << "g_steady = 0.2000\n";
    std::ofstream(scratch("kick_garbled.txt")) << "g_steady = 0.2x\nh = 0.01\n";
    expect(pair("kick_up.txt", "kick_wrong.txt").status != 0, "a gain of the wrong sign fails");
    expect(pair("kick_up.txt", "kick_noh.txt").status != 0, "a missing h fails");
    expect(pair("kick_garbled.txt", "kick_dn.txt").status != 0, "a garbled gain fails");
    expect(pair("kick_up.txt", "kick_none.txt").status != 0, "a missing file fails");
}

void test_worst_of_figures()
{
    std::ofstream(scratch("rows.txt")) << "bw_mhz_seed_n12 = 18.5\nbw_mhz_nominal_n16 = 24.25\nlock_time_us_n12 = 1.2\n"
                                       << "bw_mhz_seed_n16 = 16.75\nbw_max_mhz = 99\n";
    std::ofstream(scratch("rows_swapped.txt")) << "bw_mhz_seed_n16 = 16.75\nbw_mhz_nominal_n16 = 24.25\n"
                                               << "bw_mhz_seed_n12 = 18.5\n";
    auto worst = [](const std::string& file, const std::string& prefix, const std::string& how) {
        return estmeas({"worst", "--figures", scratch(file), "--prefix", prefix, how});
    };
    for (const std::string file : {"rows.txt", "rows_swapped.txt"}) {
        const auto high = results(worst(file, "bw_mhz_", "--max"));
        expect_near(get(high, "worst"), 24.25, 1e-9, "largest bandwidth of " + file);
        expect(get(high, "figures") == 3, "three bandwidths in " + file);
        expect_near(get(results(worst(file, "bw_mhz_", "--min")), "worst"), 16.75, 1e-9, "least bandwidth of " + file);
    }
    expect_near(get(results(worst("rows.txt", "lock_time_us_", "--max")), "worst"), 1.2, 1e-9, "one figure");

    std::ofstream(scratch("rows_never.txt")) << "lock_time_us_n12 = 1.2\nlock_time_us_n16 = never\n";
    expect(worst("rows_never.txt", "lock_time_us_", "--max").status != 0, "a figure that is not a number fails");
    expect(worst("rows.txt", "peaking_db_", "--max").status != 0, "no figure of the prefix fails");
    expect(worst("rows_none.txt", "bw_mhz_", "--max").status != 0, "a missing file fails");
    expect(estmeas({"worst", "--figures", scratch("rows.txt"), "--prefix", "bw_mhz_"}).status != 0,
           "neither --max nor --min fails");
    expect(estmeas({"worst", "--figures", scratch("rows.txt"), "--prefix", "bw_mhz_", "--max", "--min"}).status != 0,
           "both --max and --min fail");
}

void test_gain_shift()
{
    std::ofstream(scratch("pair_nominal.txt")) << "sign_ratio = 1.0000\ng_mean = 0.2500\n";
    std::ofstream(scratch("pair_low.txt")) << "g_mean = 0.2000\n";
    std::ofstream(scratch("pair_high.txt")) << "g_mean = 0.2750\n";
    auto shift = [](const std::string& nominal, const std::string& shifted) {
        return estmeas({"gainshift", "--nominal", scratch(nominal), "--shifted", shifted});
    };
    const std::string low = scratch("pair_low.txt"), high = scratch("pair_high.txt");

    // 20% down against 10% up, in both orders
    auto values = results(shift("pair_nominal.txt", low + "," + high));
    expect_near(get(values, "g_shift_pct"), 20, 0.01, "worst shift, low first");
    expect_near(get(values, "g_shift_worst"), 1, 0, "worst index, low first");
    values = results(shift("pair_nominal.txt", high + "," + low));
    expect_near(get(values, "g_shift_pct"), 20, 0.01, "worst shift, low second");
    expect_near(get(values, "g_shift_worst"), 2, 0, "worst index, low second");
    expect_near(get(results(shift("pair_low.txt", high)), "g_shift_pct"), 37.5, 0.01, "shift against a lower nominal");

    std::ofstream(scratch("pair_garbled.txt")) << "g_mean = 0.2.5\n";
    std::ofstream(scratch("pair_negative.txt")) << "g_mean = -0.2500\n";
    expect(shift("pair_nominal.txt", scratch("pair_garbled.txt")).status != 0, "a garbled gain fails");
    expect(shift("pair_nominal.txt", scratch("pair_none.txt")).status != 0, "a missing file fails");
    expect(shift("pair_nominal.txt", scratch("pair_negative.txt")).status != 0, "a gain of the wrong sign fails");
    expect(shift("pair_nominal.txt", low + ",").status != 0, "an empty name fails");
    expect(shift("pair_garbled.txt", high).status != 0, "a garbled nominal fails");
}

void test_kick_sign_of_slowing()
{
    // a negative skew that slows the ring reads a positive gain, one that speeds it a negative one
    kick_case::Ring slowed, sped;
    for (int j = 0; j < 41; ++j) {
        slowed.advance.push_back(-0.2 * 40e-12);
        sped.advance.push_back(0.2 * 40e-12);
    }
    const auto ref = slowed.ref_edges(56);
    const std::vector<double> t = {0, 200e-9}, node = {0.3, 0.3};
    const auto good = meas::measure_kick(ref, slowed.clk_edges(ref.back() + 1e-9), t, node, kick_case::settings(-40e-12));
    const auto bad = meas::measure_kick(ref, sped.clk_edges(ref.back() + 1e-9), t, node, kick_case::settings(-40e-12));
    expect_near(good.g_steady, 0.2, 0.002, "g of a slowed ring");
    expect_near(bad.g_steady, -0.2, 0.002, "g of a ring sped the wrong way");
    expect_near(good.h, 0, 1e-4, "h without integral path");
}

void test_kick_first_cycle_apart()
{
    // a first cycle twice the steady one is read as such
    kick_case::Ring ring;
    for (int j = 0; j < 41; ++j)
        ring.advance.push_back((j == 0 ? 0.3 : 0.15) * 50e-12);
    const auto ref = ring.ref_edges(56);
    const std::vector<double> t = {0, 200e-9}, node = {0.3, 0.3};
    const auto figures = meas::measure_kick(ref, ring.clk_edges(ref.back() + 1e-9), t, node, kick_case::settings(50e-12));
    expect_near(figures.g_first, 0.3, 0.003, "g_first");
    expect_near(figures.g_steady, 0.15, 0.002, "g_steady");
}

void test_kick_node_parts()
{
    // a 10 mV, 0.2 ns bump after every train edge and a 2 mV level late in each cycle
    kick_case::Ring ring;
    for (int j = 0; j < 41; ++j)
        ring.advance.push_back(0.1 * 50e-12);
    const auto ref = ring.ref_edges(56);
    std::vector<double> t, node;
    for (double x = 0; x < ref.back() + 1e-9; x += 1e-12) {
        double v = 0.35;
        for (int j = 0; j < 41; ++j) {
            const double start = ring.ref_edge(ring.train_start + j);
            if (x >= start && x < start + 0.2e-9)
                v += 0.010;
            if (x >= start + 1.5e-9 && x < start + 2.0e-9)
                v += 0.002;
        }
        t.push_back(x);
        node.push_back(v);
    }
    const auto figures = meas::measure_kick(ref, ring.clk_edges(ref.back() + 1e-9), t, node, kick_case::settings(50e-12));
    expect_near(figures.fast_steady * 1e12, 2.0, 0.02, "fast part, mV ns");
    expect_near(figures.fast_first * 1e12, 2.0, 0.02, "fast part of the first cycle, mV ns");
    expect_near(figures.slow_steady * 1e12, 1.0, 0.02, "slow part, mV ns");
}

void test_kick_refused()
{
    kick_case::Ring ring;
    for (int j = 0; j < 41; ++j)
        ring.advance.push_back(0);
    const auto ref = ring.ref_edges(56);
    const auto clk = ring.clk_edges(ref.back() + 1e-9);
    const std::vector<double> t = {0, 200e-9}, node = {0.3, 0.3};
    bool refused = false;
    try {
        meas::measure_kick(ref, clk, t, node, kick_case::settings(0));
    } catch (const meas::MeasError&) {
        refused = true;
    }
    expect(refused, "zero skew refused");
    refused = false;
    try {
        meas::measure_kick(std::vector<double>(ref.begin(), ref.begin() + 40), clk, t, node, kick_case::settings(50e-12));
    } catch (const meas::MeasError&) {
        refused = true;
    }
    expect(refused, "short train refused");
    expect_refused({"kick", "--wave", case_file("nan_value.txt"), "--ref", "v(a)", "--clk", "v(a)", "--node", "v(a)",
                    "--level", "0.35", "--skew", "5e-11", "--baseline-from", "0", "--baseline-to", "1e-9",
                    "--train-from", "1e-9"},
                   "garbled wave");
}

void test_monotonic_table()
{
    const auto write = [](const std::string& name, const std::string& text) {
        std::ofstream(scratch(name)) << text;
        return scratch(name);
    };
    const auto rising = results(estmeas({"monotonic", "--table", write("rising.txt", "0.30 6.0\n0.31 6.5\n0.32 6.6\n"), "--rising"}));
    expect(rising.at("monotonic") == 1, "rising table is monotonic");
    expect_near(rising.at("slope_min"), 10, 1e-6, "least slope, last pair");
    expect_near(rising.at("slope_max"), 50, 1e-6, "largest slope, first pair");
    const auto other = results(estmeas({"monotonic", "--table", write("rising2.txt", "0.30 6.0\n0.31 6.1\n0.32 6.6\n"), "--rising"}));
    expect_near(other.at("slope_min"), 10, 1e-6, "least slope, first pair");
    expect_near(other.at("slope_max"), 50, 1e-6, "largest slope, last pair");
    const auto dip = results(estmeas({"monotonic", "--table", write("dip.txt", "0.30 6.0\n0.31 5.9\n0.32 6.6\n"), "--rising"}));
    expect(dip.at("monotonic") == 0, "a dip is not monotonic");
    const auto falling = results(estmeas({"monotonic", "--table", write("falling.txt", "0.30 6.6\n0.31 6.5\n0.32 6.0\n"), "--falling"}));
    expect(falling.at("monotonic") == 1, "falling table with --falling");
    const auto wrong = results(estmeas({"monotonic", "--table", scratch("falling.txt"), "--rising"}));
    expect(wrong.at("monotonic") == 0, "falling table with --rising");
    expect_refused({"monotonic", "--table", write("text.txt", "0.30 6.0\n0.31 six\n0.32 6.6\n"), "--rising"}, "garbled table");
    expect_refused({"monotonic", "--table", write("two.txt", "0.30 6.0\n0.31 6.1\n"), "--rising"}, "two points");
    expect_refused({"monotonic", "--table", scratch("no_table.txt"), "--rising"}, "missing table");
    expect_refused({"monotonic", "--table", scratch("rising.txt")}, "no direction");
}


void test_ring_fit()
{
    // a known surface, recovered exactly, and its check point error
    const auto surface = [](double vt, double vbp) {
        return 6.4e9 + 60e9 * (vt - 0.35) - 4e11 * (vt - 0.35) * (vt - 0.35) - 12e9 * (vbp - 0.29);
    };
    std::ofstream table(scratch("ring.txt"));
    for (double dvt : {0.0, -0.01, -0.005, 0.005, 0.01})
        table << 0.35 + dvt << " 0.29 " << surface(0.35 + dvt, 0.29) << "\n";
    table << "0.344 0.30 " << surface(0.344, 0.30) << "\n0.356 0.28 " << surface(0.356, 0.28) << "\n";
    table.close();
    std::ofstream(scratch("check.txt")) << "0.35 0.29 " << surface(0.35, 0.29) * 1.001 << "\n";
    const auto values = results(estmeas({"ringfit", "--table", scratch("ring.txt"), "--check", scratch("check.txt")}));
    expect_near(values.at("vtail0"), 0.35, 1e-9, "anchor vtail");
    expect_near(values.at("f0"), 6.4e9, 1e3, "f0");
    expect_near(values.at("a1"), 60e9, 1e5, "gain against vtail");
    expect_near(values.at("a2"), -4e11, 1e8, "curvature");
    expect_near(values.at("b"), -12e9, 1e5, "gain against vbp");
    expect_near(values.at("fit_error_pct"), 0, 1e-6, "fit error");
    expect_near(values.at("check_error_pct"), 100 * (1 - 1 / 1.001), 1e-4, "check point 0.1% off");
    std::ofstream(scratch("flat.txt")) << "0.35 0.29 6.4e9\n0.355 0.29 6.7e9\n0.36 0.29 6.9e9\n0.345 0.29 6.1e9\n0.34 0.29 5.8e9\n";
    expect_refused({"ringfit", "--table", scratch("flat.txt")}, "vbp never moves");
    std::ofstream(scratch("off.txt")) << "0.35 0.29 6.41e9\n" << "0.34 0.29 " << surface(0.34, 0.29) << "\n0.345 0.29 "
                                      << surface(0.345, 0.29) << "\n0.355 0.29 " << surface(0.355, 0.29)
                                      << "\n0.344 0.30 " << surface(0.344, 0.30) << "\n";
    const auto anchored = results(estmeas({"ringfit", "--table", scratch("off.txt")}));
    expect_near(anchored.at("f0"), 6.41e9, 1, "the fit passes through its first point");
    std::ofstream(scratch("bad.txt")) << "0.35 0.29 6.4e9\n0.355 x 6.7e9\n";
    expect_refused({"ringfit", "--table", scratch("bad.txt")}, "garbled table");
    expect_refused({"ringfit", "--table", scratch("none.txt")}, "missing table");
}


meas::Wave settle_wave(double lag, double drift, double slip_at, double phase_offset)
{
    // square reference and feedback at 400 MHz from 1 ns, feedback `lag` late plus a linear drift
    // over the last 16 cycles, and a phase column that jumps by one cycle at slip_at
    meas::Wave wave;
    wave.names = {"v(ref)", "v(fb)", "v(phi)"};
    wave.columns.resize(3);
    const double period = 2.5e-9, first = 1e-9, end = 60e-9;
    for (double x = 0; x <= end; x += 1e-12) {
        const double k = std::floor((x - first) / period);
        const double in_ref = x - first - k * period;
        const double extra = k >= 6 ? drift * (k - 6) / 16 : 0;
        const double in_fb = x - first - lag - extra - std::floor((x - first - lag - extra) / period) * period;
        wave.time.push_back(x);
        wave.columns[0].push_back(x >= first && in_ref < period / 2 ? 0.7 : 0.0);
        wave.columns[1].push_back(x >= first + lag && in_fb < period / 2 ? 0.7 : 0.0);
        wave.columns[2].push_back(phase_offset + (x >= slip_at ? 1.0 : 0.0));
    }
    return wave;
}

void test_settle_counts_and_error()
{
    meas::LoopSettings settings;
    settings.n = 16;
    settings.cycles = 16;
    const auto locked = meas::measure_settle(settle_wave(20e-12, 0, 1, 0), "v(ref)", "v(fb)", "v(phi)", 6.4e9, settings);
    expect(locked.locked, "steady settle run is locked");
    expect(locked.cycle_count_min == 16 && locked.cycle_count_max == 16, "16 cycles a reference cycle");
    expect_near(locked.phase_error_ps, 20, 0.05, "static phase error");
    const auto shifted = meas::measure_settle(settle_wave(-20e-12, 0, 1, 0.5), "v(ref)", "v(fb)", "v(phi)", 6.4e9, settings);
    expect(shifted.locked && shifted.cycle_count_min == 16, "half-cycle phase offset still counts 16");
    expect_near(shifted.phase_error_ps, -20, 0.05, "early feedback reads negative");
    const auto slipped = meas::measure_settle(settle_wave(20e-12, 0, 30.1e-9, 0), "v(ref)", "v(fb)", "v(phi)", 6.4e9, settings);
    expect(!slipped.locked && slipped.cycle_count_max == 17, "a slipped cycle counts 17");
    const auto drifting = meas::measure_settle(settle_wave(20e-12, 3e-12, 1, 0), "v(ref)", "v(fb)", "v(phi)", 6.4e9, settings);
    expect(!drifting.locked, "3 ps of drift is not locked");
    expect_near(drifting.phase_drift_ps, 3, 0.05, "drift");
    settings.n = 12;
    const auto wrong_n = meas::measure_settle(settle_wave(20e-12, 0, 1, 0), "v(ref)", "v(fb)", "v(phi)", 6.4e9, settings);
    expect(!wrong_n.locked, "16 cycles are not N = 12");
    bool refused = false;
    try {
        meas::measure_settle(settle_wave(20e-12, 0, 1, 0), "v(ref)", "v(fb)", "v(nope)", 6.4e9, settings);
    } catch (const meas::MeasError&) {
        refused = true;
    }
    expect(refused, "missing phase column refused");
    expect_refused({"settle", "--wave", case_file("nan_value.txt"), "--ref", "v(a)", "--fb", "v(a)", "--phase", "v(a)",
                    "--freq", "6.4e9", "--n", "16", "--vdd", "0.7"},
                   "garbled wave");
}


}

// lags and start-up

// two pulse trains: a rises at 1 ns + k * 400 ps and falls 200 ps later, b rises `lags[k]` after
// a's rise k
meas::Wave lag_wave(const std::vector<double>& lags, std::uint32_t seed)
{
    synthetic::PulseTrain a, b;
    a.rise_time = a.fall_time = b.rise_time = b.fall_time = 10e-12;
    a.width = b.width = 190e-12;
    for (std::size_t k = 0; k < lags.size(); ++k) {
        a.rises.push_back(1e-9 + k * 400e-12);
        b.rises.push_back(a.rises.back() + lags[k]);
    }
    std::vector<double> corners = a.corners();
    const auto more = b.corners();
    corners.insert(corners.end(), more.begin(), more.end());
    meas::Wave wave;
    wave.time = synthetic::time_grid(1e-9 + lags.size() * 400e-12 + 400e-12, 0.3e-12, 1.7e-12, corners, seed);
    wave.names = {"v(a)", "v(b)"};
    wave.columns.assign(2, {});
    for (double t : wave.time) {
        wave.columns[0].push_back(a.value(t));
        wave.columns[1].push_back(b.value(t));
    }
    return wave;
}

void test_lag_known()
{
    meas::write_wave(lag_wave({30e-12, 45e-12, 37e-12, 38e-12}, 11), scratch("lag.txt"));
    const std::vector<std::string> base = {"lag", "--wave", scratch("lag.txt"), "--from-signal", "v(a)",
                                           "--from-level", "0.35", "--to-signal", "v(b)", "--to-level", "0.35"};
    auto with = [&](std::vector<std::string> extra) {
        std::vector<std::string> args = base;
        args.insert(args.end(), extra.begin(), extra.end());
        return args;
    };
    const auto rising = results(estmeas(base));
    expect_near(get(rising, "lag_mean_s") * 1e12, 37.5, 1e-3, "mean lag of rising edges, ps");
    expect_near(get(rising, "lag_min_s") * 1e12, 30.0, 1e-3, "least lag, ps");
    expect_near(get(rising, "lag_max_s") * 1e12, 45.0, 1e-3, "largest lag, ps");
    expect(get(rising, "edges") == 4, "four later edges");

    // the same lags in the other order
    meas::write_wave(lag_wave({45e-12, 30e-12, 38e-12, 37e-12}, 12), scratch("lag_swapped.txt"));
    std::vector<std::string> swapped = base;
    swapped[2] = scratch("lag_swapped.txt");
    const auto other = results(estmeas(swapped));
    expect_near(get(other, "lag_min_s") * 1e12, 30.0, 1e-3, "least lag, other order");
    expect_near(get(other, "lag_max_s") * 1e12, 45.0, 1e-3, "largest lag, other order");

    // from a's falling edges, 200 ps after its rises, so b's rises from the second on lag by
    // 400 - 200 + lag (245, 237 and 238 ps)
    const auto falling = results(estmeas(with({"--from-falling", "--from", "1.1e-9"})));
    expect_near(get(falling, "lag_mean_s") * 1e12, 240.0, 1e-3, "lag from falling edges, ps");
    expect_refused(with({"--from-falling"}), "b's first rise comes before a's first fall");
    const auto to_falling = results(estmeas(with({"--to-falling"})));
    expect_near(get(to_falling, "lag_mean_s") * 1e12, 37.5 + 200.0, 1e-3, "lag to falling edges, ps");

    // a range keeps the later edges inside it and the earlier ones before it
    const auto late = results(estmeas(with({"--from", "1.6e-9"})));
    expect(get(late, "edges") == 2, "two later edges after 1.6 ns");
    expect_near(get(late, "lag_mean_s") * 1e12, 37.5, 1e-3, "mean lag of the last two");
}

void test_lag_refused()
{
    meas::write_wave(lag_wave({30e-12, 45e-12, 37e-12}, 13), scratch("lag3.txt"));
    const std::string wave = scratch("lag3.txt");
    expect_refused({"lag", "--wave", wave, "--from-signal", "v(b)", "--from-level", "0.35", "--to-signal", "v(a)",
                    "--to-level", "0.35"}, "a later edge with no earlier edge before it");
    expect_refused({"lag", "--wave", wave, "--from-signal", "v(a)", "--from-level", "0.35", "--to-signal", "v(b)",
                    "--to-level", "0.35", "--from", "1.75e-9"}, "one later edge");
    expect_refused({"lag", "--wave", wave, "--from-signal", "v(a)", "--from-level", "0.35", "--to-signal", "v(c)",
                    "--to-level", "0.35"}, "a missing column");
    expect_refused({"lag", "--wave", wave, "--from-signal", "v(a)", "--to-signal", "v(b)", "--to-level", "0.35"},
                   "missing --from-level");
    expect_refused({"lag", "--wave", case_file("nan_value.txt"), "--from-signal", "v(a)", "--from-level", "0.35",
                    "--to-signal", "v(a)", "--to-level", "0.35"}, "garbled file");
}

// a clock that starts at `start` and runs at `freq`, its first rising edge half a period later
meas::Wave started_clock(double start, double freq, double end, std::uint32_t seed)
{
    synthetic::PulseTrain clock;
    const double period = 1.0 / freq;
    clock.rise_time = clock.fall_time = 3e-12;
    clock.width = 0.5 * period - 3e-12;
    for (double t = start + 0.5 * period; t < end; t += period)
        clock.rises.push_back(t);
    return clock_column(clock, synthetic::time_grid(end, 0.4e-12, 2.5e-12, clock.corners(), seed));
}

void test_startup_known()
{
    meas::write_wave(started_clock(3e-9, 6.4e9, 10e-9, 21), scratch("start.txt"));
    const auto values = results(estmeas({"startup", "--wave", scratch("start.txt"), "--signal", "v(clk)",
                                         "--level", "0.35", "--settle-from", "6e-9", "--to", "9.5e-9"}));
    expect_near(get(values, "startup_s") * 1e9, 3.0, 1e-3, "start-up, ns");
    meas::write_wave(started_clock(1.5e-9, 6.4e9, 10e-9, 22), scratch("start_early.txt"));
    const auto early = results(estmeas({"startup", "--wave", scratch("start_early.txt"), "--signal", "v(clk)",
                                        "--level", "0.35", "--settle-from", "6e-9", "--to", "9.5e-9"}));
    expect_near(get(early, "startup_s") * 1e9, 1.5, 1e-3, "earlier start-up, ns");

    expect_refused({"startup", "--wave", scratch("start.txt"), "--signal", "v(clk)", "--level", "0.35",
                    "--settle-from", "9.4e-9", "--to", "9.5e-9"}, "too few settled edges");
    expect_refused({"startup", "--wave", scratch("start.txt"), "--signal", "v(clk)", "--level", "0.35",
                    "--settle-from", "9e-9", "--to", "6e-9"}, "span ends before it starts");
    expect_refused({"startup", "--wave", scratch("start.txt"), "--signal", "v(clk)", "--level", "0.35",
                    "--to", "9e-9"}, "missing --settle-from");
    expect_refused({"startup", "--wave", case_file("bad_token.txt"), "--signal", "v(a)", "--level", "0.35",
                    "--settle-from", "0", "--to", "1e-9"}, "garbled file");
}

int main(int argc, char** argv)
{
    if (argc > 1)
        cases_dir = argv[1];

    char pattern[] = "/tmp/meas_tests.XXXXXX";
    if (!mkdtemp(pattern)) {
        std::cout << "FAIL setup: cannot make a scratch folder\n0 passed, 1 failed\n";
        return 1;
    }
    scratch_dir = pattern;

    const std::vector<std::pair<std::string, std::function<void()>>> tests = {
        {"edge_times", test_edge_times},
        {"freq_known_clock", test_freq_known_clock},
        {"freq_range_uses_rising_edges", test_freq_range_uses_rising_edges},
        {"freq_spread", test_freq_spread},
        {"loop_locked_cli", test_loop_locked_cli},
        {"loop_phase_sign", test_loop_phase_sign},
        {"nearest_fb_edge", test_nearest_fb_edge},
        {"loop_cycle_count", test_loop_cycle_count},
        {"count_clk_on_reference_edge", test_count_clk_on_reference_edge},
        {"loop_drift", test_loop_drift},
        {"loop_window_end", test_loop_window_end},
        {"hold_start", test_hold_start},
        {"settle_phase_spur", test_settle_phase_spur},
        {"spur_phase_modulation", test_spur_phase_modulation},
        {"spur_picks_larger_sideband", test_spur_picks_larger_sideband},
        {"power", test_power},
        {"mean_over", test_mean_over},
        {"small_case_reference", test_small_case_reference},
        {"repeated_time_accepted", test_repeated_time_accepted},
        {"edge_times_listed", test_edge_times_listed},
        {"mean_of_column", test_mean_of_column},
        {"garbled_files", test_garbled_files},
        {"bad_arguments", test_bad_arguments},
        {"loop_refused", test_loop_refused},
        {"monitor_staircase", test_monitor_staircase},
        {"monitor_wide_step", test_monitor_wide_step},
        {"monitor_falling_code", test_monitor_falling_code},
        {"monitor_worst_seed", test_monitor_worst_seed},
        {"monitor_refused", test_monitor_refused},
        {"monitor_refined", test_monitor_refined},
        {"kick_known_gains", test_kick_known_gains},
        {"kick_sign_of_slowing", test_kick_sign_of_slowing},
        {"kick_first_cycle_apart", test_kick_first_cycle_apart},
        {"kick_node_parts", test_kick_node_parts},
        {"kick_refused", test_kick_refused},
        {"kick_pair", test_kick_pair},
        {"gain_shift", test_gain_shift},
        {"monotonic_table", test_monotonic_table},
        {"ring_fit", test_ring_fit},
        {"settle_counts_and_error", test_settle_counts_and_error},
        {"worst_of_figures", test_worst_of_figures},
        {"lag_known", test_lag_known},
        {"lag_refused", test_lag_refused},
        {"startup_known", test_startup_known},
    };

    int passed = 0;
    int failed = 0;
    for (const auto& [name, body] : tests) {
        try {
            body();
            std::cout << "PASS " << name << "\n";
            ++passed;
        } catch (const std::exception& error) {
            std::cout << "FAIL " << name << ": " << error.what() << "\n";
            ++failed;
        }
        std::cout.flush();
    }

    std::error_code ignored;
    fs::remove_all(scratch_dir, ignored);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed > 0 ? 1 : 0;
}
