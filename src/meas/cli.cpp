#include "meas/cli.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <utility>

#include "meas/crossing.hpp"
#include "meas/integral.hpp"
#include "meas/kick.hpp"
#include "meas/loop.hpp"
#include "meas/monitor.hpp"
#include "meas/ringfit.hpp"
#include "meas/timing.hpp"
#include "meas/wave.hpp"

namespace meas {

namespace {

constexpr int exit_error = 2;

class UsageError : public MeasError {
public:
    using MeasError::MeasError;
};

const char* usage_text =
    "usage:\n"
    "  estmeas freq --wave F --signal COL --level V [--from T0] [--to T1] [--spread S]\n"
    "  estmeas loop --wave F --ref COL --fb COL --clk COL --supply COL --n N --vdd V\n"
    "               [--cycles K] [--to T] [--hold-ps P] [--hold-from T] [--trajectory OUT.csv]\n"
    "  estmeas edges --wave F --signal COL --level V [--from T0] [--to T1] [--falling] [--times]\n"
    "  estmeas mean --wave F --signal COL [--from T0] [--to T1]\n"
    "  estmeas monitor --waves F1,F2,... --seeds S1,S2,... --vdd V [--from T0] [--table OUT.csv]\n"
    "  estmeas kick --wave F --ref COL --clk COL --node COL --level V --skew S\n"
    "               --baseline-from T0 --baseline-to T1 --train-from T2 [--cycles K]\n"
    "  estmeas kickpair --up F --dn F\n"
    "  estmeas gainshift --nominal F --shifted F1,F2,...\n"
    "  estmeas monotonic --table F (--rising | --falling)\n"
    "  estmeas ringfit --table F [--check F]\n"
    "  estmeas settle --wave F --ref COL --fb COL --phase COL --freq F --n N --vdd V\n"
    "               [--cycles K] [--to T] [--hold-ps P] [--hold-from T] [--trajectory OUT.csv]\n"
    "  estmeas lag --wave F --from-signal COL --from-level V [--from-falling] --to-signal COL --to-level V\n"
    "               [--to-falling] [--from T0] [--to T1]\n"
    "  estmeas startup --wave F --signal COL --level V --settle-from T0 --to T1\n"
    "  estmeas worst --figures F --prefix P (--max | --min)\n";

class Options {
public:
    Options(const std::vector<std::string>& args, const std::set<std::string>& valued,
            const std::set<std::string>& flags)
    {
        for (std::size_t i = 1; i < args.size(); ++i) {
            const std::string& key = args[i];
            if (flags.count(key)) {
                set(key, "");
            } else if (valued.count(key)) {
                if (i + 1 >= args.size())
                    throw UsageError(key + " needs a value");
                set(key, args[++i]);
            } else {
                throw UsageError("unknown argument '" + key + "'");
            }
        }
    }

    bool has(const std::string& key) const { return values_.count(key) != 0; }

    std::string text(const std::string& key) const
    {
        const auto found = values_.find(key);
        if (found == values_.end())
            throw UsageError("missing " + key);
        return found->second;
    }

    double number(const std::string& key) const
    {
        const std::string value = text(key);
        char* end = nullptr;
        errno = 0;
        const double result = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(result))
            throw UsageError(key + " '" + value + "' is not a number");
        return result;
    }

    double number(const std::string& key, double fallback) const
    {
        return has(key) ? number(key) : fallback;
    }

    int integer(const std::string& key) const
    {
        const std::string value = text(key);
        char* end = nullptr;
        errno = 0;
        const long result = std::strtol(value.c_str(), &end, 10);
        if (value.empty() || *end != '\0' || errno == ERANGE || result < 1 || result > 1000000)
            throw UsageError(key + " '" + value + "' is not a positive integer");
        return static_cast<int>(result);
    }

private:
    void set(const std::string& key, const std::string& value)
    {
        if (!values_.emplace(key, value).second)
            throw UsageError(key + " given twice");
    }

