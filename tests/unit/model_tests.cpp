#include <algorithm>
#include <cmath>
#include <complex>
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
#include <vector>

#include "model/cli.hpp"
#include "model/fit.hpp"
#include "model/gains.hpp"
#include "model/loop.hpp"
#include "model/params.hpp"
#include "model/runs.hpp"
#include "model/span.hpp"

namespace fs = std::filesystem;
using namespace model;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;
constexpr double period = 2.5e-9;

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

void expect_relative(double value, double expected, double share, const std::string& what)
{
    expect_near(value, expected, share * std::fabs(expected), what);
}

// the message of the ModelError that `body` must throw
std::string refusal(const std::function<void()>& body, const std::string& what)
{
    try {
        body();
    } catch (const ModelError& error) {
        return error.what();
    }
    throw Failure(what + " was accepted");
}

void expect_contains(const std::string& text, const std::string& part, const std::string& what)
{
    expect(text.find(part) != std::string::npos, what + ": '" + text + "' does not name '" + part + "'");
}

std::string case_file(const std::string& name)
{
    const fs::path path = cases_dir / name;
    expect(fs::exists(path), "missing test case " + path.string());
    return path.string();
}

std::string scratch(const std::string& name)
{
    return (scratch_dir / name).string();
}

std::string write_scratch(const std::string& name, const std::string& text)
{
    std::ofstream file(scratch(name));
    file << text;
    return scratch(name);
}

std::string example_text()
{
    std::ifstream file(case_file("model_example.txt"));
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// the example with equal gains on both sides of vbp's rest
Params example()
{
    Params p = read_params(case_file("model_example.txt"));
    p.k_prop_above = p.k_prop_below;
    return p;
}

const Setting band4 = {4, 0, 16};

double ring_frequency() { return 16 * 400e6; }

// gains of the per-cycle loop from the parameters: proportional kick and integral step
double theory_g(const Params& p)
{
    return std::fabs(p.k_prop_below) * p.i_cpp_up * p.r_prop / ring_frequency();
}

double theory_h(const Params& p)
{
    const double v = p.bands[4].vctrl_for(ring_frequency());
    const double slope = (p.bands[4].at(v + 1e-4) - p.bands[4].at(v - 1e-4)) / 2e-4;
    return std::fabs(slope) * p.i_cpi_up * p.period() / (p.c1 * ring_frequency());
}

// -3 dB bandwidth of the sampled loop whose integral step acts within the cycle of its event
double sampled_loop_bandwidth(double g, double h)
{
    for (double f = 1e5; f < 2e8; f *= 1.0002) {
        const std::complex<double> z = std::polar(1.0, 2.0 * pi * f * period);
        const std::complex<double> transfer = (g * (z - 1.0) + h * z) / ((z - 1.0) * (z - 1.0) + g * (z - 1.0) + h * z);
        if (std::abs(transfer) < std::sqrt(0.5))
            return f;
    }
    throw Failure("no -3 dB point below 200 MHz");
}

Trajectory analytic(double omega_n, double zeta, double step, double offset, int cycles)
{
    Trajectory t;
    for (int k = 0; k < cycles; ++k) {
        t.time.push_back(k * period);
        t.error.push_back(step * phase_step_shape(omega_n, zeta, k * period) + offset);
    }
    return t;
}

// e[k+1] = (1 - g) e[k] - s[k] + d, s[k+1] = s[k] + h e[k]
std::vector<double> loop_equation(double g, double h, double d, double first, int cycles)
{
    std::vector<double> e = {first};
    double s = 0.0;
    for (int k = 0; k + 1 < cycles; ++k) {
        e.push_back((1.0 - g) * e[k] - s + d);
        s += h * e[k];
    }
    return e;
}

struct Run {
    int status;
    std::string out;
    std::string err;
};

Run estmodel(const std::vector<std::string>& args)
{
    std::ostringstream out;
    std::ostringstream err;
    const int status = run_estmodel(args, out, err);
    return {status, out.str(), err.str()};
}

// a part that does not apply prints as none, kept here as NaN
std::map<std::string, double> results(const Run& run)
{
    expect(run.status == 0, "estmodel exit " + std::to_string(run.status) + ": " + run.err);
    std::map<std::string, double> values;
    std::istringstream lines(run.out);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name, equals, number, rest;
        fields >> name >> equals >> number;
        expect(equals == "=" && !(fields >> rest), "unparsed output line '" + line + "'");
        if (number == "none") {
            values[name] = std::nan("");
            continue;
        }
        char* end = nullptr;
        const double value = std::strtod(number.c_str(), &end);
        expect(!number.empty() && *end == '\0' && std::isfinite(value), "unparsed value in '" + line + "'");
        values[name] = value;
    }
    return values;
}

double get(const std::map<std::string, double>& values, const std::string& name)
{
    const auto found = values.find(name);
    expect(found != values.end(), "no " + name + " in output");
    expect(!std::isnan(found->second), name + " is none");
    return found->second;
}

bool none(const std::map<std::string, double>& values, const std::string& name)
{
    const auto found = values.find(name);
    expect(found != values.end(), "no " + name + " in output");
    return std::isnan(found->second);
}

void expect_refused(const std::vector<std::string>& args, const std::string& what)
{
    const Run run = estmodel(args);
    expect(run.status == 2, what + ": exit " + std::to_string(run.status) + ", expected 2");
    expect(run.out.empty(), what + ": stdout not empty");
    expect(!run.err.empty(), what + ": no message on stderr");
}

// records every edge it sees and applies control changes at the n-th edge of a kind
class ScriptedController : public Controller {
public:
    explicit ScriptedController(Controls start) : start_(start) {}

    std::map<std::pair<EdgeKind, int>, std::function<void(Controls&)>> changes;
    std::vector<Edge> edges;

    Controls initial() const { return start_; }

    Controls on_edge(const Edge& edge, const Controls& current) override
    {
        edges.push_back(edge);
        Controls next = current;
        const int count = ++counts_[edge.kind];
        const auto change = changes.find({edge.kind, count});
        if (change != changes.end())
            change->second(next);
        return next;
    }

private:
    Controls start_;
    std::map<EdgeKind, int> counts_;
};

Controls band4_controls(bool pumps)
{
    Controls c;
    c.band = 4;
    c.n = 16;
    c.pump_en = pumps;
    return c;
}

// parameters

void test_example_parameters()
{
    const Params p = read_params(case_file("model_example.txt"));
    expect_near(p.c1, 5e-12, 1e-18, "c1");
    expect_near(p.k_prop_above, -3.5e9, 1.0, "k_prop_above");
    expect_near(p.dn_ratio(5), 1.095, 1e-12, "trim +5");
    expect_near(p.dn_ratio(-16), 1.0 - 16 * 0.019, 1e-12, "trim -16");
    expect_near(p.bands[4].at(0.31), 0.5 * (6.540e9 + 5.893e9), 1.0, "band 4 between points");
    expect_near(p.bands[4].vctrl_for(6.540e9), 0.30, 1e-12, "band 4 inverse");
    expect(std::isnan(p.bands[4].vctrl_for(12e9)), "band 4 cannot reach 12 GHz");
    refusal([&] { p.dn_ratio(16); }, "trim +16");
}

void test_parameters_refused()
{
    const std::string text = example_text();
    auto replaced = [&](const std::string& from, const std::string& to) {
        std::string changed = text;
        const auto at = changed.find(from);
        expect(at != std::string::npos, "example has no '" + from + "'");
        return changed.replace(at, from.size(), to);
    };
    auto line_of = [&](const std::string& part) {
        const auto at = text.find(part);
        return std::to_string(std::count(text.begin(), text.begin() + at, '\n') + 1);
    };

    auto message = refusal([&] { parse_params(replaced("c1_f = 5e-12\n", ""), "p.txt"); }, "missing c1_f");
    expect_contains(message, "missing c1_f", "missing name");

    message = refusal([&] { parse_params(replaced("r_prop_ohm = 1560", "r_prop_ohm = 1.56k"), "p.txt"); }, "1.56k");
    expect_contains(message, "p.txt:" + line_of("r_prop_ohm") + ":", "garbled number");
    expect_contains(message, "'1.56k'", "garbled number");

    message = refusal([&] { parse_params(replaced("t_div_s", "t_divider_s"), "p.txt"); }, "unknown name");
    expect_contains(message, "p.txt:" + line_of("t_div_s") + ":", "unknown name");
    expect_contains(message, "t_divider_s", "unknown name");

    message = refusal([&] { parse_params(text + "c_prop_f = 1e-12\n", "p.txt"); }, "repeated name");
    expect_contains(message, "twice", "repeated name");
    message = refusal([&] { parse_params(replaced("0.30:6.540e9", "0.30:5.000e9"), "p.txt"); }, "non-monotonic band");
    expect_contains(message, "p.txt:" + line_of("band4_points") + ":", "non-monotonic band");
    refusal([&] { parse_params(replaced("0.22:6.427e9 ", ""), "p.txt"); }, "band short of the window");
    refusal([&] { parse_params(replaced("0.24:5.791e9", "0.24=5.791e9"), "p.txt"); }, "garbled point");
    refusal([&] { parse_params(replaced("monitor_offsets_s = 0 ", "monitor_offsets_s = "), "p.txt"); },
            "19 monitor offsets");
    refusal([&] { parse_params(replaced("c_prop_f = 0.3e-12", "c_prop_f = -0.3e-12"), "p.txt"); }, "negative c_prop");
    refusal([&] { parse_params(replaced("k_prop_below_hz_per_v = -10.9e9", "k_prop_below_hz_per_v = 10.9e9"), "p.txt"); },
            "positive k_prop below rest with UP lowering the node");
    refusal([&] { parse_params(text + "prop_slow_share = 0.2\n", "p.txt"); }, "slow share without its tau");
    message = refusal([&] { parse_params(replaced("prop_up_raises = 0\n", ""), "p.txt"); }, "missing prop_up_raises");
    expect_contains(message, "missing prop_up_raises", "missing node sense");
    refusal([&] { parse_params(replaced("prop_up_raises = 0", "prop_up_raises = 2"), "p.txt"); }, "prop_up_raises = 2");
    refusal([&] { parse_params(replaced("prop_up_raises = 0", "prop_up_raises = 1"), "p.txt"); },
            "negative k_prop above rest with UP raising the node");
    std::string raised = replaced("k_prop_above_hz_per_v = -3.5e9", "k_prop_above_hz_per_v = 60e9");
    raised.replace(raised.find("prop_up_raises = 0"), 18, "prop_up_raises = 1");
    const Params vtail = parse_params(raised, "p.txt");
    expect(vtail.prop_up_raises && vtail.k_prop_below < 0.0, "UP raising the node, wrong-signed side below rest");
    refusal([&] { read_params(scratch("none.txt")); }, "missing file");

    std::string table = "trim_ratios =";
    for (int code = trim_min; code <= trim_max; ++code)
        table += " " + std::to_string(1.0 + 0.03 * code);
    refusal([&] { parse_params(text + table + "\n", "p.txt"); }, "trim step and table both");
    const Params p = parse_params(replaced("trim_step = 0.019", table) + "prop_slow_share = 0.25\nprop_slow_tau_s = 4e-9\n",
                                  "p.txt");
    expect_near(p.dn_ratio(-3), 0.91, 1e-6, "trim table code -3");
    expect_near(p.prop_slow_share, 0.25, 1e-12, "slow share");
}

// trajectories on file

void test_trajectory_files()
{
    const Trajectory t = analytic(4e7, 1.3, 100 * ps, 0.0, 12);
    write_trajectory(t, scratch("round.csv"));
    const Trajectory back = read_trajectory(scratch("round.csv"));
    expect(back.error.size() == 12, "12 rows back");
    expect_near(back.error[5], t.error[5], 1e-17, "error back");
    expect_near(back.time[11], t.time[11], 1e-17, "time back");

    const std::string header = "k,t_ref_ns,phase_error_ps\n";
    auto message = refusal([&] { read_trajectory(write_scratch("empty.csv", "")); }, "empty csv");
    expect_contains(message, "empty", "empty csv");
    refusal([&] { read_trajectory(write_scratch("header.csv", header)); }, "header only");
    message = refusal([&] { read_trajectory(write_scratch("garbled.csv", header + "1,2.5,100\n2,5.0,8x.1\n")); },
                      "garbled csv");
    expect_contains(message, "garbled.csv:3:", "garbled csv");
    refusal([&] { read_trajectory(write_scratch("fields.csv", header + "1,2.5\n")); }, "two fields");
    refusal([&] { read_trajectory(write_scratch("gap.csv", header + "1,2.5,100\n3,7.5,80\n")); }, "k gap");
    refusal([&] { read_trajectory(write_scratch("back.csv", header + "1,2.5,100\n2,2.5,80\n")); }, "time repeated");
    refusal([&] { read_trajectory(write_scratch("noheader.csv", "1,2.5,100\n2,5.0,80\n")); }, "no header");
    refusal([&] { read_trajectory(write_scratch("nan.csv", header + "1,2.5,nan\n")); }, "nan");
    refusal([&] { read_trajectory(scratch("absent.csv")); }, "absent csv");
}

