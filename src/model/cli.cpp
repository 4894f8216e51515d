#include "model/cli.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>

#include "model/coldstart.hpp"
#include "model/fit.hpp"
#include "model/gains.hpp"
#include "model/params.hpp"
#include "model/runs.hpp"

namespace model {

namespace {

constexpr int exit_error = 2;
constexpr double pi = 3.14159265358979323846;

class UsageError : public ModelError {
public:
    using ModelError::ModelError;
};

const char* usage_text =
    "usage:\n"
    "  estmodel step --params F --n N --band B --trim T --skew S --cycles K [--trajectory OUT.csv]\n"
    "  estmodel response --params F --n N --band B [--trim T] [--step S] [--settle K] [--cycles K]\n"
    "  estmodel compare --model M.csv --model-twin MT.csv --settling S.csv --settling-twin ST.csv\n"
    "                   --short T.csv --short-model TM.csv --step-ps P [--short-d-ps D]\n"
    "  estmodel fit --trajectory F [--cycles K] [--d-ps D]\n"
    "  estmodel coldstart --params F --n N [--write T:ADDR:DATA ...] [--reset T ...] [--until T]\n"
    "                     [--dead pumps|feedback] [--csv OUT.csv]\n"
    "  estmodel propgain --params F --band B --freq F0 --skew S --cycles K [--baseline K] --g-up G --g-dn G\n"
    "  estmodel leak --params F --slope V_PER_S --skew S [--prop-shift V]\n"
    "  estmodel seedcurves --params F --band B --point V:F [--point V:F ...] [--check B:V:F ...] --write OUT\n";

class Options {
public:
    Options(const std::vector<std::string>& args, const std::set<std::string>& known,
            const std::set<std::string>& repeatable = {})
    {
        for (std::size_t i = 1; i < args.size(); ++i) {
            const std::string& key = args[i];
            if (!known.count(key) && !repeatable.count(key))
                throw UsageError("unknown argument '" + key + "'");
            if (i + 1 >= args.size())
                throw UsageError(key + " needs a value");
            if (repeatable.count(key))
                lists_[key].push_back(args[++i]);
            else if (!values_.emplace(key, args[++i]).second)
                throw UsageError(key + " given twice");
        }
    }

    std::vector<std::string> all(const std::string& key) const
    {
        const auto found = lists_.find(key);
        return found == lists_.end() ? std::vector<std::string>{} : found->second;
    }

    bool has(const std::string& key) const { return values_.count(key) != 0; }

    std::string text(const std::string& key) const
    {
        const auto found = values_.find(key);
        if (found == values_.end())
            throw UsageError("missing " + key);
        return found->second;
    }

    double number(const std::string& key, double fallback = std::nan("")) const
    {
        if (!has(key) && !std::isnan(fallback))
            return fallback;
        const std::string value = text(key);
        char* end = nullptr;
        errno = 0;
        const double result = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(result))
            throw UsageError(key + " '" + value + "' is not a number");
        return result;
    }

    int integer(const std::string& key, int low, int high, int fallback) const
    {
        if (!has(key) && fallback >= low)
            return fallback;
        const std::string value = text(key);
        char* end = nullptr;
        errno = 0;
        const long result = std::strtol(value.c_str(), &end, 10);
        if (value.empty() || *end != '\0' || errno == ERANGE || result < low || result > high)
            throw UsageError(key + " '" + value + "' is not a whole number in " + std::to_string(low) + " .. "
                             + std::to_string(high));
        return static_cast<int>(result);
    }