    std::map<std::string, std::string> values_;
};

std::string line(const std::string& name, const char* format, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    return name + " = " + text + "\n";
}

std::string line(const std::string& name, long value)
{
    return name + " = " + std::to_string(value) + "\n";
}

std::string run_freq(const std::vector<std::string>& args)
{
    const Options options(args, {"--wave", "--signal", "--level", "--from", "--to", "--spread"}, {});
    const double from = options.number("--from", whole_file_start);
    const double to = options.number("--to", whole_file_end);
    const double level = options.number("--level");
    const double limit = options.number("--spread", 1.0);
    if (!(limit > 0.0 && limit <= 1.0))
        throw UsageError("--spread must lie above 0 and at most 1");
    const std::string signal = options.text("--signal");
    const Wave wave = read_wave(options.text("--wave"));

    const auto edges = rising_edges(wave.time, wave.column(signal), level, from, to);
    if (edges.size() < 3)
        throw MeasError(std::to_string(edges.size()) + " rising edges on " + signal
                        + " in range, need at least 3");
    const double mean = (edges.back() - edges.front()) / static_cast<double>(edges.size() - 1);

    // A buffer that drops or adds edges still gives a mean, so every period is held to the mean.
    double spread = 0.0;
    for (std::size_t i = 1; i < edges.size(); ++i)
        spread = std::max(spread, std::fabs((edges[i] - edges[i - 1]) / mean - 1.0));
    if (options.has("--spread") && spread > limit) {
        char text[160];
        std::snprintf(text, sizeof text, "irregular edges on %s: a period lies %.2f%% from the mean of %.2f ps",
                      signal.c_str(), 100.0 * spread, mean * 1e12);
        throw MeasError(text);
    }
    return line("freq_ghz", "%.6f", 1e-9 / mean) + line("edges", static_cast<long>(edges.size()))
           + line("spread", "%.6f", spread);
}

std::string run_edges(const std::vector<std::string>& args)
{
    const Options options(args, {"--wave", "--signal", "--level", "--from", "--to"}, {"--falling", "--times"});
    const double from = options.number("--from", whole_file_start);
    const double to = options.number("--to", whole_file_end);
    const double level = options.number("--level");
    const std::string signal = options.text("--signal");
    const Wave wave = read_wave(options.text("--wave"));

    const auto& y = wave.column(signal);
    const auto edges = options.has("--falling") ? falling_edges(wave.time, y, level, from, to)
                                                : rising_edges(wave.time, y, level, from, to);
    std::string text = line("edges", static_cast<long>(edges.size()));
    if (options.has("--times"))
        for (std::size_t k = 0; k < edges.size(); ++k)
            text += line("edge_" + std::to_string(k + 1), "%.9e", edges[k]);
    return text;
}

std::vector<double> edges_of(const Wave& wave, const std::string& signal, double level, bool falling, double from,
                             double to)
{
    const auto& y = wave.column(signal);
    return falling ? falling_edges(wave.time, y, level, from, to) : rising_edges(wave.time, y, level, from, to);
}

// lag of each edge of the later signal in [from, to] behind the latest edge of the earlier one
std::string run_lag(const std::vector<std::string>& args)
{
    const Options options(args, {"--wave", "--from-signal", "--from-level", "--to-signal", "--to-level", "--from", "--to"},
                          {"--from-falling", "--to-falling"});
    const double from = options.number("--from", whole_file_start);
    const double to = options.number("--to", whole_file_end);
    const double from_level = options.number("--from-level");
    const double to_level = options.number("--to-level");
    const std::string earlier = options.text("--from-signal");
    const std::string later = options.text("--to-signal");
    const Wave wave = read_wave(options.text("--wave"));

    const auto causes = edges_of(wave, earlier, from_level, options.has("--from-falling"), whole_file_start, to);
    const auto effects = edges_of(wave, later, to_level, options.has("--to-falling"), from, to);
    const Lag lag = edge_lag(causes, effects);
    return line("lag_mean_s", "%.6e", lag.mean) + line("lag_min_s", "%.6e", lag.min)
           + line("lag_max_s", "%.6e", lag.max) + line("edges", static_cast<long>(lag.count));
}

std::string run_startup(const std::vector<std::string>& args)
{
    const Options options(args, {"--wave", "--signal", "--level", "--settle-from", "--to"}, {});
    const double level = options.number("--level");
    const double settle_from = options.number("--settle-from");
    const double to = options.number("--to");
    const Wave wave = read_wave(options.text("--wave"));
    const auto edges = edges_of(wave, options.text("--signal"), level, false, whole_file_start, whole_file_end);
    return line("startup_s", "%.6e", start_delay(edges, settle_from, to));
}

std::string run_mean(const std::vector<std::string>& args)
{
    const Options options(args, {"--wave", "--signal", "--from", "--to"}, {});
    const std::string signal = options.text("--signal");
    const Wave wave = read_wave(options.text("--wave"));
    const double from = std::max(options.number("--from", whole_file_start), wave.time.front());
    const double to = std::min(options.number("--to", whole_file_end), wave.time.back());
    if (!(to > from))
        throw MeasError("empty time range for the mean of " + signal);
    return line("mean", "%.6e", mean_over(wave.time, wave.column(signal), from, to));
}

std::string run_kick(const std::vector<std::string>& args)
{
    const Options options(args,
                          {"--wave", "--ref", "--clk", "--node", "--level", "--skew", "--baseline-from",
                           "--baseline-to", "--train-from", "--cycles"},
                          {});
    KickSettings settings;
    settings.skew = options.number("--skew");
    settings.baseline_from = options.number("--baseline-from");
    settings.baseline_to = options.number("--baseline-to");
    settings.train_from = options.number("--train-from");
    if (options.has("--cycles"))
        settings.cycles = options.integer("--cycles");
    const double level = options.number("--level");
    const Wave wave = read_wave(options.text("--wave"));

    const auto ref = rising_edges(wave.time, wave.column(options.text("--ref")), level);
    const auto clk = rising_edges(wave.time, wave.column(options.text("--clk")), level);
    const auto figures = measure_kick(ref, clk, wave.time, wave.column(options.text("--node")), settings);

    std::string text = line("g_first", "%.4f", figures.g_first) + line("g_steady", "%.4f", figures.g_steady)
                       + line("h", "%.5f", figures.h) + line("fit_rms_ps", "%.3f", figures.fit_rms * 1e12)
                       + line("node_fast_first_mv_ns", "%.4f", figures.fast_first * 1e12)
                       + line("node_fast_mv_ns", "%.4f", figures.fast_steady * 1e12)
                       + line("node_slow_mv_ns", "%.4f", figures.slow_steady * 1e12);
    for (std::size_t k = 0; k < figures.advance.size(); ++k)
        text += line("advance_" + std::to_string(k) + "_ps", "%.3f", figures.advance[k] * 1e12);
    return text;
}

// the figures of a file of "name = value" lines, as estmeas prints them, whose names are kept
std::vector<std::pair<std::string, double>> read_figures(const std::string& path,
                                                         const std::function<bool(const std::string&)>& keep)
{
    std::ifstream file(path);
    if (!file)
        throw MeasError("cannot read '" + path + "'");
    std::vector<std::pair<std::string, double>> figures;
    std::string text;
    while (std::getline(file, text)) {
        const auto equals = text.find(" = ");
        if (equals == std::string::npos || !keep(text.substr(0, equals)))
            continue;
        const std::string name = text.substr(0, equals);
        const std::string number = text.substr(equals + 3);
        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(number.c_str(), &end);
        if (end == number.c_str() || *end != '\0' || errno != 0 || !std::isfinite(value))
            throw MeasError("garbled " + name + " in '" + path + "'");
        figures.emplace_back(name, value);
    }
    return figures;
}

double read_figure(const std::string& path, const std::string& name)
{
    const auto figures = read_figures(path, [&](const std::string& found) { return found == name; });
    if (figures.empty())
        throw MeasError("no " + name + " in '" + path + "'");
    if (figures.size() > 1)
        throw MeasError(name + " given twice in '" + path + "'");
    return figures.front().second;
}

// the largest or least of the figures whose names start with a prefix
std::string run_worst(const std::vector<std::string>& args)
{
    const Options options(args, {"--figures", "--prefix"}, {"--max", "--min"});
    if (options.has("--max") == options.has("--min"))
        throw UsageError("give exactly one of --max and --min");
    const std::string prefix = options.text("--prefix");
    const std::string path = options.text("--figures");
    const auto figures = read_figures(path, [&](const std::string& name) { return name.rfind(prefix, 0) == 0; });
    if (figures.empty())
        throw MeasError("no figure named " + prefix + "... in '" + path + "'");
    const bool largest = options.has("--max");
    double worst = figures.front().second;
    for (const auto& figure : figures)
        worst = largest ? std::max(worst, figure.second) : std::min(worst, figure.second);
    return line("worst", "%.10g", worst) + line("figures", static_cast<long>(figures.size()));
}

std::string run_kickpair(const std::vector<std::string>& args)
{
    const Options options(args, {"--up", "--dn"}, {});
    const std::string up = options.text("--up"), dn = options.text("--dn");
    const auto pair = pair_kicks(read_figure(up, "g_steady"), read_figure(up, "h"), read_figure(dn, "g_steady"),
                                 read_figure(dn, "h"));
    return line("sign_ratio", "%.4f", pair.sign_ratio) + line("g_mean", "%.4f", pair.g_mean)
           + line("h_mean", "%.5f", pair.h_mean) + line("zeta", "%.3f", pair.zeta);
}

// the largest move of g_mean from the nominal pair's over the shifted pairs, as kickpair prints them
std::string run_gainshift(const std::vector<std::string>& args)
{
    const Options options(args, {"--nominal", "--shifted"}, {});
    const std::string list = options.text("--shifted");
    std::vector<double> shifted;
    for (std::size_t start = 0;;) {
        const auto comma = list.find(',', start);
        const std::string path = list.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        if (path.empty())
            throw UsageError("an empty name in --shifted");
        shifted.push_back(read_figure(path, "g_mean"));
        if (comma == std::string::npos)
            break;
        start = comma + 1;
    }
    const auto result = worst_gain_shift(read_figure(options.text("--nominal"), "g_mean"), shifted);
    return line("g_shift_pct", "%.2f", 100 * result.shift) + line("g_shift_worst", static_cast<long>(result.worst + 1));
}

std::string run_monotonic(const std::vector<std::string>& args)
{
    const Options options(args, {"--table"}, {"--rising", "--falling"});
    if (options.has("--rising") == options.has("--falling"))
        throw UsageError("give exactly one of --rising and --falling");
    const std::string path = options.text("--table");
    std::ifstream file(path);
    if (!file)
        throw MeasError("cannot read '" + path + "'");
    std::vector<double> x, y;
    std::string text;
    while (std::getline(file, text)) {
        std::istringstream fields(text);
        double a, b;
        std::string rest;
        if (!(fields >> a >> b) || (fields >> rest) || !std::isfinite(a) || !std::isfinite(b))
            throw MeasError("'" + path + "': line " + std::to_string(x.size() + 1) + " is not two numbers");
        x.push_back(a);
        y.push_back(b);
    }
    const auto result = check_monotonic(x, y, options.has("--rising"));
    return line("monotonic", result.monotonic ? 1L : 0L) + line("slope_min", "%.6g", result.slope_min)
           + line("slope_max", "%.6g", result.slope_max);
}

std::vector<RingPoint> read_ring_points(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasError("cannot read '" + path + "'");
    std::vector<RingPoint> points;
    std::string text;
    while (std::getline(file, text)) {
        std::istringstream fields(text);
        RingPoint p;
        std::string rest;
        if (!(fields >> p.vtail >> p.vbp >> p.freq) || (fields >> rest) || !std::isfinite(p.vtail)
            || !std::isfinite(p.vbp) || !std::isfinite(p.freq) || !(p.freq > 0))
            throw MeasError("'" + path + "': line " + std::to_string(points.size() + 1)
                            + " is not vtail, vbp and a positive frequency");
        points.push_back(p);
    }
    return points;
}

// the behavioural ring's frequency against its ports, through the table's first point, and its
// error at check points
std::string run_ringfit(const std::vector<std::string>& args)
{
    const Options options(args, {"--table", "--check"}, {});
    const auto fit = fit_ring(read_ring_points(options.text("--table")));
    std::string text = line("vtail0", "%.9g", fit.vtail0) + line("vbp0", "%.9g", fit.vbp0) + line("f0", "%.9g", fit.f0) + line("a1", "%.9g", fit.a1) + line("a2", "%.9g", fit.a2)
                       + line("b", "%.9g", fit.b);
    double worst = 0;
    for (const auto& p : read_ring_points(options.text("--table")))
        worst = std::max(worst, std::fabs(fit.at(p.vtail, p.vbp) / p.freq - 1));
    text += line("fit_error_pct", "%.5f", 100 * worst);
    if (options.has("--check")) {
        double check = 0;
        for (const auto& p : read_ring_points(options.text("--check")))
            check = std::max(check, std::fabs(fit.at(p.vtail, p.vbp) / p.freq - 1));
        text += line("check_error_pct", "%.5f", 100 * check);
    }
    return text;
}

void write_trajectory(const std::vector<PhaseError>& trajectory, const std::string& path)
{
    std::ofstream file(path);
    if (!file)
        throw MeasError("cannot write '" + path + "'");
    file << "k,t_ref_ns,phase_error_ps\n";
    char text[96];
    for (const auto& sample : trajectory) {
        if (!sample.matched)
            continue;
        std::snprintf(text, sizeof text, "%zu,%.6f,%.4f\n", sample.k, sample.t_ref * 1e9, sample.error * 1e12);
        file << text;
    }
    file.close();
    if (!file)
        throw MeasError("cannot write '" + path + "'");
}

LoopSettings loop_settings(const Options& options)
{
    LoopSettings settings;
    settings.n = options.integer("--n");
    settings.vdd = options.number("--vdd");
    settings.cycles = options.has("--cycles") ? options.integer("--cycles") : 16;
    settings.window_end = options.number("--to", settings.window_end);
    settings.hold_band = options.number("--hold-ps", settings.hold_band * 1e12) * 1e-12;
    settings.hold_from = options.number("--hold-from", settings.hold_from);
    return settings;
}

// the window's own lines, common to loop and settle
std::string window_lines(const LoopFigures& figures)
{
    return line("locked", figures.locked ? 1L : 0L)
           + line("cycle_count_min", static_cast<long>(figures.cycle_count_min))
           + line("cycle_count_max", static_cast<long>(figures.cycle_count_max))
           + line("phase_error_ps", "%.3f", figures.phase_error_ps)
           + line("phase_drift_ps", "%.3f", figures.phase_drift_ps)
           + line("phase_excursion_ps", "%.3f", figures.phase_excursion_ps) + line("hold_k", figures.hold_k)
           + line("spur_dbc", "%.2f", figures.spur.worst_dbc)
           + line("spur_lower_dbc", "%.2f", figures.spur.lower_dbc)
           + line("spur_upper_dbc", "%.2f", figures.spur.upper_dbc);
}

std::string run_loop(const std::vector<std::string>& args)
{
    const Options options(args,
                          {"--wave", "--ref", "--fb", "--clk", "--supply", "--n", "--vdd", "--cycles", "--to",
                           "--hold-ps", "--hold-from", "--trajectory"},
                          {});
    LoopColumns columns;
    columns.ref = options.text("--ref");
    columns.fb = options.text("--fb");
    columns.clk = options.text("--clk");
    columns.supply = options.text("--supply");
    const LoopSettings settings = loop_settings(options);
    const Wave wave = read_wave(options.text("--wave"));

    const auto figures = measure_loop(wave, columns, settings);
    if (options.has("--trajectory"))
        write_trajectory(figures.trajectory, options.text("--trajectory"));

    return window_lines(figures) + line("power_mw", "%.4f", figures.power_mw);
}

// one wave a seed, window +-60 ps, 20 code bits
std::string run_monitor(const std::vector<std::string>& args)
{
    const Options options(args, {"--waves", "--seeds", "--vdd", "--from", "--table"}, {});
    const auto waves = split_list(options.text("--waves"));
    const auto seeds = split_list(options.text("--seeds"), true);
    if (waves.size() != seeds.size())
        throw UsageError(std::to_string(waves.size()) + " waves for " + std::to_string(seeds.size()) + " seeds");
    MonitorColumns columns{"v(ref)", "v(fb)", {}};
    for (int bit = 0; bit < 20; ++bit)
        columns.bits.push_back("v(m" + std::to_string(bit) + ")");
    const MonitorSettings settings{options.number("--vdd"), options.number("--from", whole_file_start), 50e-12};

    std::string text;
    std::vector<MonitorSeed> runs;
    for (std::size_t i = 0; i < waves.size(); ++i) {
        const auto points = read_monitor_codes(read_wave(waves[i]), columns, settings);
        runs.push_back({seeds[i], points, monitor_figures(points, -60e-12, 60e-12)});
        const auto& figures = runs.back().figures;
        const std::string name = "seed_" + seeds[i] + "_";
        text += line(name + "step_ps", "%.2f", figures.step * 1e12) + line(name + "monotonic", figures.monotonic)
                + line(name + "code_min", figures.code_min) + line(name + "code_max", figures.code_max);
        if (figures.has_offset)
            text += line(name + "offset_ps", "%.2f", figures.offset * 1e12);
    }
    if (options.has("--table"))
        write_monitor_table(runs, options.text("--table"));
    const auto worst = worst_monitor(runs);
    return text + line("step_ps", "%.2f", worst.step * 1e12) + line("monotonic", worst.monotonic)
           + line("step_worst_seed", std::stol(runs[worst.step_index].seed));
}

std::string run_settle(const std::vector<std::string>& args)
{
    const Options options(args,
                          {"--wave", "--ref", "--fb", "--phase", "--freq", "--n", "--vdd", "--cycles", "--to",
                           "--hold-ps", "--hold-from", "--trajectory"},
                          {});
    const LoopSettings settings = loop_settings(options);
    const Wave wave = read_wave(options.text("--wave"));

    const auto figures = measure_settle(wave, options.text("--ref"), options.text("--fb"), options.text("--phase"),
                                        options.number("--freq"), settings);
    if (options.has("--trajectory"))
        write_trajectory(figures.trajectory, options.text("--trajectory"));

    return window_lines(figures);
}

}