// second-order fit and crossings

void test_second_order_fit()
{
    const double omega_n = 2.0 * pi * 6.6e6;
    for (double zeta : {0.7, 1.0, 1.27, 2.0}) {
        const SecondOrderFit fit = fit_second_order(analytic(omega_n, zeta, 100 * ps, 1.5 * ps, 120));
        const std::string name = "zeta " + std::to_string(zeta);
        expect_relative(fit.omega_n, omega_n, 0.02, name + ": omega_n");
        expect_relative(fit.zeta, zeta, 0.02, name + ": zeta");
        expect_near(fit.final_error, 1.5 * ps, 0.05 * ps, name + ": final error");
    }

    // p1, p2 = omega_n (-zeta +- sqrt(zeta^2 - 1)); the error crosses its final value at ln(p2/p1)/(p1 - p2)
    const double zeta = 1.25;
    const double p1 = omega_n * (-zeta + std::sqrt(zeta * zeta - 1.0));
    const double p2 = omega_n * (-zeta - std::sqrt(zeta * zeta - 1.0));
    const Crossings c = level_crossings(analytic(omega_n, zeta, 100 * ps, 0.0, 200), 0.0);
    expect_near(c.zero, std::log(p2 / p1) / (p1 - p2), 0.03e-9, "zero crossing");
    expect(c.half < c.inverse_e && c.inverse_e < c.zero, "crossings in order");
    refusal([&] { level_crossings(analytic(omega_n, zeta, 100 * ps, 0.0, 6), 0.0); }, "no zero crossing");
    refusal([&] { fit_second_order(analytic(omega_n, zeta, 100 * ps, 0.0, 7)); }, "7 cycles");
}

void test_excursion()
{
    // 100 ps falling 8 ps a cycle to -60 ps at cycle 20, then rising 5 ps a cycle
    Trajectory v;
    for (int k = 0; k < 30; ++k) {
        v.time.push_back(3e-9 + k * period);
        v.error.push_back((k <= 20 ? 100.0 - 8.0 * k : -60.0 + 5.0 * (k - 20)) * ps);
    }
    const Excursion e = excursion(v);
    expect_near(e.zero_time, 12.5 * period, 1e-15, "zero crossing between samples");
    expect_near(e.lowest, -60 * ps, 1e-18, "lowest error");
    expect_near(e.lowest_time, 20 * period, 1e-15, "time of the lowest error");

    Trajectory flipped = v;
    for (double& x : flipped.error)
        x = -x;
    expect_near(excursion(flipped).lowest, -100 * ps, 1e-18, "a flipped run is lowest at its start");
    expect_near(excursion(flipped).lowest_time, 0.0, 1e-18, "a flipped run is lowest at its start");

    Trajectory positive = v;
    for (double& x : positive.error)
        x += 70 * ps;
    refusal([&] { excursion(positive); }, "a run that never crosses zero");
    refusal([&] { excursion(Trajectory{}); }, "an empty run");
}

// comparison of a step against the settling run

// h = (omega_n T)^2 and g = 2 zeta omega_n T, as the sampled loop approaches the continuous one
struct SampledLoop {
    double g;
    double h;
};

SampledLoop sampled_loop(double omega_n_period, double zeta)
{
    return {2.0 * zeta * omega_n_period, omega_n_period * omega_n_period};
}

const SampledLoop nominal_loop = sampled_loop(0.08, 1.4);

Trajectory sampled_run(const SampledLoop& loop, double drift, double first, int cycles, double start = 50e-9)
{
    Trajectory t;
    t.error = loop_equation(loop.g, loop.h, drift, first, cycles);
    for (int k = 0; k < cycles; ++k)
        t.time.push_back(start + k * period);
    return t;
}

Trajectory shifted(Trajectory t, double offset)
{
    for (double& time : t.time)
        time += offset;
    return t;
}

// the run from lock, its twin resting at zero, and the step taken 100 ps early
StepResponse from_lock(const Trajectory& run)
{
    Trajectory twin = shifted(run, 100 * ps);
    std::fill(twin.error.begin(), twin.error.end(), 0.0);
    return step_response(run, twin, 100 * ps, "test");
}

Trajectory first_cycles(const Trajectory& run, int cycles)
{
    return {std::vector<double>(run.time.begin(), run.time.begin() + cycles),
            std::vector<double>(run.error.begin(), run.error.begin() + cycles)};
}

// settling runs alone, with equal short runs
StepComparison settling_only(const Trajectory& model, const Trajectory& settling)
{
    const Trajectory ten = first_cycles(settling, 10);
    return compare_step(from_lock(model), from_lock(settling), ten, ten);
}

double worst_part(const StepComparison& c)
{
    double worst = 0.0;
    for (const Part* part : {&c.t_half, &c.t_inverse_e, &c.t_tenth, &c.t_zero, &c.undershoot, &c.cycle,
                             &c.first_correction})
        if (part->error_pct)
            worst = std::max(worst, *part->error_pct);
    return worst;
}

void expect_worst_is(const StepComparison& c, double expected, const std::string& what)
{
    expect_near(c.model_error_pct, worst_part(c), 1e-12, what + ": the figure is the worst part");
    expect_near(c.model_error_pct, expected, 1e-6, what);
}

// design review R31: a start off lock cancels against the twin
void test_start_off_lock_cancels()
{
    const int cycles = 120;
    const Trajectory model = sampled_run(nominal_loop, 0.0, 100 * ps, cycles, 2.5e-9);
    const Trajectory settling = sampled_run(nominal_loop, 3 * ps, 96 * ps, cycles);
    const Trajectory settling_twin = shifted(sampled_run(nominal_loop, 3 * ps, -4 * ps, cycles), 100 * ps);
    Trajectory locked_twin = settling_twin;
    std::fill(locked_twin.error.begin(), locked_twin.error.end(), -4 * ps);

    // the model's short run from the transistor run's first error, at its own locked frequency
    const Trajectory model_short = first_cycles(sampled_run(nominal_loop, 0.0, 96 * ps, cycles), 10);
    const Trajectory transistor_short = first_cycles(settling, 10);
    const StepResponse model_response = from_lock(model);
    const StepComparison alike = compare_step(model_response, step_response(settling, settling_twin, 100 * ps, "settling"),
                                              model_short, transistor_short, 3 * ps);
    expect(alike.model_error_pct < 1e-6, "3 ps a cycle off lock, against its own twin");
    expect(alike.t_zero.error_pct && alike.undershoot.error_pct, "both runs undershoot");

    // against a twin held at the static error, the drift reads as a model error
    const StepComparison drifting = compare_step(model_response, step_response(settling, locked_twin, 100 * ps, "settling"),
                                                 model_short, transistor_short, 3 * ps);
    expect(drifting.model_error_pct > 20.0, "3 ps a cycle off lock against a locked twin fails");

    // the drift added back with the wrong sign shows in the first correction
    const StepComparison flipped = compare_step(model_response, step_response(settling, settling_twin, 100 * ps, "settling"),
                                                model_short, transistor_short, -3 * ps);
    expect_near(*flipped.first_correction.error_pct, 100.0 * 6.0 / (nominal_loop.g * 96.0 - 6.0), 1e-6,
                "a drift of the wrong sign");
}

// design review R10 and R31: damping, proportional gain and natural frequency errors fail
void test_loop_errors_fail()
{
    const int cycles = 120;
    const Trajectory base = sampled_run(nominal_loop, 0.0, 100 * ps, cycles);
    expect(settling_only(base, base).model_error_pct < 1e-9, "identical runs agree");

    const Trajectory low = sampled_run(sampled_loop(0.08, 0.9), 0.0, 100 * ps, cycles);
    const Trajectory high = sampled_run(sampled_loop(0.08, 1.4), 0.0, 100 * ps, cycles);
    expect(settling_only(low, high).model_error_pct > 20.0, "zeta 0.9 against 1.4 fails");
    expect(settling_only(high, low).model_error_pct > 20.0, "zeta 1.4 against 0.9 fails");

    const Trajectory fast = sampled_run(sampled_loop(1.3 * 0.08, 1.4), 0.0, 100 * ps, cycles);
    const StepComparison faster = settling_only(fast, base);
    const StepComparison slower = settling_only(base, fast);
    expect(faster.model_error_pct > 20.0, "omega_n 30% high in the model fails");
    expect(slower.model_error_pct > 20.0, "omega_n 30% high in the settling run fails");
    expect_relative(*faster.t_half.reference / *faster.t_half.model, 1.3, 0.06, "time to 50% with omega_n 30% high");
    expect_near(*slower.t_half.error_pct, *faster.t_half.reference / *faster.t_half.model * 100.0 - 100.0, 1e-9,
                "time to 50% with omega_n 30% low");

    // half the model's g: its first correction is half, exactly
    const SampledLoop weak_loop = {0.5 * nominal_loop.g, nominal_loop.h};
    const Trajectory weak = sampled_run(weak_loop, 0.0, 100 * ps, cycles);
    const StepComparison half = compare_step(from_lock(weak), from_lock(base), first_cycles(weak, 10),
                                             first_cycles(base, 10));
    expect_near(*half.first_correction.error_pct, 50.0, 1e-9, "half the model's g");
    expect_near(*half.first_correction.model, 0.5 * *half.first_correction.reference, 1e-9 * ps,
                "half the model's first correction");
    expect(settling_only(weak, base).model_error_pct > 20.0, "half the model's g in the settling run fails");
    const StepComparison twice = compare_step(from_lock(base), from_lock(weak), first_cycles(base, 10),
                                              first_cycles(weak, 10));
    expect_near(*twice.first_correction.error_pct, 100.0, 1e-9, "twice the transistors' g");
}

