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
#include <vector>

#include "model/cli.hpp"
#include "model/coldstart.hpp"
#include "model/logic.hpp"
#include "model/params.hpp"

namespace fs = std::filesystem;
using namespace model;

namespace {

constexpr double period = 2.5e-9;
constexpr double ps = 1e-12;
constexpr int register_count = 5;
constexpr int register_code = 6;
constexpr int register_trim = 3;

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

void expect_equal(long value, long expected, const std::string& what)
{
    if (value != expected)
        throw Failure(what + " = " + std::to_string(value) + ", expected " + std::to_string(expected));
}

void refused(const std::function<void()>& body, const std::string& what)
{
    try {
        body();
    } catch (const ModelError&) {
        return;
    }
    throw Failure(what + " was accepted");
}

std::string logic_set(const std::string& name)
{
    const fs::path path = cases_dir / "logic" / (name + ".txt");
    expect(fs::exists(path), "missing test case " + path.string());
    return path.string();
}

std::string scratch(const std::string& name)
{
    return (scratch_dir / name).string();
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// reference edges at k T, and between them feedback edges at `rate` a reference cycle
class EdgeDriver {
public:
    EdgeDriver(LogicController& logic, double rate) : logic_(logic), rate_(rate) {}

    Controls run_to(long last_reference, int code)
    {
        Controls controls = logic_.initial();
        for (; next_reference_ <= last_reference; ++next_reference_) {
            const double t = next_reference_ * period;
            while (rate_ > 0.0 && next_feedback_ < t) {
                controls = logic_.on_edge({EdgeKind::feedback, next_feedback_, code}, controls);
                next_feedback_ += period / rate_;
            }
            controls = logic_.on_edge({EdgeKind::reference, t, code}, controls);
        }
        return controls;
    }

private:
    LogicController& logic_;
    double rate_;
    long next_reference_ = 1;
    double next_feedback_ = 0.5 * period;
};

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

// name = value lines, values kept as text because some read never or none
std::map<std::string, std::string> figures(const Run& run)
{
    expect(run.status == 0, "estmodel exit " + std::to_string(run.status) + ": " + run.err);
    std::map<std::string, std::string> values;
    std::istringstream lines(run.out);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name, equals, value, rest;
        fields >> name >> equals >> value;
        expect(equals == "=" && !value.empty() && !(fields >> rest), "unparsed output line '" + line + "'");
        values[name] = value;
    }
    return values;
}

double number(const std::map<std::string, std::string>& values, const std::string& name)
{
    const auto found = values.find(name);
    expect(found != values.end(), "no " + name + " in output");
    char* end = nullptr;
    const double value = std::strtod(found->second.c_str(), &end);
    expect(!found->second.empty() && *end == '\0' && std::isfinite(value), name + " '" + found->second + "' is not a number");
    return value;
}

void expect_refused(const std::vector<std::string>& args, const std::string& what)
{
    const Run run = estmodel(args);
    expect(run.status == 2, what + ": exit " + std::to_string(run.status) + ", expected 2");
    expect(run.out.empty(), what + ": stdout not empty");
    expect(!run.err.empty(), what + ": no message on stderr");
}

// adapter

void test_thermometer()
{
    expect_equal(thermometer(0), 0, "code 0");
    expect_equal(thermometer(1), 0x1, "code 1");
    expect_equal(thermometer(10), 0x3ff, "code 10");
    expect_equal(thermometer(19), 0x7ffff, "code 19");
    expect_equal(thermometer(20), 0xfffff, "code 20");
    refused([] { thermometer(-1); }, "code -1");
    refused([] { thermometer(21); }, "code 21");

    expect_equal(ratio_of(0), 12, "nsel 00");
    expect_equal(ratio_of(1), 14, "nsel 01");
    expect_equal(ratio_of(2), 16, "nsel 10");
    refused([] { ratio_of(3); }, "nsel 11");
    expect_equal(nsel_of(14), 1, "N = 14");
    refused([] { nsel_of(13); }, "N = 13");
}

void test_reset_state_and_writes()
{
    // the ratio on the third edge after release, then the trim override on the fourth
    LogicController logic({{0.0, register_trim, 0x80 | 0x1b}}, {}, 0);
    const Controls reset = logic.initial();
    expect(reset.band == 4 && reset.trim == 0 && reset.n == 16, "band 4, trim 0 and N = 16 out of reset");
    expect(reset.bias_en && reset.vctrl_hold && !reset.pump_en, "bias on, vctrl held, pumps off out of reset");

    EdgeDriver driver(logic, 1.0);
    expect_equal(driver.run_to(2, 10).n, 16, "N before writes are accepted");
    const Controls third = driver.run_to(3, 10);
    expect_equal(third.n, 12, "N = 12 written on the third edge");
    expect_equal(third.trim, 0, "trim before its write");
    expect_equal(driver.run_to(4, 10).trim, -5, "trim 11011 written on the fourth edge");
    expect_equal(logic.writes_left(), 0, "every write taken");
    refused([] { LogicController({{0.0, 8, 0}}, {}, -1); }, "address 8");
    refused([] { LogicController({{0.0, 1, 256}}, {}, -1); }, "data 256");
}

// the first trial of the search counts feedback edges over 64 reference cycles
void test_feedback_edges_counted()
{
    for (const double rate : {1.25, 0.75}) {
        LogicController logic({}, {}, -1);
        logic.read_address(register_count);
        EdgeDriver driver(logic, rate);
        long edge = 0;
        while (logic.samples().empty() || logic.samples().back().controls.band == 4) {
            driver.run_to(++edge, 10);
            expect(edge < 400, "the first trial ends");
        }
        driver.run_to(++edge, 10);
        const int count = logic.read_data();
        expect_near(count, 64 * rate, 1.0, "count at " + std::to_string(rate) + " feedback edges a cycle");
        expect_equal(logic.samples().back().controls.band, rate > 1.0 ? 2 : 6, "second trial band");
    }
}

// the averaged code register reads the mean code in eighths
void test_monitor_code_reaches_logic()
{
    for (const int code : {13, 7}) {
        LogicController logic({}, {}, -1);
        logic.read_address(register_code);
        EdgeDriver driver(logic, 1.0);
        driver.run_to(200, code);
        expect_equal(logic.read_data(), 8 * code, "averaged code " + std::to_string(code));
    }
}

void test_reset_in_run()
{
    LogicController logic({}, {0.5e-6}, 2);
    EdgeDriver driver(logic, 1.0);
    driver.run_to(199, 10);
    expect(!logic.samples().back().in_reset, "out of reset before 0.5 us");
    const Controls during = driver.run_to(200, 10);
    expect(logic.samples().back().in_reset && during.vctrl_hold && !during.pump_en, "reset from the edge at 0.5 us");
    driver.run_to(202, 10);
    expect(logic.samples().back().in_reset, "still in reset on the third edge");
    driver.run_to(203, 10);
    expect(!logic.samples().back().in_reset, "released before the fourth edge");
    expect_near(logic.last_release(), 203 * period, 1e-15, "release time");
    expect_equal(logic.resets_left(), 0, "every reset taken");
}

// cold start

// the typical set at N = 16: DN of the integral pump 2.5% above UP, so the trim must go negative,
// and the static error follows from the balance of charge at the final trim
void test_cold_start_figures()
{
    const Params p = read_params(logic_set("typical"));
    ColdStartSetup setup;
    setup.n = 16;
    setup.until = 4e-6;
    const ColdStart run = cold_start(p, setup);

    expect_equal(nearest_band(p, 16), 5, "nearest band (6.56 GHz at 0.30 V against 5.88 in band 4)");
    expect_equal(nearest_band(p, 12), 2, "nearest band at N = 12 (4.71 GHz)");
    expect_equal(run.final_controls.band, 5, "band chosen");
    expect(run.final_controls.trim == -1 || run.final_controls.trim == -2, "trim -1 or -2 for 2.5% more DN");

    const double dn = p.i_cpi_dn * p.dn_ratio(run.final_controls.trim);
    const double expected = dn > p.i_cpi_up ? p.t_ov * (dn / p.i_cpi_up - 1.0) : -p.t_ov * (p.i_cpi_up / dn - 1.0);
    expect_near(run.static_error, expected, 0.03 * ps, "static error at the final trim");

    // the summary against the per-cycle record
    double first_locked = never, first_trimmed = never, first_release = never;
    for (const auto& row : run.rows) {
        if (row.logic.flags.locked && first_locked == never)
            first_locked = row.logic.time;
        if (row.logic.flags.trimmed && first_trimmed == never)
            first_trimmed = row.logic.time;
        if (row.logic.controls.pump_en && first_release == never)
            first_release = row.logic.time;
    }
    expect_near(run.lock_time, first_locked, 1e-15, "lock time");
    expect_near(run.trimmed_time, first_trimmed, 1e-15, "trimmed time");
    expect(run.lock_time < run.trimmed_time && run.trimmed_time <= 3e-6, "locked, then trimmed, within 3 us");
    expect_equal(run.releases, 1, "one release");
    expect_equal(run.holds, 0, "no restart");
    expect_equal(static_cast<long>(run.rows.size()), 1600, "a row a reference cycle");

    // 64 cycles of bias and four trials of 8 + 64 cycles and a few to close the count
    expect(first_release > (64 + 4 * 72) * period && first_release < (64 + 4 * 80) * period,
           "release after the bias and four trials");

    double sum = 0.0;
    for (std::size_t k = run.rows.size() - static_error_cycles; k < run.rows.size(); ++k)
        sum += run.rows[k].phase_error;
    expect_near(run.static_error, sum / static_error_cycles, 1e-18, "static error over the last 64 cycles");

    // locked, the proportional node rests, so vctrl sits on the chosen band's curve at the target
    const double on_curve = p.bands[run.final_controls.band].vctrl_for(16 * p.f_ref);
    expect_near(run.final_vctrl, on_curve, 0.5e-3, "vctrl on the curve at the target");
    double vctrl = 0.0;
    for (std::size_t k = run.rows.size() - static_error_cycles; k < run.rows.size(); ++k)
        vctrl += run.rows[k].vctrl;
    expect_near(run.final_vctrl, vctrl / static_error_cycles, 1e-15, "vctrl over the last 64 cycles");
}

void test_cold_start_breaks()
{
    const Params p = read_params(logic_set("typical"));
    ColdStartSetup setup;
    setup.until = 2e-6;
    setup.feedback_dead = true;
    const ColdStart stopped = cold_start(p, setup);
    expect(std::isnan(stopped.static_error) && stopped.lock_time == never, "no feedback: no error, no lock");

    ColdStartSetup short_setup;
    short_setup.until = 60 * p.period();
    expect(std::isnan(cold_start(p, short_setup).final_vctrl), "no vctrl from fewer than 64 cycles");
    expect(stopped.rows.back().logic.code == 20, "no feedback edge reads code 20");

    setup.feedback_dead = false;
    setup.pumps_dead = true;
    const ColdStart dead = cold_start(p, setup);
    expect_near(dead.rows.back().vctrl, p.vctrl_hold, 1e-12, "vctrl stays at the preset without pumps");
    expect(dead.releases == 1 && dead.lock_time == never, "released, never locked");

    setup.pumps_dead = false;
    setup.writes.push_back({2.1e-6, 1, 0});
    refused([&] { cold_start(p, setup); }, "a write after the end of the run");
    setup.writes.clear();
    setup.resets.push_back(2.1e-6);
    refused([&] { cold_start(p, setup); }, "a reset after the end of the run");
}

void test_cli_coldstart()
{
    const std::string params = logic_set("typical");
    const auto values = figures(estmodel({"coldstart", "--params", params, "--n", "12", "--until", "2e-6", "--csv",
                                          scratch("cycles.csv")}));
    expect(number(values, "n") == 12.0, "N printed");
    expect(values.at("trimmed_time_us") == "never", "not trimmed within 2 us");
    expect(number(values, "lock_time_us") < 2.0, "locked within 2 us");
    expect(number(values, "band") == number(values, "nearest_band"), "nearest band kept at N = 12");
    for (const char* name : {"spe_ps", "vctrl_v", "locked", "trimmed", "lol", "no_band", "fail", "locks", "releases", "holds",
                             "lol_events", "release_us", "last_lock_time_us", "no_band_time_us", "fail_time_us"})
        expect(values.count(name) == 1, std::string("no ") + name);

    const std::string csv = read_text(scratch("cycles.csv"));
    expect(csv.rfind("k,t_ref_ns,phase_error_ps,code,vctrl_v,prop_mv,rst_n,band,", 0) == 0, "csv header");
    long rows = 0;
    for (char c : csv)
        rows += c == '\n';
    expect_equal(rows, 801, "header and 800 cycles");

    const auto reset = figures(estmodel({"coldstart", "--params", params, "--n", "16", "--reset", "0.5e-6", "--until",
                                         "2e-6"}));
    expect(reset.at("release_us") == "0.5075", "release on the third edge after the reset edge");

    // inputs that must fail
    const std::vector<std::string> base = {"coldstart", "--params", params, "--n", "16", "--until", "1e-6"};
    auto with = [&](std::vector<std::string> extra) {
        auto args = base;
        args.insert(args.end(), extra.begin(), extra.end());
        return args;
    };
    expect(estmodel(base).status == 0, "reference run passes");
    for (const char* write : {"1e-7:8:0", "1e-7:1:256", "1e-7:1", "x:1:2", "1e-7:1:2:3", "-1e-7:1:0"})
        expect_refused(with({"--write", write}), std::string("--write ") + write);
    expect_refused(with({"--dead", "ring"}), "--dead ring");
    expect_refused(with({"--reset", "0"}), "a reset at 0");
    expect_refused(with({"--write", "2e-6:3:0"}), "a write after the end");
    expect_refused({"coldstart", "--params", params, "--n", "13"}, "N = 13");
    expect_refused({"coldstart", "--params", scratch("absent.txt"), "--n", "16"}, "missing parameter set");

    std::string garbled = read_text(params);
    garbled.replace(garbled.find("prop_up_raises = 1"), 18, "prop_up_raises = yes");
    std::ofstream(scratch("garbled.txt")) << garbled;
    const Run bad = estmodel({"coldstart", "--params", scratch("garbled.txt"), "--n", "16"});
    expect(bad.status == 2 && bad.out.empty(), "garbled parameter set refused");
    expect(bad.err.find("garbled.txt:") != std::string::npos && bad.err.find("'yes'") != std::string::npos,
           "the message names the file, line and value: " + bad.err);

    std::string short_set = read_text(params);
    short_set.erase(short_set.find("band7_points"));
    std::ofstream(scratch("short.txt")) << short_set;
    expect_refused({"coldstart", "--params", scratch("short.txt"), "--n", "16"}, "a set without band 7");
}

}

int main(int argc, char** argv)
{
    if (argc > 1)
        cases_dir = argv[1];

    char pattern[] = "/tmp/logic_tests.XXXXXX";
    if (!mkdtemp(pattern)) {
        std::cout << "FAIL setup: cannot make a scratch folder\n0 passed, 1 failed\n";
        return 1;
    }
    scratch_dir = pattern;

    const std::vector<std::pair<std::string, std::function<void()>>> tests = {
        {"thermometer", test_thermometer},
        {"reset_state_and_writes", test_reset_state_and_writes},
        {"feedback_edges_counted", test_feedback_edges_counted},
        {"monitor_code_reaches_logic", test_monitor_code_reaches_logic},
        {"reset_in_run", test_reset_in_run},
        {"cold_start_figures", test_cold_start_figures},
        {"cold_start_breaks", test_cold_start_breaks},
        {"cli_coldstart", test_cli_coldstart},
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