int run_estmeas(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    try {
        if (args.empty())
            throw UsageError("no command");
        const std::string& command = args[0];
        std::string result;
        if (command == "freq")
            result = run_freq(args);
        else if (command == "loop")
            result = run_loop(args);
        else if (command == "edges")
            result = run_edges(args);
        else if (command == "mean")
            result = run_mean(args);
        else if (command == "monitor")
            result = run_monitor(args);
        else if (command == "kick")
            result = run_kick(args);
        else if (command == "kickpair")
            result = run_kickpair(args);
        else if (command == "gainshift")
            result = run_gainshift(args);
        else if (command == "monotonic")
            result = run_monotonic(args);
        else if (command == "ringfit")
            result = run_ringfit(args);
        else if (command == "settle")
            result = run_settle(args);
        else if (command == "lag")
            result = run_lag(args);
        else if (command == "startup")
            result = run_startup(args);
        else if (command == "worst")
            result = run_worst(args);
        else
            throw UsageError("unknown command '" + command + "'");
        out << result << std::flush;
        return 0;
    } catch (const UsageError& error) {
        err << "estmeas: " << error.what() << "\n" << usage_text;
    } catch (const std::exception& error) {
        err << "estmeas: " << error.what() << "\n";
    }
    return exit_error;
}

}