// piecewise straight responses whose every part is known, in both orders
void test_parts_known()
{
    // settling: 1 - 0.1 k down to -0.2 at cycle 12, back to 0 by cycle 22; model: 1 - 0.08 k down
    // to -0.28 at cycle 16, back to 0 by cycle 26; both flat to cycle 40
    auto response = [](double slope, int bottom) {
        Trajectory t;
        const double depth = 1.0 - slope * bottom;
        for (int k = 0; k < 40; ++k) {
            const double share = k <= bottom ? 1.0 - slope * k : std::min(0.0, depth - depth * (k - bottom) / 10.0);
            t.time.push_back(k * period);
            t.error.push_back(100 * ps * share);
        }
        return t;
    };
    const Trajectory settling = response(0.1, 12);
    const Trajectory model = response(0.08, 16);

    const StepComparison c = settling_only(model, settling);
    expect_near(*c.t_half.reference, 5 * period, 1e-18, "settling time to 50%");
    expect_near(*c.t_inverse_e.reference, (1.0 - std::exp(-1.0)) / 0.1 * period, 1e-18, "settling time to 1/e");
    expect_near(*c.t_tenth.reference, 9 * period, 1e-18, "settling time to 10%");
    expect_near(*c.t_zero.reference, 10 * period, 1e-18, "settling zero crossing");
    expect_near(*c.undershoot.reference, 0.2, 1e-12, "settling undershoot");
    expect_near(*c.t_half.model, 6.25 * period, 1e-18, "model time to 50%");
    expect_near(*c.undershoot.model, 0.28, 1e-12, "model undershoot");
    for (const Part* part : {&c.t_half, &c.t_inverse_e, &c.t_tenth, &c.t_zero})
        expect_near(*part->error_pct, 25.0, 1e-9, "times 1.25 the settling run's");
    expect_near(*c.undershoot.error_pct, 40.0, 1e-9, "undershoot 1.4 times the settling run's");
    expect_near(*c.cycle.error_pct, 24.0, 1e-9, "largest difference at a cycle");
    expect_near(c.cycle_time, 12 * period, 1e-18, "cycle of the largest difference");
    expect_near(*c.first_correction.error_pct, 0.0, 1e-12, "equal short runs");
    expect_worst_is(c, 40.0, "the model undershoots deeper");

    const StepComparison swapped = settling_only(settling, model);
    for (const Part* part : {&swapped.t_half, &swapped.t_inverse_e, &swapped.t_tenth, &swapped.t_zero})
        expect_near(*part->error_pct, 20.0, 1e-9, "times 0.8 the settling run's");
    expect_near(*swapped.cycle.error_pct, 24.0, 1e-9, "largest difference at a cycle, swapped");
    expect_worst_is(swapped, 100.0 * 0.08 / 0.28, "the settling run undershoots deeper");

    // a late bump of 30% of the step outweighs every other part, in either run
    Trajectory bumped = settling;
    bumped.error[30] += 30 * ps;
    expect_worst_is(settling_only(bumped, settling), 30.0, "a bump in the model");
    expect_worst_is(settling_only(settling, bumped), 30.0, "a bump in the settling run");

    // the first correction outweighs the rest: g 0.75 against 1 reads 25% one way and 33% the other
    const Trajectory base = sampled_run(nominal_loop, 0.0, 100 * ps, 120);
    const Trajectory slow = sampled_run({0.75 * nominal_loop.g, nominal_loop.h}, 0.0, 100 * ps, 10);
    const Trajectory fast = first_cycles(base, 10);
    expect_worst_is(compare_step(from_lock(base), from_lock(base), slow, fast), 25.0, "the model corrects less");
    expect_worst_is(compare_step(from_lock(base), from_lock(base), fast, slow), 100.0 / 3.0, "the model corrects more");

    // only one run undershoots: neither its depth nor its zero crossing is judged
    const Trajectory geometric = sampled_run({nominal_loop.g, 0.0}, 0.0, 100 * ps, 120);
    const StepComparison one = settling_only(base, geometric);
    expect(one.undershoot.model && !one.undershoot.reference && !one.undershoot.error_pct, "undershoot of one run");
    expect(one.t_zero.model && !one.t_zero.reference && !one.t_zero.error_pct, "zero crossing of one run");
    expect(!settling_only(geometric, geometric).t_zero.model, "no zero crossing without an undershoot");
}

void test_step_response_refused()
{
    const Trajectory run = sampled_run(nominal_loop, 0.0, 96 * ps, 40);
    const Trajectory twin = shifted(sampled_run(nominal_loop, 0.0, -4 * ps, 40), 100 * ps);
    const StepResponse response = step_response(run, twin, 100 * ps, "settling");
    expect_near(response.error.front(), 100 * ps, 1e-18, "the difference opens at the step");
    expect_near(response.time[3], 3 * period, 1e-18, "times from the step's cycle");

    refusal([&] { step_response(run, first_cycles(twin, 39), 100 * ps, "settling"); }, "a twin a row short");
    refusal([&] { step_response(run, shifted(twin, period), 100 * ps, "settling"); }, "a twin a cycle late");
    refusal([&] { step_response(twin, run, 100 * ps, "settling"); }, "run and twin swapped");
    refusal([&] { step_response(run, twin, -100 * ps, "settling"); }, "the step's sign swapped");
    refusal([&] { step_response(run, twin, 50 * ps, "settling"); }, "half the step given");
    refusal([&] { step_response(run, twin, 0.0, "settling"); }, "a zero step");
    refusal([&] { step_response(first_cycles(run, 15), first_cycles(twin, 15), 100 * ps, "settling"); },
            "15 cycles");

    const StepResponse locked = from_lock(sampled_run(nominal_loop, 0.0, 100 * ps, 40));
    const Trajectory ten = first_cycles(run, 10);
    refusal([&] { compare_step(from_lock(sampled_run(nominal_loop, 0.0, 100 * ps, 41)), locked, ten, ten); },
            "model and settling runs of different lengths");
    refusal([&] { compare_step(locked, locked, first_cycles(run, 1), ten); }, "a model short run of one cycle");
    refusal([&] { compare_step(locked, locked, ten, first_cycles(run, 1)); }, "a transistor short run of one cycle");
    // 0.95^20 is below 1/e and 0.95^39 still above 10%
    const Trajectory slow = sampled_run({0.05, 0.0}, 0.0, 100 * ps, 40);
    expect_contains(refusal([&] { compare_step(from_lock(slow), locked, ten, ten); }, "a run that stays above 10%"),
                    "10%", "a run that stays above 10%");
    Trajectory stretched = sampled_run(nominal_loop, 0.0, 100 * ps, 40);
    for (std::size_t k = 0; k < stretched.time.size(); ++k)
        stretched.time[k] *= 1.02;
    refusal([&] { compare_step(from_lock(stretched), locked, ten, ten); }, "another reference period");
    Trajectory still = ten;
    still.error[1] = still.error[0];
    refusal([&] { compare_step(locked, locked, ten, still); }, "a transistor run that does not correct");
}

// per-cycle loop equation

void test_loop_equation_fit()
{
    const auto e = loop_equation(0.26, 0.011, 0.5 * ps, 100 * ps, 10);
    const LoopEquationFit fit = fit_loop_equation(e);
    expect_relative(fit.g, 0.26, 1e-6, "g");
    expect_relative(fit.h, 0.011, 1e-6, "h");
    expect_near(fit.d, 0.5 * ps, 1e-6 * ps, "d");
    expect(fit.rms < 1e-6 * ps, "residue of an exact trajectory");

    // d known: g and h alone, also from a pure geometric decay; a d of the wrong sign shows in g
    const LoopEquationFit known = fit_loop_equation(e, 0.5 * ps);
    expect_relative(known.g, 0.26, 1e-6, "g with d known");
    expect_relative(known.h, 0.011, 1e-6, "h with d known");
    expect_near(known.d, 0.5 * ps, 1e-9 * ps, "d kept as given");
    const LoopEquationFit geometric = fit_loop_equation(loop_equation(0.26, 0.0, 0.0, 100 * ps, 10), 0.0);
    expect_relative(geometric.g, 0.26, 1e-6, "g of a pure geometric decay with d known");
    expect(std::abs(geometric.h) < 1e-8, "no h in a pure geometric decay");
    const LoopEquationFit flipped = fit_loop_equation(e, -0.5 * ps);
    expect(flipped.rms > 0.02 * ps && std::abs(flipped.g - 0.26) > 0.005, "d of the wrong sign leaves a residue");
    const LoopEquationFit slow = fit_loop_equation(loop_equation(0.13, 0.011, 0.5 * ps, 100 * ps, 10), 0.5 * ps);
    expect_relative(slow.g, 0.13, 1e-6, "half the proportional gain read as half");

    refusal([&] { fit_loop_equation(std::vector<double>(e.begin(), e.begin() + 4)); }, "4 cycles");
    refusal([&] { fit_loop_equation(std::vector<double>(e.begin(), e.begin() + 4), 0.0); }, "4 cycles, d known");
    refusal([&] { fit_loop_equation(loop_equation(0.26, 0.0, 0.0, 100 * ps, 10)); }, "a pure geometric decay");
}

// simulator

void test_span_against_quadrature()
{
    // UP on for 10 ns, vctrl ramping through a curve point, and vbp's fast part far below its end
    // while the slow part sits above it, so the deviation goes -, +, - within the span
    Params p = example();
    p.k_prop_above = 3e9;
    p.prop_slow_share = 0.5;
    p.prop_slow_tau = 10e-9;
    LoopState state;
    state.vctrl = 0.305;
    state.prop_fast = -0.3;
    state.prop_slow = 0.2;
    const double i_int = -3.5e-6;
    const double i_prop = -p.i_cpp_up;
    const Span span(p, band4_controls(true), state, i_int, i_prop);

    const double slope = i_int / p.c1;
    const double tau_fast = p.r_prop * p.c_prop;
    const double fast_end = 0.5 * i_prop * p.r_prop - tau_fast * slope;
    const double slow_end = 0.5 * i_prop * p.r_prop;
    auto deviation = [&](double t) {
        return fast_end + (state.prop_fast - fast_end) * std::exp(-t / tau_fast)
               + slow_end + (state.prop_slow - slow_end) * std::exp(-t / p.prop_slow_tau);
    };
    auto frequency = [&](double t) {
        const double d = deviation(t);
        return p.bands[4].at(state.vctrl + slope * t) + (d < 0.0 ? p.k_prop_below : p.k_prop_above) * d;
    };
    expect(deviation(0.0) < 0.0 && deviation(1e-9) > 0.0 && deviation(10e-9) < 0.0, "deviation goes -, +, -");
    expect(state.vctrl + slope * 10e-9 < 0.30, "vctrl passes the point at 0.30 V");

    const int steps = 1000000;
    const double h = 10e-9 / steps;
    double cycles = 0.0, at_seven = 0.0;
    for (int i = 0; i < steps; ++i) {
        cycles += h * frequency((i + 0.5) * h);
        if (i + 1 == 7 * steps / 10)
            at_seven = cycles;
    }
    expect_near(span.phase(10e-9), cycles, 1e-6, "ring cycles over the span");
    expect_near(span.time_of_phase(at_seven, 10e-9), 7e-9, 1e-15, "time of 70% of the span's cycles");
    expect(span.time_of_phase(cycles + 0.01, 10e-9) == never, "no crossing beyond the span");

    // held: vctrl relaxes from 0.36 V through the point at 0.34 V
    Controls held = band4_controls(false);
    held.vctrl_hold = true;
    state = LoopState();
    state.vctrl = 0.36;
    const Span relaxing(p, held, state, 0.0, 0.0);
    double held_cycles = 0.0;
    for (int i = 0; i < steps; ++i)
        held_cycles += h * p.bands[4].at(p.vctrl_hold + 0.06 * std::exp(-(i + 0.5) * h / p.tau_hold));
    expect_near(relaxing.phase(10e-9), held_cycles, 1e-6, "ring cycles while vctrl is held");
}

// the same loop stepped by the midpoint rule, trim 0 and pumps on, as a reference for the closed form
std::vector<double> stepped_feedback_edges(const Params& p, const Setting& setting, double skew, int cycles)
{
    const LoopState start = locked_state(p, setting.band, setting.n);
    const TuningCurve& curve = p.bands[setting.band];
    const double tau_fast = p.r_prop * p.c_prop;
    const double share = p.prop_slow_share;
    double t = 0.0, v = start.vctrl, fast = 0.0, slow = 0.0, phase = start.ring_phase;
    bool up = false, dn = false;
    double reset_at = never;
    std::vector<double> pending, edges;
    long k = 1;
    auto reference_edge = [&](long i) { return i * p.period() - skew; };

    const double end = (cycles + 0.5) * p.period();
    while (t < end) {
        const double next = std::min({reference_edge(k), reset_at, pending.empty() ? never : pending.front(), end});
        double step = std::min(0.1e-12, next - t);
        const double i_int = (dn ? p.i_cpi_dn : 0.0) - (up ? p.i_cpi_up : 0.0);
        const double i_prop = (dn ? p.i_cpp_dn : 0.0) - (up ? p.i_cpp_up : 0.0);
        const double rate = i_int / p.c1;
        auto slope = [&](double x) {
            return (x >= p.vctrl_hi && rate > 0.0) || (x <= p.vctrl_lo && rate < 0.0) ? 0.0 : rate;
        };

        // a step ends where vctrl meets the window's edge
        const double edge = rate > 0.0 ? p.vctrl_hi : p.vctrl_lo;
        if (rate != 0.0 && v != edge && (edge - v) / rate < step)
            step = (edge - v) / rate;
        auto rates = [&](double x, double f, double s, double& dv, double& df, double& ds, double& dphase) {
            dv = slope(x);
            df = -(f - (1.0 - share) * i_prop * p.r_prop) / tau_fast - p.prop_rest_slope * dv;
            ds = -(s - share * i_prop * p.r_prop) / p.prop_slow_tau;
            const double deviation = f + s;
            dphase = curve.at(x) + (deviation < 0.0 ? p.k_prop_below : p.k_prop_above) * deviation;
        };
        double dv, df, ds, dphase;
        rates(v, fast, slow, dv, df, ds, dphase);
        rates(v + 0.5 * step * dv, fast + 0.5 * step * df, slow + 0.5 * step * ds, dv, df, ds, dphase);
        v = std::clamp(v + step * dv, p.vctrl_lo, p.vctrl_hi);
        if (rate != 0.0 && std::fabs(v - edge) < 1e-15)
            v = edge;
        fast += step * df;
        slow += step * ds;
        const double before = phase;
        phase += step * dphase;
        if (phase >= setting.n) {
            pending.push_back(t + step * (setting.n - before) / (phase - before) + p.t_div);
            phase -= setting.n;
        }
        t = t + step >= next ? next : t + step;

        if (reset_at <= t) {
            up = dn = false;
            reset_at = never;
        }
        while (!pending.empty() && pending.front() <= t) {
            edges.push_back(pending.front());
            pending.erase(pending.begin());
            if (reset_at == never && (dn = true) && up)
                reset_at = t + p.t_ov;
        }
        if (reference_edge(k) <= t) {
            ++k;
            if (reset_at == never && (up = true) && dn)
                reset_at = t + p.t_ov;
        }
    }
    return edges;
}