    int integer(const std::string& key, int low, int high) const { return integer(key, low, high, low - 1); }

private:
    std::map<std::string, std::string> values_;
    std::map<std::string, std::vector<std::string>> lists_;
};

double parse_number(const std::string& text, const std::string& what)
{
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw UsageError(what + " '" + text + "' is not a number");
    return value;
}

long parse_whole(const std::string& text, long low, long high, const std::string& what)
{
    char* end = nullptr;
    errno = 0;
    const long value = std::strtol(text.c_str(), &end, 0);
    if (text.empty() || *end != '\0' || errno == ERANGE || value < low || value > high)
        throw UsageError(what + " '" + text + "' is not a whole number in " + std::to_string(low) + " .. "
                         + std::to_string(high));
    return value;
}

// T:ADDR:DATA, the time in seconds and the data in decimal or 0x hex
RegisterWrite parse_write(const std::string& text)
{
    const auto first = text.find(':');
    const auto second = first == std::string::npos ? first : text.find(':', first + 1);
    if (second == std::string::npos || text.find(':', second + 1) != std::string::npos)
        throw UsageError("--write '" + text + "' is not T:ADDR:DATA");
    RegisterWrite write;
    write.time = parse_number(text.substr(0, first), "--write time");
    if (write.time < 0.0)
        throw UsageError("--write time '" + text.substr(0, first) + "' is negative");
    write.address = static_cast<int>(parse_whole(text.substr(first + 1, second - first - 1), 0, 7, "--write address"));
    write.data = static_cast<int>(parse_whole(text.substr(second + 1), 0, 255, "--write data"));
    return write;
}

std::string line(const std::string& name, const char* format, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    return name + " = " + text + "\n";
}

Setting setting_from(const Options& options)
{
    Setting setting;
    setting.n = options.integer("--n", 1, 64);
    if (setting.n != 12 && setting.n != 14 && setting.n != 16)
        throw UsageError("--n must be 12, 14 or 16");
    setting.band = options.integer("--band", 0, band_count - 1);
    setting.trim = options.integer("--trim", trim_min, trim_max, 0);
    return setting;
}

std::string fit_lines(const SecondOrderFit& fit)
{
    return line("omega_n_rad_per_s", "%.6e", fit.omega_n) + line("fn_mhz", "%.4f", fit.omega_n / (2.0 * pi) * 1e-6)
           + line("zeta", "%.4f", fit.zeta) + line("fit_final_error_ps", "%.4f", fit.final_error * 1e12)
           + line("fit_rms_ps", "%.4f", fit.rms * 1e12);
}

std::string run_step(const std::vector<std::string>& args)
{
    const Options options(args, {"--params", "--n", "--band", "--trim", "--skew", "--cycles", "--trajectory"});
    const Setting setting = setting_from(options);
    if (!options.has("--trim"))
        throw UsageError("missing --trim");
    const double skew = options.number("--skew");
    const int cycles = options.integer("--cycles", 10, 100000);
    const Params params = read_params(options.text("--params"));

    const Trajectory trajectory = step_run(params, setting, skew, cycles);
    if (options.has("--trajectory"))
        write_trajectory(trajectory, options.text("--trajectory"));

    const auto& e = trajectory.error;
    const Settle settle = settle_time(trajectory, skew);
    const std::string errors = line("cycles", "%.0f", static_cast<double>(cycles))
                               + line("first_error_ps", "%.4f", e.front() * 1e12)
                               + line("final_error_ps", "%.4f", settle.final_error * 1e12)
                               + line("min_error_ps", "%.4f", *std::min_element(e.begin(), e.end()) * 1e12)
                               + line("max_error_ps", "%.4f", *std::max_element(e.begin(), e.end()) * 1e12);

    // an unstepped run, the twin of a comparison, has no settling to fit
    if (skew == 0.0)
        return errors;

    const Settling figures = settling(trajectory);
    const std::vector<double> first_ten(e.begin(), e.begin() + std::min<std::size_t>(10, e.size()));
    const LoopEquationFit ten = fit_loop_equation(first_ten);
    return errors + line("settled", "%.0f", settle.settled ? 1.0 : 0.0) + line("settle_ns", "%.4f", settle.time * 1e9)
           + fit_lines(figures.fit) + line("t_half_ns", "%.4f", figures.crossings.half * 1e9)
           + line("t_inverse_e_ns", "%.4f", figures.crossings.inverse_e * 1e9)
           + line("t_zero_ns", "%.4f", figures.crossings.zero * 1e9) + line("g", "%.5f", ten.g)
           + line("h", "%.6f", ten.h) + line("d_ps", "%.4f", ten.d * 1e12)
           + line("loop_fit_rms_ps", "%.4f", ten.rms * 1e12);
}

std::string run_response(const std::vector<std::string>& args)
{
    const Options options(args, {"--params", "--n", "--band", "--trim", "--step", "--settle", "--cycles"});
    const Setting setting = setting_from(options);
    const double step = options.number("--step", 5e-12);
    const int settle = options.integer("--settle", 0, 100000, 400);
    const int cycles = options.integer("--cycles", 16, 100000, 800);
    const Params params = read_params(options.text("--params"));

    const ClosedLoop response = closed_loop(params, setting, step, settle, cycles);
    return line("bandwidth_mhz", "%.4f", response.transfer.bandwidth_hz * 1e-6)
           + line("peaking_db", "%.4f", response.transfer.peaking_db) + fit_lines(response.fit)
           + line("fit_bandwidth_mhz", "%.4f", type2_bandwidth(response.fit.omega_n, response.fit.zeta) / (2.0 * pi) * 1e-6)
           + line("fit_peaking_db", "%.4f", type2_peaking_db(response.fit.zeta));
}

// the per-cycle loop equation fitted to the first cycles of a measured trajectory
std::string run_fit(const std::vector<std::string>& args)
{
    const Options options(args, {"--trajectory", "--cycles", "--d-ps"});
    const Trajectory trajectory = read_trajectory(options.text("--trajectory"));
    const int cycles = options.integer("--cycles", 4, 100000, 10);
    std::optional<double> known_d;
    if (options.has("--d-ps"))
        known_d = options.number("--d-ps") * 1e-12;
    if (trajectory.error.size() < static_cast<std::size_t>(cycles))
        throw UsageError("the trajectory holds " + std::to_string(trajectory.error.size()) + " cycles, fewer than "
                         + std::to_string(cycles));
    const std::vector<double> first(trajectory.error.begin(), trajectory.error.begin() + cycles);
    const LoopEquationFit fit = fit_loop_equation(first, known_d);
    return line("g", "%.5f", fit.g) + line("h", "%.6f", fit.h) + line("d_ps", "%.4f", fit.d * 1e12)
           + line("loop_fit_rms_ps", "%.4f", fit.rms * 1e12);
}

std::string optional_line(const std::string& name, const char* format, const std::optional<double>& value,
                          double scale = 1.0)
{
    return value ? line(name, format, *value * scale) : name + " = none\n";
}

std::string part_lines(const std::string& name, const Part& part, const std::string& reference, const std::string& unit,
                       double scale)
{
    return optional_line(name + "_model" + unit, "%.4f", part.model, scale)
           + optional_line(name + "_" + reference + unit, "%.4f", part.reference, scale)
           + optional_line(name + "_error_pct", "%.3f", part.error_pct);
}

// omega_n and zeta of a fit at its search's limits mean nothing, so they print as none
std::string fit_figures(const std::string& run, const SecondOrderFit& fit)
{
    if (!fit.inside_bounds)
        return "fn_" + run + "_mhz = none\nzeta_" + run + " = none\n";
    return line("fn_" + run + "_mhz", "%.4f", fit.omega_n / (2.0 * pi) * 1e-6) + line("zeta_" + run, "%.4f", fit.zeta);
}

std::string run_compare(const std::vector<std::string>& args)
{
    const Options options(args, {"--model", "--model-twin", "--settling", "--settling-twin", "--short", "--short-model",
                                 "--step-ps", "--short-d-ps"});
    const double step = options.number("--step-ps") * 1e-12;
    if (step == 0.0)
        throw UsageError("--step-ps must not be zero");
    const double short_d = options.has("--short-d-ps") ? options.number("--short-d-ps") * 1e-12 : 0.0;
    const StepResponse model_run = step_response(read_trajectory(options.text("--model")),
                                                 read_trajectory(options.text("--model-twin")), step, "model");
    const StepResponse settling_run = step_response(read_trajectory(options.text("--settling")),
                                                    read_trajectory(options.text("--settling-twin")), step, "settling");
    const Trajectory short_transistor = read_trajectory(options.text("--short"));
    const Trajectory short_model = read_trajectory(options.text("--short-model"));

    const StepComparison c = compare_step(model_run, settling_run, short_model, short_transistor, short_d);
    return line("step_ps", "%.4f", step * 1e12) + line("cycles", "%.0f", c.cycles)
           + part_lines("t_half", c.t_half, "settling", "_ns", 1e9)
           + part_lines("t_inverse_e", c.t_inverse_e, "settling", "_ns", 1e9)
           + part_lines("t_tenth", c.t_tenth, "settling", "_ns", 1e9)
           + part_lines("t_zero", c.t_zero, "settling", "_ns", 1e9)
           + part_lines("undershoot", c.undershoot, "settling", "_pct", 100.0)
           + line("cycle_error_pct", "%.3f", *c.cycle.error_pct) + line("cycle_error_at_ns", "%.4f", c.cycle_time * 1e9)
           + part_lines("first_correction", c.first_correction, "transistor", "_ps", 1e12)
           + fit_figures("model", c.model_fit) + fit_figures("settling", c.settling_fit)
           + line("model_error_pct", "%.3f", c.model_error_pct);
}

// gains of the proportional node's sides that reproduce the kick bench's steady g of each sign
std::string run_propgain(const std::vector<std::string>& args)
{
    const Options options(args,
                          {"--params", "--band", "--freq", "--skew", "--cycles", "--baseline", "--g-up", "--g-dn"});
    KickSetup setup;
    setup.band = options.integer("--band", 0, band_count - 1);
    setup.skew = options.number("--skew");
    setup.cycles = options.integer("--cycles", 8, 1000);
    setup.baseline = options.integer("--baseline", 0, 1000, 0);
    const double freq = options.number("--freq");
    const double g_up = options.number("--g-up");
    const double g_dn = options.number("--g-dn");
    const Params params = read_params(options.text("--params"));
    setup.vctrl = params.bands[setup.band].vctrl_for(freq);
    if (std::isnan(setup.vctrl) || setup.vctrl < params.vctrl_lo || setup.vctrl > params.vctrl_hi)
        throw UsageError("band " + std::to_string(setup.band) + " does not reach --freq inside the control window");

    const PropGains gains = fit_prop_gains(params, setup, g_up, g_dn);
    return line("vctrl_v", "%.5f", setup.vctrl) + line("k_prop_below_hz_per_v", "%.6e", gains.k_below)
           + line("k_prop_above_hz_per_v", "%.6e", gains.k_above) + line("g_up", "%.5f", gains.up.g)
           + line("g_dn", "%.5f", gains.dn.g) + line("h_up", "%.6f", gains.up.h) + line("h_dn", "%.6f", gains.dn.h);
}

// the leak on C1 behind a measured vctrl slope with both pumps firing at a fixed skew
std::string run_leak(const std::vector<std::string>& args)
{
    const Options options(args, {"--params", "--slope", "--skew", "--prop-shift"});
    const double slope = options.number("--slope");
    const double skew = options.number("--skew");
    const bool shifted = options.has("--prop-shift");
    const double shift = shifted ? options.number("--prop-shift") : 0.0;
    const Params params = read_params(options.text("--params"));
    const EventCharge charge = zero_skew_charge(params, slope, shift, skew);
    std::string text = line("vctrl_leak_a", "%.6e", zero_skew_leak(params, slope, skew))
                       + line("q_cpi_fc", "%.5f", charge.integral * 1e15);
    if (shifted)
        text += line("q_cpp_fc", "%.5f", charge.proportional * 1e15);
    return text;
}

CurvePoint parse_point(const std::string& text, const std::string& what)
{
    const auto colon = text.find(':');
    if (colon == std::string::npos)
        throw UsageError(what + " '" + text + "' is not V:F");
    return {parse_number(text.substr(0, colon), what + " vctrl"), parse_number(text.substr(colon + 1), what + " frequency")};
}

// the nominal curves moved through the seed's points, with the error at points of other bands
std::string run_seedcurves(const std::vector<std::string>& args)
{
    const Options options(args, {"--params", "--band", "--write"}, {"--point", "--check"});
    const std::string out_path = options.text("--write");
    const int band = options.integer("--band", 0, band_count - 1);
    std::vector<CurvePoint> points;
    for (const auto& text : options.all("--point"))
        points.push_back(parse_point(text, "--point"));
    if (points.empty())
        throw UsageError("missing --point");
    const Params params = read_params(options.text("--params"));
    const CurveShift fit = fit_curve_shift(params, band, points);

    std::string text = line("shift_v", "%.6f", fit.shift) + line("ratio", "%.6f", fit.ratio)
                       + line("fit_rms_pct", "%.4f", 100.0 * fit.rms)
                       + line("points", "%.0f", static_cast<double>(points.size()));
    double worst = 0.0;
    for (const auto& check : options.all("--check")) {
        const auto colon = check.find(':');
        if (colon == std::string::npos)
            throw UsageError("--check '" + check + "' is not B:V:F");
        const int check_band = static_cast<int>(parse_whole(check.substr(0, colon), 0, band_count - 1, "--check band"));
        const CurvePoint point = parse_point(check.substr(colon + 1), "--check");
        const double error = 100.0 * (curve_at(fit.bands[check_band], point.vctrl) / point.freq - 1.0);
        text += line("check_band" + std::to_string(check_band) + "_error_pct", "%.4f", error);
        worst = std::max(worst, std::fabs(error));
    }
    if (!options.all("--check").empty())
        text += line("check_error_max_pct", "%.4f", worst);
    std::ofstream out(out_path);
    for (int k = 0; k < band_count; ++k) {
        out << "band" << k << "_points =";
        for (double v : fit.bands[k].points()) {
            char pair[64];
            std::snprintf(pair, sizeof pair, " %.5g:%.6e", v, fit.bands[k].at(v));
            out << pair;
        }
        out << "\n";
    }
    if (!out.flush())
        throw ModelError("cannot write '" + out_path + "'");
    return text;
}

std::string time_line(const std::string& name, double t)
{
    return t == never ? name + " = never\n" : line(name, "%.4f", t * 1e6);
}

std::string run_coldstart(const std::vector<std::string>& args)
{
    const Options options(args, {"--params", "--n", "--until", "--dead", "--csv"}, {"--write", "--reset"});
    ColdStartSetup setup;
    setup.n = options.integer("--n", 1, 64);
    if (setup.n != 12 && setup.n != 14 && setup.n != 16)
        throw UsageError("--n must be 12, 14 or 16");
    setup.until = options.number("--until", 4e-6);
    if (!(setup.until > 0.0 && setup.until <= 1e-3))
        throw UsageError("--until must lie in 0 .. 1 ms");
    for (const auto& text : options.all("--write"))
        setup.writes.push_back(parse_write(text));
    for (const auto& text : options.all("--reset")) {
        setup.resets.push_back(parse_number(text, "--reset"));
        if (setup.resets.back() <= 0.0)
            throw UsageError("--reset '" + text + "' must be after the start");
    }
    if (options.has("--dead")) {
        const std::string dead = options.text("--dead");
        if (dead != "pumps" && dead != "feedback")
            throw UsageError("--dead must be pumps or feedback");
        setup.pumps_dead = dead == "pumps";
        setup.feedback_dead = dead == "feedback";
    }
    const Params params = read_params(options.text("--params"));

    const ColdStart run = cold_start(params, setup);
    if (options.has("--csv"))
        write_cycles(run, options.text("--csv"));

    const Controls& c = run.final_controls;
    const Flags& f = run.final_flags;
    const std::string error = std::isnan(run.static_error) ? "spe_ps = none\n"
                                                           : line("spe_ps", "%.4f", run.static_error * 1e12);
    const std::string vctrl = std::isnan(run.final_vctrl) ? "vctrl_v = none\n" : line("vctrl_v", "%.5f", run.final_vctrl);
    return line("n", "%.0f", c.n) + line("until_us", "%.4f", setup.until * 1e6)
           + line("release_us", "%.4f", run.release * 1e6) + time_line("lock_time_us", run.lock_time)
           + time_line("trimmed_time_us", run.trimmed_time) + time_line("last_lock_time_us", run.last_lock_time)
           + time_line("no_band_time_us", run.no_band_time) + time_line("fail_time_us", run.fail_time)
           + line("band", "%.0f", c.band) + line("nearest_band", "%.0f", nearest_band(params, c.n))
           + line("trim", "%.0f", c.trim) + error + vctrl
           + line("locked", "%.0f", f.locked) + line("trimmed", "%.0f", f.trimmed) + line("lol", "%.0f", f.lol)
           + line("no_band", "%.0f", f.no_band) + line("fail", "%.0f", f.fail) + line("locks", "%.0f", run.locks)
           + line("releases", "%.0f", run.releases) + line("holds", "%.0f", run.holds)
           + line("lol_events", "%.0f", run.lol_events);
}

}

int run_estmodel(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    try {
        if (args.empty())
            throw UsageError("no command");
        const std::string& command = args[0];
        std::string result;
        if (command == "step")
            result = run_step(args);
        else if (command == "response")
            result = run_response(args);
        else if (command == "compare")
            result = run_compare(args);
        else if (command == "fit")
            result = run_fit(args);
        else if (command == "coldstart")
            result = run_coldstart(args);
        else if (command == "propgain")
            result = run_propgain(args);
        else if (command == "leak")
            result = run_leak(args);
        else if (command == "seedcurves")
            result = run_seedcurves(args);
        else
            throw UsageError("unknown command '" + command + "'");
        out << result << std::flush;
        return 0;
    } catch (const UsageError& error) {
        err << "estmodel: " << error.what() << "\n" << usage_text;
    } catch (const std::exception& error) {
        err << "estmodel: " << error.what() << "\n";
    }
    return exit_error;
}

}