std::vector<double> event_feedback_edges(const Params& p, const Setting& setting, double skew, int cycles,
                                         double& lowest_vctrl)
{
    FixedController controller(setting.band, setting.trim, setting.n, 0.0);
    Loop loop(p, controller, Reference{p.period(), 1, skew}, locked_state(p, setting.band, setting.n),
              controller.initial());
    lowest_vctrl = loop.state().vctrl;
    for (int k = 1; k <= cycles; ++k) {
        loop.run((k + 0.5) * p.period());
        lowest_vctrl = std::min(lowest_vctrl, loop.state().vctrl);
    }
    return loop.feedback_edges();
}

void expect_same_edges(const std::vector<double>& closed, const std::vector<double>& stepped, const std::string& what)
{
    expect(closed.size() == stepped.size(), what + ": " + std::to_string(closed.size()) + " feedback edges against "
                                                + std::to_string(stepped.size()));
    for (std::size_t i = 0; i < closed.size(); ++i)
        expect_near(closed[i], stepped[i], 0.002 * ps, what + ": feedback edge " + std::to_string(i + 1));
}

void test_closed_form_against_stepped()
{
    // both signs of vbp's gain, a slow part, a tuning curve with a kink just above the locked vctrl
    Params p = example();
    p.k_prop_above = 3e9;
    p.prop_slow_share = 0.4;
    p.prop_slow_tau = 2e-9;
    const TuningCurve& curve = p.bands[4];
    const double kink = curve.vctrl_for(ring_frequency()) - 50e-6;
    std::vector<double> v = curve.points(), f;
    for (double x : v)
        f.push_back(curve.at(x));
    const auto at = std::upper_bound(v.begin(), v.end(), kink) - v.begin();
    f.insert(f.begin() + at, 1.0002 * curve.at(kink));
    v.insert(v.begin() + at, kink);
    p.bands[4] = TuningCurve(v, f);

    double lowest = 0.0;
    const auto closed = event_feedback_edges(p, band4, 100 * ps, 20, lowest);
    expect(locked_state(p, 4, 16).vctrl > kink && lowest < kink, "vctrl crosses the kink");
    const Trajectory t = step_run(p, band4, 100 * ps, 20);
    expect(*std::min_element(t.error.begin(), t.error.end()) < -5 * ps, "vbp passes above its rest");
    expect_same_edges(closed, stepped_feedback_edges(p, band4, 100 * ps, 20), "kinked curve and slow part");

    // vctrl driven onto the window's low edge
    Params strong = example();
    strong.i_cpi_up = 2e-3;
    double lowest_strong = 0.0;
    const auto railed = event_feedback_edges(strong, band4, 100 * ps, 6, lowest_strong);
    expect(lowest_strong >= strong.vctrl_lo && lowest_strong < strong.vctrl_lo + 1e-4, "vctrl held at the window's edge");
    expect_same_edges(railed, stepped_feedback_edges(strong, band4, 100 * ps, 6), "vctrl on the window's edge");

    // vbp's lag behind a fast vctrl ramp against a slow part of the other sign: the deviation rises,
    // turns and falls through zero within one UP pulse
    Params turning = example();
    turning.k_prop_above = 3e9;
    turning.i_cpi_up = 1e-3;
    turning.prop_slow_share = 0.6;
    turning.prop_slow_tau = 2e-9;
    double lowest_turning = 0.0;
    const auto turned = event_feedback_edges(turning, band4, 600 * ps, 6, lowest_turning);
    expect_same_edges(turned, stepped_feedback_edges(turning, band4, 600 * ps, 6), "deviation turning in a pulse");
}

void test_monitor_code()
{
    Params p = example();
    const int expected[] = {3, 7, 10, 14, 18};
    const double skews[] = {-60, -30, 0, 30, 60};
    for (int i = 0; i < 5; ++i)
        expect(monitor_code(p, skews[i] * ps) == expected[i], "code at " + std::to_string(skews[i]) + " ps");
    expect(monitor_code(p, never) == 20, "no feedback edge reads 20");
    expect(monitor_code(p, -1e-9) == 0, "feedback far ahead reads 0");
    p.monitor_offset[12] = 6 * ps;
    expect(monitor_code(p, 17 * ps) == 12, "offset of tap 12 moves its threshold to 21.8 ps");
    expect(monitor_code(p, 22 * ps) == 13, "above the moved threshold");

    // captured in the loop, pumps off so that the skew stays
    for (const double skew : {30.0, -30.0}) {
        FixedController controller(4, 0, 16, never);
        Loop loop(p, controller, Reference{p.period(), 1, skew * ps}, locked_state(p, 4, 16), controller.initial());
        loop.run(20.6 * p.period());
        expect(loop.monitor_codes().size() == 20, "a code a reference cycle");
        for (int code : loop.monitor_codes())
            expect(code == (skew > 0 ? 14 : 7), "captured code at " + std::to_string(skew) + " ps");
    }
}

void test_locked_start_stays()
{
    Params p = example();
    p.i_cpp_dn = p.i_cpp_up;
    FixedController open(4, 0, 16, never);
    Loop loop(p, open, Reference{p.period(), 1, 0.0}, locked_state(p, 4, 16), open.initial());
    loop.run(100.5 * p.period());
    const auto& fb = loop.feedback_edges();
    expect(fb.size() == 100, "100 feedback edges");
    for (std::size_t k = 0; k < fb.size(); ++k)
        expect_near(fb[k], (k + 1) * p.period(), 2e-15, "open-loop feedback edge " + std::to_string(k + 1));

    const Trajectory closed = step_run(p, band4, 0.0, 200);
    for (double e : closed.error)
        expect(std::fabs(e) < 0.01 * ps, "locked start with matched pumps stays at zero error");
}

void test_proportional_kick()
{
    Params p = example();
    p.i_cpi_up = p.i_cpi_dn = 0.0;
    p.i_cpp_dn = p.i_cpp_up;
    p.t_ov = 0.0;
    const Trajectory t = step_run(p, band4, 100 * ps, 6);
    for (int k = 1; k < 5; ++k)
        expect_relative(1.0 - t.error[k + 1] / t.error[k], theory_g(p), 0.01, "proportional share of cycle "
                                                                               + std::to_string(k + 1));
    expect_near(t.error[0], 100 * ps, 0.01 * ps, "first error is the step");
}

void test_integral_step()
{
    Params p = example();
    p.i_cpp_up = p.i_cpp_dn = 0.0;
    const double skew = 100 * ps;
    FixedController controller(4, 0, 16, 0.0);
    const LoopState start = locked_state(p, 4, 16);
    Loop loop(p, controller, Reference{p.period(), 1, skew}, start, controller.initial());
    loop.run(1.5 * p.period());
    const double charge = p.i_cpi_up * (loop.phase_errors()[0]);
    expect_relative(start.vctrl - loop.state().vctrl, charge / p.c1, 0.001, "vctrl step of one UP event");
}

void test_vctrl_leak()
{
    Params p = example();
    p.vctrl_leak = 20e-9;
    const double drift = 20e-9 * 10e-9 / p.c1;
    const LoopState start = locked_state(p, 4, 16);
    FixedController open(4, 0, 16, never);
    Loop loop(p, open, Reference{p.period(), 1, 0.0}, start, open.initial());
    loop.run(10e-9);
    expect_near(start.vctrl - loop.state().vctrl, drift, 1e-10, "vctrl falls with the pumps off");

    Controls stopped = band4_controls(false);
    stopped.bias_en = false;
    ScriptedController idle(stopped);
    Loop dark(p, idle, Reference{p.period(), 1, 0.0}, start, stopped);
    dark.run(10e-9);
    expect_near(start.vctrl - dark.state().vctrl, drift, 1e-10, "vctrl falls with the ring stopped");

    expect(parse_params(example_text() + "vctrl_leak_a = -2e-8\n", "p.txt").vctrl_leak == -2e-8, "leak read");
    expect(read_params(case_file("model_example.txt")).vctrl_leak == 0.0, "no leak unless given");
    refusal([&] { parse_params(example_text() + "vctrl_leak_a = 2e-8x\n", "p.txt"); }, "garbled leak");
}

void test_prop_fast_and_slow_parts()
{
    Params p = example();
    p.i_cpi_up = p.i_cpi_dn = 0.0;
    p.i_cpp_dn = p.i_cpp_up;
    p.prop_slow_share = 0.3;
    p.prop_slow_tau = 4e-9;
    FixedController controller(4, 0, 16, 0.0);
    Loop loop(p, controller, Reference{p.period(), 1, 100 * ps}, locked_state(p, 4, 16), controller.initial());
    loop.run(3.5e-9);

    // UP alone from the reference edge to the feedback edge, then both pumps cancel until reset
    const double up_from = loop.reference_edges()[0];
    const double up_to = loop.feedback_edges()[0];
    const double drive = p.i_cpp_up * p.r_prop;
    const double tau_fast = p.r_prop * p.c_prop;
    auto part = [&](double share, double tau) {
        return -share * drive * -std::expm1(-(up_to - up_from) / tau) * std::exp(-(3.5e-9 - up_to) / tau);
    };
    expect_relative(loop.state().prop_fast, part(0.7, tau_fast), 1e-6, "fast part of the proportional node");
    expect_relative(loop.state().prop_slow, part(0.3, p.prop_slow_tau), 1e-6, "slow part of the proportional node");

    // a slow part takes its share of the kick out of the first cycle: by the next divider output,
    // 2.35 ns after the pulse, the fast part has given 99.3% of its charge and the slow part 44.4%
    const Trajectory with_slow = step_run(p, band4, 100 * ps, 3);
    p.prop_slow_share = 0.0;
    const Trajectory fast_only = step_run(p, band4, 100 * ps, 3);
    const double missing = 0.3 * (0.9934 - 0.4442) * theory_g(p) * with_slow.error[0];
    expect_near(with_slow.error[1] - fast_only.error[1], missing, 0.3 * ps, "first-cycle correction with a slow part");
}

// the node mirrored (vtail, UP raising it, positive gains) runs exactly as the example's vbp
Params mirrored(const Params& p)
{
    Params m = p;
    m.prop_up_raises = !p.prop_up_raises;
    m.k_prop_below = -p.k_prop_above;
    m.k_prop_above = -p.k_prop_below;
    m.prop_rest_offset = -p.prop_rest_offset;
    m.prop_rest_slope = -p.prop_rest_slope;
    return m;
}

void test_node_sense()
{
    Params p = example();
    p.k_prop_above = 3e9;
    p.prop_slow_share = 0.3;
    p.prop_slow_tau = 4e-9;
    double lowest = 0.0;
    const auto vbp = event_feedback_edges(p, band4, 100 * ps, 40, lowest);
    const auto vtail = event_feedback_edges(mirrored(p), band4, 100 * ps, 40, lowest);
    expect_same_edges(vtail, vbp, "mirrored node");
    expect(vtail.size() == 40, "40 feedback edges");

    // one UP pulse raises vtail and lowers vbp by the same amount
    Params clean = example();
    clean.i_cpi_up = clean.i_cpi_dn = 0.0;
    clean.t_ov = 0.0;
    const Params flipped = mirrored(clean);
    for (const Params* q : std::vector<const Params*>{&clean, &flipped}) {
        FixedController controller(4, 0, 16, 0.0);
        Loop loop(*q, controller, Reference{q->period(), 1, 100 * ps}, locked_state(*q, 4, 16), controller.initial());
        loop.run(2.6e-9);
        const double pulse = loop.feedback_edges()[0] - loop.reference_edges()[0];
        const double tau = q->r_prop * q->c_prop;
        const double after = 2.6e-9 - loop.feedback_edges()[0];
        const double expected = q->i_cpp_up * q->r_prop * -std::expm1(-pulse / tau) * std::exp(-after / tau);
        expect_relative(loop.state().prop_fast, q->prop_up_raises ? expected : -expected, 1e-6,
                        q->prop_up_raises ? "vtail after an UP pulse" : "vbp after an UP pulse");
    }

    // the sense flipped without the gains: UP now slows the ring and the error grows
    Params wrong = example();
    wrong.i_cpi_up = wrong.i_cpi_dn = 0.0;
    wrong.prop_up_raises = true;
    const Trajectory right = step_run(mirrored(example()), band4, 100 * ps, 4);
    const Trajectory grows = step_run(wrong, band4, 100 * ps, 4);
    expect(right.error[2] < 80 * ps, "mirrored node corrects");
    expect(grows.error[2] > 110 * ps, "wrong sense pushes the error up");
}

void test_trim_sets_static_error()
{
    for (const int trim : {5, -5}) {
        Params p = example();
        p.trim_ratio[trim - trim_min] = 1.0 + 0.02 * trim;
        const Setting setting = {4, trim, 16};
        const Trajectory t = step_run(p, setting, 0.0, 1200);
        const double ratio = 1.0 + 0.02 * trim;
        const double expected = trim > 0 ? p.t_ov * (ratio - 1.0) : -p.t_ov * (1.0 / ratio - 1.0);
        expect_near(t.error.back(), expected, 0.05 * ps, "static error at trim " + std::to_string(trim));
    }
}

void test_pump_sign_swapped_diverges()
{
    Params p = example();
    const Trajectory right = step_run(p, band4, 100 * ps, 60);
    for (double* current : {&p.i_cpi_up, &p.i_cpi_dn, &p.i_cpp_up, &p.i_cpp_dn})
        *current = -*current;
    const Trajectory swapped = step_run(p, band4, 100 * ps, 60);

    double right_peak = 0.0, swapped_peak = 0.0;
    for (int k = 0; k < 60; ++k) {
        right_peak = std::max(right_peak, std::fabs(right.error[k]));
        swapped_peak = std::max(swapped_peak, std::fabs(swapped.error[k]));
    }
    expect(right_peak <= 100.01 * ps && std::fabs(right.error.back()) < 2 * ps, "right signs settle");
    expect(swapped.error[3] > swapped.error[0], "swapped pumps push the error up");
    expect(swapped_peak > 500 * ps, "swapped pumps diverge");
}

// design review R25: a ring that speeds up above vbp's rest as well as below it
void test_wrong_sign_above_rest()
{
    // gains typed from the first loop's vbp sweep with its seed: -7.0 GHz/V below 355 mV, +6.1 above
    Params p = example();
    p.k_prop_below = -7.0e9;
    p.k_prop_above = -7.0e9;
    const Trajectory right = step_run(p, band4, 100 * ps, 400);
    p.k_prop_above = 6.1e9;
    const Trajectory wrong = step_run(p, band4, 100 * ps, 400);

    const Settle right_settle = settle_time(right, 100 * ps);
    const Settle wrong_settle = settle_time(wrong, 100 * ps);
    const double right_low = *std::min_element(right.error.begin(), right.error.end());
    const double wrong_low = *std::min_element(wrong.error.begin(), wrong.error.end());
    expect(right_settle.settled, "right signs settle within 400 cycles");
    expect(right_low > -25 * ps, "right signs undershoot little");
    expect(wrong_low < -50 * ps, "the wrong sign swings far past zero");
    expect(!wrong_settle.settled || wrong_settle.time > 3.0 * right_settle.time, "the wrong sign settles far later");
}

void test_bandwidth_follows_proportional_path()
{
    Params p = example();
    p.i_cpp_dn = p.i_cpp_up;
    const ClosedLoop base = closed_loop(p, band4, 5 * ps, 200, 800);
    p.i_cpp_up *= 2.0;
    p.i_cpp_dn *= 2.0;
    const ClosedLoop doubled = closed_loop(p, band4, 5 * ps, 200, 800);

    const double g = theory_g(example());
    const double h = theory_h(p);
    const double expected_base = sampled_loop_bandwidth(g, h);
    const double expected_doubled = sampled_loop_bandwidth(2.0 * g, h);
    expect_relative(base.transfer.bandwidth_hz, expected_base, 0.03, "bandwidth against the sampled loop");
    expect_relative(doubled.transfer.bandwidth_hz, expected_doubled, 0.03, "doubled proportional path");
    expect_relative(doubled.transfer.bandwidth_hz / base.transfer.bandwidth_hz, expected_doubled / expected_base,
                    0.03, "bandwidth ratio");
    expect(doubled.fit.zeta > 1.7 * base.fit.zeta, "damping rises with the proportional path");
    expect(doubled.transfer.peaking_db < base.transfer.peaking_db, "peaking falls with more damping");
}

void test_controller_interface()
{
    Params p = example();
    ScriptedController controller(band4_controls(false));
    controller.changes[{EdgeKind::feedback, 8}] = [](Controls& c) { c.pump_en = true; };
    Loop loop(p, controller, Reference{p.period(), 1, 50 * ps}, locked_state(p, 4, 16), controller.initial());
    loop.run(40.5 * p.period());
    const auto errors = loop.phase_errors();
    for (int k = 0; k < 8; ++k)
        expect_near(errors[k], 50 * ps, 0.01 * ps, "open loop before the pumps run");
    expect(errors[12] < 40 * ps, "the loop corrects once the pumps run");

    int references = 0, feedbacks = 0;
    for (const Edge& edge : controller.edges)
        (edge.kind == EdgeKind::reference ? references : feedbacks)++;
    expect(references == 40 && feedbacks == 40, "the controller sees every edge");
    expect(controller.edges[2].kind == EdgeKind::reference && controller.edges[2].monitor_code == 17,
           "the code captured at 50 ps reaches the controller on the next reference edge");
}

void test_bias_start_and_divider_ratio()
{
    Params p = example();
    Controls start = band4_controls(false);
    start.bias_en = false;
    ScriptedController controller(start);
    controller.changes[{EdgeKind::reference, 4}] = [](Controls& c) { c.bias_en = true; };
    controller.changes[{EdgeKind::reference, 100}] = [](Controls& c) { c.n = 12; };
    LoopState state = locked_state(p, 4, 16);
    state.ring_running = false;
    state.ring_phase = 0.0;
    Loop loop(p, controller, Reference{p.period(), 1, 0.0}, state, controller.initial());
    loop.run(120.5 * p.period());

    const auto& fb = loop.feedback_edges();
    const double ring_start = 4 * p.period() + p.t_bias;
    expect(!fb.empty() && fb.front() > ring_start, "no feedback edge before the bias has started");
    expect_near(fb.front() - ring_start, 16.0 / p.bands[4].at(state.vctrl) + p.t_div, 1e-14,
                "first feedback edge N ring cycles after start-up");
    expect_near(fb.back() - fb[fb.size() - 2], 12.0 / p.bands[4].at(state.vctrl), 1e-14, "divide by 12 after the write");
}

void test_hold_and_window()
{
    Params p = example();
    Controls held = band4_controls(false);
    held.vctrl_hold = true;
    ScriptedController controller(held);
    LoopState state = locked_state(p, 4, 16);
    state.vctrl = 0.34;
    Loop loop(p, controller, Reference{p.period(), 1, 0.0}, state, held);
    loop.run(p.tau_hold);
    expect_near(loop.state().vctrl, p.vctrl_hold + 0.04 * std::exp(-1.0), 1e-9, "vctrl relaxes to the preset");

    p.i_cpi_up = 10e-3;
    FixedController strong(4, 0, 16, 0.0);
    Loop railed(p, strong, Reference{p.period(), 1, 100 * ps}, locked_state(p, 4, 16), strong.initial());
    railed.run(1.5 * p.period());
    expect_near(railed.state().vctrl, p.vctrl_lo, 1e-15, "vctrl stops at the window's low edge");
}

void test_ring_frequency_sign_guard()
{
    Params p = example();
    p.k_prop_above = -1e13;
    refusal([&] { step_run(p, band4, -100 * ps, 4); }, "a ring driven below zero frequency");
    refusal([&] { locked_state(p, 7, 12); }, "band 7 cannot reach 4.8 GHz");
    refusal([&] { step_run(example(), band4, 1.3e-9, 4); }, "a step over half a period");
}

void test_preset_run()
{
    const Params p = example();
    const Trajectory locked = step_run(p, band4, 100 * ps, 40);
    const Trajectory preset = preset_run(p, band4, ring_frequency(), 100 * ps, 40);
    expect(preset.error.size() == 40, "40 cycles");
    for (int k = 0; k < 40; ++k)
        expect_near(preset.error[k], locked.error[k], 0.001 * ps, "preset at lock against the step, cycle "
                                                                    + std::to_string(k + 1));

    // no pump current: the error grows by the slow ring's lag every cycle
    Params open = p;
    open.i_cpi_up = open.i_cpi_dn = open.i_cpp_up = open.i_cpp_dn = 0.0;
    const double slow = 0.995 * ring_frequency();
    const double lag = 16.0 / slow - period;
    const Trajectory drifting = preset_run(open, band4, slow, 30 * ps, 10);
    for (int k = 0; k < 10; ++k)
        expect_near(drifting.error[k], 30 * ps + k * lag, 0.001 * ps, "slow ring, cycle " + std::to_string(k + 1));

    refusal([&] { preset_run(p, band4, 12e9, 30 * ps, 10); }, "band 4 at 12 GHz");
    refusal([&] { preset_run(p, band4, slow, 1.3e-9, 10); }, "a first error over half a period");
}

void test_figures_file()
{
    const Figures figures(write_scratch("figures.txt", "# kick\nskew_ps = 50\n\nup_h = 0.0142  # UP train\n"));
    expect_near(figures["skew_ps"], 50.0, 0.0, "skew");
    expect_near(figures["up_h"], 0.0142, 0.0, "value before a comment");
    auto message = refusal([&] { figures["dn_h"]; }, "missing figure");
    expect_contains(message, "missing dn_h", "missing figure");
    message = refusal([&] { Figures(write_scratch("garbled.txt", "skew_ps = 50\nup_h = 0.01x\n")); }, "garbled");
    expect_contains(message, "garbled.txt:2:", "garbled figure");
    refusal([&] { Figures(write_scratch("bare.txt", "up_h 0.01\n")); }, "no equals sign");
    refusal([&] { Figures(write_scratch("unnamed.txt", "= 0.01\n")); }, "no name");
    refusal([&] { Figures(write_scratch("twice.txt", "up_h = 1\nup_h = 2\n")); }, "repeated name");
    refusal([&] { Figures(scratch("absent_figures.txt")); }, "missing file");
}

// the model built from a train's gains does in the model what the gains say
void test_kick_gains()
{
    const SignGains up{0.12, 0.014};
    const SignGains dn{-0.03, 0.007};
    const Params p = with_kick_gains(example(), up, dn, 50 * ps, 4, 16);
    expect(p.i_cpi_up == p.i_cpi_dn, "equal integral pumps");

    // proportional share of each sign, integral path off
    Params prop = p;
    prop.i_cpi_up = prop.i_cpi_dn = prop.vctrl_leak = 0.0;
    prop.t_ov = 0.0;
    for (const auto& [skew, g] : {std::pair<double, double>{50 * ps, up.g}, {-50 * ps, dn.g}}) {
        const Trajectory t = step_run(prop, band4, skew, 6);
        for (int k = 1; k < 5; ++k)
            expect_near(1.0 - t.error[k + 1] / t.error[k], g, 0.01 * std::fabs(g),
                        "proportional share at " + std::to_string(skew / ps) + " ps, cycle " + std::to_string(k + 1));
    }

    // one UP event alone: the ring then gains the mean of the two h a cycle
    Params integral = p;
    integral.i_cpp_up = integral.i_cpp_dn = integral.vctrl_leak = 0.0;
    ScriptedController once(band4_controls(true));
    once.changes[{EdgeKind::feedback, 1}] = [](Controls& c) { c.pump_en = false; };
    Loop loop(integral, once, Reference{period, 1, 50 * ps}, locked_state(integral, 4, 16), once.initial());
    loop.run(8.5 * period);
    const auto errors = loop.phase_errors();
    for (int k = 2; k < 7; ++k)
        expect_near(errors[k] - errors[k + 1], 0.5 * (up.h + dn.h) * errors[0], 0.002 * ps,
                    "integral step, cycle " + std::to_string(k + 1));

    // the leak alone: the error's change falls by the half-difference of the two h, times the skew
    Params leak = p;
    leak.i_cpi_up = leak.i_cpi_dn = leak.i_cpp_up = leak.i_cpp_dn = 0.0;
    const Trajectory drift = preset_run(leak, band4, ring_frequency(), 0.0, 12);
    for (int k = 1; k + 1 < 12; ++k)
        expect_near(drift.error[k + 1] - 2.0 * drift.error[k] + drift.error[k - 1], -0.5 * (up.h - dn.h) * 50 * ps,
                    0.002 * ps, "leak's growth, cycle " + std::to_string(k + 1));

    // the node mirrored: the same gains land on the other sides with the other sign
    const Params m = with_kick_gains(mirrored(example()), up, dn, 50 * ps, 4, 16);
    expect_near(m.k_prop_above, -p.k_prop_below, 1.0, "UP side on vtail");
    expect_near(m.k_prop_below, -p.k_prop_above, 1.0, "DN side on vtail");
    refusal([&] { with_kick_gains(example(), up, dn, 0.0, 4, 16); }, "a zero skew");
    refusal([&] { with_kick_gains(example(), up, dn, 50 * ps, 7, 12); }, "band 7 at N = 12");
}

// design review R21 and R33: the first loop's recorded run at tt against the model built from its
// kick gains. The model takes the steady g of each sign from the trains. With the first cycle's g
// it misses the recorded swing.
void test_recorded_first_loop_run()
{
    const Figures kick(case_file("first_loop_tt.txt"));
    const Trajectory recorded = read_trajectory(case_file("first_loop_tt_trajectory.csv"));
    const double skew = kick["skew_ps"] * ps;
    const SignGains up{kick["up_g_steady"], kick["up_h"]};
    const SignGains dn{kick["dn_g_steady"], kick["dn_h"]};

    // the two h differ by a drift of vctrl common to both trains, which the pumps do not cause
    const double common = 0.5 * (kick["up_vctrl_step_uv"] + kick["dn_vctrl_step_uv"]);
    const double event = 0.5 * (kick["dn_vctrl_step_uv"] - kick["up_vctrl_step_uv"]);
    expect_relative(common, kick["idle_vctrl_step_uv"], 0.1, "vctrl drift in the trains against before them");
    expect_relative(-common / event, (up.h - dn.h) / (up.h + dn.h), 0.1, "vctrl drift against the split of h");

    // band 6 as recorded; the example's band 6 reaches 6.4 GHz at vctrl = 0.351 V
    const Setting setting = {6, 0, 16};
    const Params example_set = read_params(case_file("model_example.txt"));
    const double f_start = setting.n / (kick["preset_feedback_period_ps"] * ps);
    const int cycles = static_cast<int>(recorded.error.size());
    auto run = [&](const SignGains& up_side, const SignGains& dn_side) {
        const Params p = with_kick_gains(example_set, up_side, dn_side, skew, setting.band, setting.n);
        return preset_run(p, setting, f_start, recorded.error.front(), cycles);
    };
    const Trajectory steady = run(up, dn);
    const Excursion want = excursion(recorded);
    const Excursion typed = excursion(steady);
    const Excursion first = excursion(run({kick["up_g_first"], up.h}, {kick["up_g_first"], dn.h}));

    double squares = 0.0;
    double worst = 0.0;
    double worst_time = 0.0;
    for (int k = 0; k < cycles; ++k) {
        const double difference = std::fabs(steady.error[k] - recorded.error[k]);
        squares += difference * difference;
        if (difference > worst) {
            worst = difference;
            worst_time = recorded.time[k] - recorded.time.front();
        }
    }
    const double rms = std::sqrt(squares / cycles);

    auto show = [](const std::string& name, const Excursion& e) {
        std::printf("  %-12s zero %6.2f ns, lowest %7.2f ps at %6.2f ns\n", name.c_str(), e.zero_time * 1e9,
                    e.lowest / ps, e.lowest_time * 1e9);
    };
    show("recorded", want);
    show("steady g", typed);
    show("first UP g", first);
    std::printf("  steady g against recorded: %.2f ps rms, %.2f ps at %.2f ns, over %d cycles\n", rms / ps, worst / ps,
                worst_time * 1e9, cycles);

    expect_relative(typed.zero_time, want.zero_time, 0.2, "zero crossing");
    expect_relative(typed.lowest, want.lowest, 0.2, "lowest error");
    expect_relative(typed.lowest_time, want.lowest_time, 0.2, "time of the lowest error");
    expect(first.lowest > -40 * ps, "with the UP train's first-cycle g on both sides the model stays above -40 ps");

    // The specification asks for agreement within 20% on a 100 ps step. A run within 20 ps of the
    // recorded one at every cycle is within 20 ps rms, so a larger rms misses that agreement.
    expect(rms <= 20 * ps, "rms difference over the whole run at most 20 ps");
}

// command line

void test_cli_step_and_fit()
{
    const std::string params = case_file("model_example.txt");
    const Run step = estmodel({"step", "--params", params, "--n", "16", "--band", "4", "--trim", "0", "--skew",
                               "100e-12", "--cycles", "200", "--trajectory", scratch("model.csv")});
    const auto values = results(step);
    expect_near(get(values, "first_error_ps"), 100.0, 0.01, "first error");
    expect(get(values, "settled") == 1.0, "the example settles");
    expect(get(values, "t_half_ns") < get(values, "t_zero_ns"), "half before zero");
    expect(get(values, "g") > 0.2 && get(values, "g") < 0.3, "ten-cycle g near 0.25");
    const Trajectory written = read_trajectory(scratch("model.csv"));
    expect(written.error.size() == 200, "200 cycles written");

    const auto fitted = results(estmodel({"fit", "--trajectory", scratch("model.csv")}));
    expect_near(get(fitted, "g"), get(values, "g"), 1e-4, "fit of the first ten cycles matches step's own");
    expect_near(get(fitted, "h"), get(values, "h"), 1e-5, "h of the first ten cycles matches step's own");
    expect_refused({"fit", "--trajectory", scratch("model.csv"), "--cycles", "300"}, "more cycles than written");
    const auto held = results(estmodel({"fit", "--trajectory", scratch("model.csv"), "--d-ps", "0.75"}));
    expect_near(get(held, "d_ps"), 0.75, 1e-9, "d as given");
    expect(std::abs(get(held, "g") - get(fitted, "g")) > 1e-4, "a given d moves g");
    expect_refused({"fit", "--trajectory", scratch("model.csv"), "--d-ps", "0.7x"}, "a garbled d");
    expect_refused({"fit", "--trajectory", scratch("model.csv"), "--d-ps"}, "no value for d");

    const auto response = results(estmodel({"response", "--params", params, "--n", "16", "--band", "4"}));
    expect(get(response, "bandwidth_mhz") > 5.0 && get(response, "bandwidth_mhz") < 50.0, "response bandwidth");
}

void test_cli_compare()
{
    const std::string params = case_file("model_example.txt");
    const std::vector<std::string> step = {"step", "--params", params, "--n", "16", "--band", "4", "--trim", "0",
                                           "--cycles", "200", "--trajectory"};
    auto with = [](std::vector<std::string> args, const std::vector<std::string>& extra) {
        args.insert(args.end(), extra.begin(), extra.end());
        return args;
    };
    expect(estmodel(with(step, {scratch("model.csv"), "--skew", "100e-12"})).status == 0, "model step");
    const auto twin = results(estmodel(with(step, {scratch("model_twin.csv"), "--skew", "0"})));
    expect(twin.count("first_error_ps") == 1 && twin.count("zeta") == 0, "an unstepped run prints its errors alone");
    write_trajectory(first_cycles(read_trajectory(scratch("model.csv")), 10), scratch("model_short.csv"));

    auto compare = [](const std::string& model, const std::string& model_twin, const std::string& settling,
                      const std::string& settling_twin, const std::string& transistor, const std::string& short_model) {
        return std::vector<std::string>{"compare", "--model", model, "--model-twin", model_twin, "--settling", settling,
                                        "--settling-twin", settling_twin, "--short", transistor, "--short-model",
                                        short_model, "--step-ps", "100"};
    };
    const auto self = compare(scratch("model.csv"), scratch("model_twin.csv"), scratch("model.csv"),
                              scratch("model_twin.csv"), scratch("model_short.csv"), scratch("model_short.csv"));
    const auto same = results(estmodel(self));
    expect_near(get(same, "model_error_pct"), 0.0, 1e-9, "a run against itself");
    expect_near(get(same, "cycles"), 200.0, 0.0, "cycles compared");
    for (const std::string name : {"t_half", "t_inverse_e", "t_tenth", "t_zero", "undershoot", "first_correction"})
        expect_near(get(same, name + "_error_pct"), 0.0, 1e-9, name + " against itself");
    for (const std::string name : {"step_ps", "t_half_model_ns", "t_half_settling_ns", "t_inverse_e_model_ns",
                                   "t_inverse_e_settling_ns", "t_tenth_model_ns", "t_tenth_settling_ns",
                                   "t_zero_model_ns", "t_zero_settling_ns", "undershoot_model_pct",
                                   "undershoot_settling_pct", "cycle_error_pct", "cycle_error_at_ns",
                                   "first_correction_model_ps", "first_correction_transistor_ps", "fn_model_mhz",
                                   "zeta_model", "fn_settling_mhz", "zeta_settling"})
        expect(same.count(name) == 1, name + " printed");
    expect(get(same, "t_half_model_ns") < get(same, "t_tenth_model_ns"), "50% before 10%");
    const auto drifting = results(estmodel(with(self, {"--short-d-ps", "0.5"})));
    expect_near(get(drifting, "first_correction_error_pct"),
                100.0 * 0.5 / (get(same, "first_correction_transistor_ps") + 0.5), 1e-3, "d added to the transistors");

    // sampled loops: zeta 0.9 against 1.4, and decays that never undershoot
    auto write = [](const Trajectory& run, const std::string& name) {
        Trajectory twin = shifted(run, 100 * ps);
        std::fill(twin.error.begin(), twin.error.end(), 0.0);
        write_trajectory(run, scratch(name + ".csv"));
        write_trajectory(twin, scratch(name + "_twin.csv"));
        write_trajectory(first_cycles(run, 10), scratch(name + "_short.csv"));
    };
    write(sampled_run(sampled_loop(0.08, 0.9), 0.0, 100 * ps, 120), "low");
    write(sampled_run(sampled_loop(0.08, 1.4), 0.0, 100 * ps, 120), "high");
    write(sampled_run({nominal_loop.g, 0.0}, 0.0, 100 * ps, 120), "geometric");
    auto pair = [&](const std::string& model, const std::string& settling) {
        return compare(scratch(model + ".csv"), scratch(model + "_twin.csv"), scratch(settling + ".csv"),
                       scratch(settling + "_twin.csv"), scratch(settling + "_short.csv"), scratch(settling + "_short.csv"));
    };
    const auto apart = results(estmodel(pair("low", "high")));
    expect(get(apart, "model_error_pct") > 20.0, "zeta 0.9 against 1.4 through the command");
    expect_relative(get(apart, "zeta_settling"), 1.4, 0.15, "zeta of the settling run's fit");
    expect_relative(get(apart, "fn_settling_mhz"), 0.08 / (2.0 * pi * period) * 1e-6, 0.15, "fn of the settling run's fit");
    expect(get(results(estmodel(pair("high", "low"))), "model_error_pct") > 20.0, "zeta 1.4 against 0.9");
    const auto flat = results(estmodel(pair("geometric", "geometric")));
    for (const std::string name : {"t_zero_model_ns", "t_zero_error_pct", "undershoot_settling_pct",
                                   "undershoot_error_pct", "zeta_model", "fn_settling_mhz"})
        expect(none(flat, name), name + " is none without an undershoot");
    expect_near(get(flat, "model_error_pct"), 0.0, 1e-9, "a decay against itself");
    const auto one = results(estmodel(pair("high", "geometric")));
    expect(!none(one, "undershoot_model_pct") && none(one, "undershoot_error_pct"), "one run undershoots");

    // every input present, whole and of the same cycles
    for (std::size_t i = 1; i + 1 < self.size(); i += 2) {
        auto args = self;
        args.erase(args.begin() + static_cast<long>(i), args.begin() + static_cast<long>(i) + 2);
        expect_refused(args, "without " + self[i]);
        args = self;
        args[i + 1] = scratch("absent.csv");
        expect_refused(args, "absent " + self[i]);
        if (self[i] != "--step-ps") {
            args[i + 1] = case_file("trajectory_garbled.csv");
            expect_refused(args, "garbled " + self[i]);
        }
    }
    expect_refused(with(self, {"--transistor", scratch("model.csv")}), "the old --transistor");
    expect_refused(with(self, {"--short-d-ps", "0.5x"}), "a garbled d");
    auto replaced = [&](const std::string& key, const std::string& value) {
        auto args = self;
        *(std::find(args.begin(), args.end(), key) + 1) = value;
        return args;
    };
    expect_refused(replaced("--step-ps", "1OO"), "a garbled step");
    expect_refused(replaced("--step-ps", "0"), "a zero step");
    expect_refused(replaced("--step-ps", "-100"), "the step's sign swapped");
    expect_refused(replaced("--model-twin", scratch("model.csv")), "the run as its own twin");
    write_trajectory(first_cycles(read_trajectory(scratch("model_twin.csv")), 199), scratch("twin_short.csv"));
    expect_refused(replaced("--settling-twin", scratch("twin_short.csv")), "a twin a cycle short");
    write_trajectory(shifted(read_trajectory(scratch("model_twin.csv")), period), scratch("twin_late.csv"));
    expect_refused(replaced("--model-twin", scratch("twin_late.csv")), "a twin a cycle late");
    expect_refused(replaced("--settling", scratch("high.csv")), "a settling run against another twin");
    write_trajectory(first_cycles(read_trajectory(scratch("model.csv")), 1), scratch("one.csv"));
    expect_refused(replaced("--short", scratch("one.csv")), "a transistor run of one cycle");
    expect_refused(compare(scratch("high.csv"), scratch("high_twin.csv"), scratch("model.csv"), scratch("model_twin.csv"),
                           scratch("model_short.csv"), scratch("model_short.csv")),
                   "runs of different lengths");
}

void test_cli_refused()
{
    const std::string params = case_file("model_example.txt");
    const std::vector<std::string> step = {"step", "--params", params, "--band", "4", "--trim", "0",
                                           "--skew", "100e-12", "--cycles", "50"};
    auto with = [&](std::vector<std::string> extra) {
        auto args = step;
        args.insert(args.end(), extra.begin(), extra.end());
        return args;
    };
    expect(estmodel(with({"--n", "16"})).status == 0, "reference run passes");
    expect_refused({}, "no command");
    expect_refused({"settle"}, "unknown command");
    expect_refused(with({}), "missing --n");
    expect_refused(with({"--n", "13"}), "N = 13");
    expect_refused(with({"--n", "16", "--speed", "1"}), "unknown option");
    expect_refused(with({"--n", "16", "--n", "16"}), "repeated option");
    expect_refused(with({"--n", "16", "--trajectory", scratch("no_dir/t.csv")}), "unwritable trajectory");
    auto garbled = with({"--n", "16"});
    garbled[8] = "100ps";
    expect_refused(garbled, "garbled --skew");
    auto no_file = with({"--n", "16"});
    no_file[2] = scratch("absent.txt");
    expect_refused(no_file, "missing parameter file");
    expect_refused({"compare", "--model", scratch("absent.csv"), "--transistor", scratch("absent.csv")},
                   "missing trajectories");
    write_scratch("empty_run.csv", "");
    expect_refused({"compare", "--model", scratch("empty_run.csv"), "--transistor", scratch("empty_run.csv")},
                   "empty trajectories");
    write_trajectory(analytic(4e7, 1.2, 100 * ps, 0.0, 100), scratch("ok.csv"));
    expect_refused({"compare", "--model", scratch("ok.csv"), "--transistor", scratch("ok.csv"), "--short",
                    scratch("ok.csv")},
                   "--short without --short-model");
}

}

void test_gain_follows_band_frequency()
{
    // N = 12 in band 1: with the gains fixed the proportional share grows by 16/12, with the
    // gains given at 6.4 GHz it stays that of N = 16
    Params p = example();
    p.i_cpi_up = p.i_cpi_dn = 0.0;
    p.i_cpp_dn = p.i_cpp_up;
    p.t_ov = 0.0;
    const Setting n12 = {1, 0, 12};
    auto share = [&](const Params& q) {
        const Trajectory t = step_run(q, n12, 100 * ps, 4);
        return 1.0 - t.error[2] / t.error[1];
    };
    expect_relative(share(p), theory_g(p) * 16.0 / 12.0, 0.01, "fixed gains at N = 12");
    Params scaled = p;
    scaled.k_prop_at = ring_frequency();
    expect_relative(share(scaled), theory_g(p), 0.01, "gains given at 6.4 GHz, N = 12");
    expect_relative(1.0 - step_run(scaled, band4, 100 * ps, 4).error[2] / step_run(scaled, band4, 100 * ps, 4).error[1],
                    theory_g(p), 0.01, "gains given at 6.4 GHz, N = 16");

    const std::string text = example_text() + "k_prop_at_hz = 0\n";
    expect_contains(refusal([&] { parse_params(text, "zero.txt"); }, "k_prop_at_hz = 0"), "k_prop_at_hz",
                    "zero reference frequency");
}

// proportional gains from kick trains

// the example turned to a node that UP raises, with the same gain on both sides
Params tail_example()
{
    Params p = example();
    p.prop_up_raises = true;
    p.k_prop_above = p.k_prop_below = 60e9;
    p.r_prop = 800.0;
    p.c_prop = 0.5e-12;
    return p;
}

KickSetup kick_at_target(const Params& p, double skew)
{
    KickSetup setup;
    setup.band = 4;
    setup.vctrl = p.bands[4].vctrl_for(ring_frequency());
    setup.skew = skew;
    return setup;
}

void test_model_kick_known_gains()
{
    // proportional path alone, matched pumps, no overlap: g = K I R / f
    Params p = tail_example();
    p.i_cpi_up = p.i_cpi_dn = 1e-15;
    p.i_cpp_dn = p.i_cpp_up;
    p.t_ov = 0.0;
    const double expected = p.k_prop_above * p.i_cpp_up * p.r_prop / ring_frequency();
    const ModelKick up = model_kick(p, kick_at_target(p, 50 * ps));
    const ModelKick dn = model_kick(p, kick_at_target(p, -50 * ps));
    expect_relative(up.g, expected, 0.01, "g of an UP train");
    expect_relative(dn.g, expected, 0.01, "g of a DN train");
    expect_near(up.h, 0.0, 1e-5, "h without an integral pump");
    expect(up.advance.size() == 12, "one advance a cycle");
    expect(up.advance[6] > 0.0 && dn.advance[6] < 0.0, "UP advances the ring, DN holds it back");

    // a side's gain moves only the trains that drive it
    Params half = p;
    half.k_prop_below = 0.5 * p.k_prop_below;
    expect_relative(model_kick(half, kick_at_target(half, -50 * ps)).g, 0.5 * expected, 0.01, "DN side halved");
    expect_relative(model_kick(half, kick_at_target(half, 50 * ps)).g, expected, 0.01, "UP side kept");

    // integral path alone: the growth a cycle
    Params integral = p;
    integral.i_cpi_up = integral.i_cpi_dn = 3.5e-6;
    integral.i_cpp_up = integral.i_cpp_dn = 1e-15;
    expect_relative(model_kick(integral, kick_at_target(integral, 50 * ps)).h, theory_h(integral), 0.02,
                    "h of an UP train");
}

void test_model_kick_baseline()
{
    // DN 30% above UP with a 40 ps overlap: the overlap's net charge moves every cycle's advance,
    // which a baseline with the pumps on takes out
    Params p = tail_example();
    p.i_cpi_up = p.i_cpi_dn = 1e-15;
    p.i_cpp_dn = 1.3 * p.i_cpp_up;
    p.t_ov = 40 * ps;
    const double up_gain = p.k_prop_above * p.i_cpp_up * p.r_prop / ring_frequency();
    KickSetup up = kick_at_target(p, 50 * ps), dn = kick_at_target(p, -50 * ps);
    expect(model_kick(p, up).g < 0.9 * up_gain, "without a baseline the overlap weakens UP");
    expect(model_kick(p, dn).g > 1.1 * 1.3 * up_gain, "and strengthens DN");

    up.baseline = dn.baseline = 4;
    const ModelKick up_kick = model_kick(p, up);
    expect_relative(up_kick.g, up_gain, 0.01, "UP with the baseline");
    expect_relative(model_kick(p, dn).g, 1.3 * up_gain, 0.01, "DN with the baseline");
    expect(up_kick.advance.size() == 12, "the baseline adds no train cycle");

    up.baseline = 2;
    refusal([&] { model_kick(p, up); }, "a baseline of two cycles");
}

void test_prop_gains_round_trip()
{
    // mismatched pumps, overlap and integral path as measured; both orders of the two gains
    Params p = tail_example();
    p.i_cpp_up = 37e-6;
    p.i_cpp_dn = 40.5e-6;
    p.i_cpi_up = 5.7e-6;
    p.i_cpi_dn = 5.4e-6;
    const PropGains first = fit_prop_gains(p, kick_at_target(p, 50 * ps), 0.17, 0.39);
    expect_near(first.up.g, 0.17, 1e-5, "model g of the UP train");
    expect_near(first.dn.g, 0.39, 1e-5, "model g of the DN train");
    expect(first.k_above > 0.0 && first.k_below > 0.0, "both sides speed the ring as vtail rises");
    expect(first.k_below > 1.5 * first.k_above, "the DN side carries the larger gain");
    const PropGains second = fit_prop_gains(p, kick_at_target(p, 50 * ps), 0.39, 0.17);
    expect_near(second.up.g, 0.39, 1e-5, "swapped: model g of the UP train");
    expect(second.k_above > 1.5 * second.k_below, "swapped: the UP side carries the larger gain");

    Params fitted = p;
    fitted.k_prop_above = first.k_above;
    fitted.k_prop_below = first.k_below;
    expect_near(model_kick(fitted, kick_at_target(fitted, 50 * ps)).g, 0.17, 1e-5, "fitted file gives g up");
    expect_near(model_kick(fitted, kick_at_target(fitted, -50 * ps)).g, 0.39, 1e-5, "fitted file gives g dn");
}

void test_prop_gains_refused()
{
    const Params p = tail_example();
    refusal([&] { fit_prop_gains(p, kick_at_target(p, 50 * ps), -0.2, 0.3); }, "an UP gain of the wrong sign");
    refusal([&] { fit_prop_gains(p, kick_at_target(p, 50 * ps), std::nan(""), 0.3); }, "a gain that is not a number");
    refusal([&] { fit_prop_gains(p, kick_at_target(p, -50 * ps), 0.2, 0.3); }, "a negative skew for the UP train");
    KickSetup few = kick_at_target(p, 50 * ps);
    few.cycles = 7;
    refusal([&] { model_kick(p, few); }, "a train too short for its steady fit");
    refusal([&] { model_kick(p, kick_at_target(p, 0.0)); }, "a zero skew");
    KickSetup outside = kick_at_target(p, 50 * ps);
    outside.vctrl = 0.5;
    refusal([&] { model_kick(p, outside); }, "a vctrl outside the window");
}

void test_curve_shift_recovered()
{
    const Params p = example();
    std::vector<CurvePoint> points;
    for (double v : {0.26, 0.29, 0.33})
        points.push_back({v, 1.05 * curve_at(p.bands[3], v + 0.02)});
    const CurveShift fit = fit_curve_shift(p, 3, points);
    expect_near(fit.shift, 0.02, 1e-4, "shift");
    expect_near(fit.ratio, 1.05, 1e-4, "ratio");
    expect_near(fit.rms, 0.0, 1e-4, "rms");
    expect_relative(fit.bands[6].at(0.30), 1.05 * p.bands[6].at(0.32), 1e-3, "another band moves alike");
    expect(fit.bands[0].points().front() <= p.vctrl_lo && fit.bands[0].points().back() >= p.vctrl_hi,
           "the moved curves still cover the window");
    expect_relative(fit.bands[4].at(0.38), 1.05 * curve_at(p.bands[4], 0.40), 1e-3, "straight on past the end");

    // one point: the ratio stays 1 and the shift goes through it
    const CurveShift one = fit_curve_shift(p, 3, {{0.30, p.bands[3].at(0.27)}});
    expect_near(one.ratio, 1.0, 1e-12, "ratio of one point");
    expect_near(one.shift, -0.03, 1e-4, "shift of one point");

    refusal([&] { fit_curve_shift(p, 3, {}); }, "no points");
    refusal([&] { fit_curve_shift(p, 3, {{0.30, -6e9}}); }, "a negative frequency");
    refusal([&] { fit_curve_shift(p, 9, {{0.30, 6e9}}); }, "band 9");
    refusal([&] { fit_curve_shift(p, 3, {{std::nan(""), 6e9}}); }, "a vctrl that is not a number");
}

// a leak in the model shifts its static error; the leak is read back from that error
void test_leak_from_static_error()
{
    Params p = example();
    p.i_cpi_dn = 1.05 * p.i_cpi_up;
    expect_near(zero_skew_leak(p, 0.0, 0.0), p.f_ref * p.t_ov * 0.05 * p.i_cpi_up, 1e-15, "pump mismatch alone");
    expect_near(zero_skew_leak(p, -2e3, 0.0) - zero_skew_leak(p, 0.0, 0.0), p.c1 * 2e3, 1e-15, "falling vctrl adds leak");

    for (double leak : {20e-9, -20e-9}) {
        Params leaky = p;
        leaky.vctrl_leak = leak;
        const Trajectory run = step_run(leaky, Setting{4, 0, 16}, 5e-12, 1500);
        const double error = run.error.back();
        expect(std::fabs(error) > 5e-12, "the leak moves the static error");
        expect_near(zero_skew_leak(p, 0.0, error), leak, 0.02 * std::fabs(leak), "leak read back from the static error");
    }

    const std::string params = write_scratch("leak.txt", example_text());
    const auto values = results(estmodel({"leak", "--params", params, "--slope", "-1e3", "--skew", "0"}));
    expect_near(get(values, "vctrl_leak_a"), 5e-12 * 1e3, 1e-15, "leak from a falling vctrl");
    expect_refused({"leak", "--params", params, "--slope", "-1e3"}, "missing --skew");
    expect_refused({"leak", "--params", params, "--slope", "steep", "--skew", "0"}, "garbled --slope");
    expect_refused({"leak", "--params", params, "--slope", "0", "--skew", "2e-9"}, "a skew past half a period");
}

// each pump's charge at zero skew, from vctrl's slope and the proportional node's shift
void test_zero_skew_charge()
{
    Params p = example();
    p.f_ref = 400e6;
    p.c1 = 5e-12;
    p.r_prop = 2e3;
    p.i_cpi_up = 4e-6;
    p.i_cpi_dn = 5e-6;
    p.i_cpp_up = 40e-6;
    p.i_cpp_dn = 30e-6;
    p.prop_up_raises = true;

    const EventCharge still = zero_skew_charge(p, 1e3, 1e-3, 0.0);
    expect_near(still.integral, 12.5e-18, 1e-22, "rising vctrl is charge into C1");
    expect_near(still.proportional, 1.25e-15, 1e-21, "a shift above rest is charge into the node");
    expect_near(zero_skew_charge(p, -1e3, -1e-3, 0.0).integral, -12.5e-18, 1e-22, "falling vctrl");

    // late feedback widens UP: its share comes off before the charge is read
    const EventCharge late = zero_skew_charge(p, 0.0, 0.0, 10e-12);
    expect_near(late.integral, 40e-18, 1e-22, "late: UP's extra on C1");
    expect_near(late.proportional, -400e-18, 1e-21, "late: UP's extra on the node");
    const EventCharge early = zero_skew_charge(p, 0.0, 0.0, -10e-12);
    expect_near(early.integral, -50e-18, 1e-22, "early: DN's extra on C1");
    expect_near(early.proportional, 300e-18, 1e-21, "early: DN's extra on the node");

    p.prop_up_raises = false;
    expect_near(zero_skew_charge(p, 0.0, 0.0, 10e-12).proportional, 400e-18, 1e-21, "UP lowers the first loop's node");
    refusal([&] { zero_skew_charge(p, 0.0, std::nan(""), 0.0); }, "a shift that is not a number");
    refusal([&] { zero_skew_charge(p, 0.0, 0.0, 1.3e-9); }, "a skew past half a period");

    const std::string params = write_scratch("charge.txt", example_text());
    const Params read = read_params(params);
    const auto plain = results(estmodel({"leak", "--params", params, "--slope", "2e3", "--skew", "0"}));
    expect_near(get(plain, "q_cpi_fc"), read.c1 * 2e3 * read.period() * 1e15, 1e-5, "q_cpi_fc");
    expect(plain.count("q_cpp_fc") == 0, "no q_cpp_fc without the node's shift");
    const auto both = results(estmodel({"leak", "--params", params, "--slope", "0", "--skew", "0", "--prop-shift", "-2e-3"}));
    expect_near(get(both, "q_cpp_fc"), -2e-3 * read.period() / read.r_prop * 1e15, 1e-5, "q_cpp_fc");
    expect_refused({"leak", "--params", params, "--slope", "0", "--skew", "0", "--prop-shift", "2mV"}, "garbled --prop-shift");
}

void test_cli_gains()
{
    Params p = tail_example();
    std::string text = example_text();
    auto set = [&](const std::string& name, const std::string& value) {
        const auto at = text.find("\n" + name + " = ");
        expect(at != std::string::npos, "example has " + name);
        const auto end = text.find('\n', at + 1);
        text.replace(at + 1, end - at - 1, name + " = " + value);
    };
    set("prop_up_raises", "1");
    set("k_prop_below_hz_per_v", "60e9");
    set("k_prop_above_hz_per_v", "60e9");
    const std::string params = write_scratch("tail.txt", text);
    const std::vector<std::string> base = {"propgain", "--params", params, "--band", "4", "--freq", "6.4e9",
                                           "--skew", "50e-12", "--cycles", "12"};
    auto with = [&](std::vector<std::string> extra) {
        std::vector<std::string> args = base;
        args.insert(args.end(), extra.begin(), extra.end());
        return args;
    };
    const auto values = results(estmodel(with({"--g-up", "0.2", "--g-dn", "0.3"})));
    expect_near(get(values, "g_up"), 0.2, 1e-4, "propgain g_up");
    expect_near(get(values, "g_dn"), 0.3, 1e-4, "propgain g_dn");
    expect(get(values, "k_prop_below_hz_per_v") > get(values, "k_prop_above_hz_per_v"), "DN side larger");
    expect_refused(with({"--g-up", "0.2"}), "missing --g-dn");
    expect_refused(with({"--g-up", "fast", "--g-dn", "0.3"}), "garbled --g-up");
    expect_refused(with({"--g-up", "-0.2", "--g-dn", "0.3"}), "UP gain of the wrong sign");
    expect_refused(with({"--g-up", "0.2", "--g-dn", "0.3", "--baseline", "four"}), "garbled --baseline");
    const auto based = results(estmodel(with({"--g-up", "0.2", "--g-dn", "0.3", "--baseline", "4"})));
    expect_near(get(based, "g_dn"), 0.3, 1e-4, "propgain g_dn with a baseline");
    expect_refused({"propgain", "--params", params, "--band", "0", "--freq", "7e9", "--skew", "50e-12",
                    "--cycles", "12", "--g-up", "0.2", "--g-dn", "0.3"}, "a band that misses the frequency");

    const std::string curve = "--point";
    const std::string curves = scratch("curves.txt");
    const auto shifted = results(estmodel({"seedcurves", "--params", params, "--band", "3", "--point",
                                           "0.30:" + std::to_string(p.bands[3].at(0.32)), "--check",
                                           "5:0.30:" + std::to_string(p.bands[5].at(0.32)), "--write", curves}));
    expect_near(get(shifted, "shift_v"), 0.02, 1e-4, "seedcurves shift");
    expect_near(get(shifted, "check_band5_error_pct"), 0.0, 0.05, "seedcurves check point");
    std::ifstream written(curves);
    std::string first_line;
    expect(std::getline(written, first_line) && first_line.rfind("band0_points = 0.22:", 0) == 0,
           "seedcurves writes the band lines");
    expect_refused({"seedcurves", "--params", params, "--band", "3"}, "no point");
    expect_refused({"seedcurves", "--params", params, "--band", "3", curve, "0.30"}, "point without frequency");
    expect_refused({"seedcurves", "--params", params, "--band", "3", curve, "0.30:6e9", "--check", "9:0.3:6e9",
                    "--write", curves}, "check in band 9");
    expect_refused({"seedcurves", "--params", params, "--band", "3", curve, "0.30:6e9"}, "no --write");
}

int main(int argc, char** argv)
{
    if (argc > 1)
        cases_dir = argv[1];

    char pattern[] = "/tmp/model_tests.XXXXXX";
    if (!mkdtemp(pattern)) {
        std::cout << "FAIL setup: cannot make a scratch folder\n0 passed, 1 failed\n";
        return 1;
    }
    scratch_dir = pattern;

    const std::vector<std::pair<std::string, std::function<void()>>> tests = {
        {"example_parameters", test_example_parameters},
        {"parameters_refused", test_parameters_refused},
        {"trajectory_files", test_trajectory_files},
        {"second_order_fit", test_second_order_fit},
        {"excursion", test_excursion},
        {"start_off_lock_cancels", test_start_off_lock_cancels},
        {"loop_errors_fail", test_loop_errors_fail},
        {"parts_known", test_parts_known},
        {"step_response_refused", test_step_response_refused},
        {"loop_equation_fit", test_loop_equation_fit},
        {"span_against_quadrature", test_span_against_quadrature},
        {"closed_form_against_stepped", test_closed_form_against_stepped},
        {"monitor_code", test_monitor_code},
        {"locked_start_stays", test_locked_start_stays},
        {"proportional_kick", test_proportional_kick},
        {"integral_step", test_integral_step},
        {"vctrl_leak", test_vctrl_leak},
        {"prop_fast_and_slow_parts", test_prop_fast_and_slow_parts},
        {"node_sense", test_node_sense},
        {"trim_sets_static_error", test_trim_sets_static_error},
        {"pump_sign_swapped_diverges", test_pump_sign_swapped_diverges},
        {"wrong_sign_above_rest", test_wrong_sign_above_rest},
        {"bandwidth_follows_proportional_path", test_bandwidth_follows_proportional_path},
        {"controller_interface", test_controller_interface},
        {"bias_start_and_divider_ratio", test_bias_start_and_divider_ratio},
        {"hold_and_window", test_hold_and_window},
        {"ring_frequency_sign_guard", test_ring_frequency_sign_guard},
        {"preset_run", test_preset_run},
        {"figures_file", test_figures_file},
        {"kick_gains", test_kick_gains},
        {"recorded_first_loop_run", test_recorded_first_loop_run},
        {"cli_step_and_fit", test_cli_step_and_fit},
        {"cli_compare", test_cli_compare},
        {"cli_refused", test_cli_refused},
        {"gain_follows_band_frequency", test_gain_follows_band_frequency},
        {"model_kick_known_gains", test_model_kick_known_gains},
        {"model_kick_baseline", test_model_kick_baseline},
        {"prop_gains_round_trip", test_prop_gains_round_trip},
        {"prop_gains_refused", test_prop_gains_refused},
        {"curve_shift_recovered", test_curve_shift_recovered},
        {"cli_gains", test_cli_gains},
        {"leak_from_static_error", test_leak_from_static_error},
        {"zero_skew_charge", test_zero_skew_charge},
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
