#include "meas/monitor.hpp"

#include <algorithm>
#include <cstdio>

namespace meas {

namespace {

constexpr int centre_code = 10;

std::string ps(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.2f ps", seconds * 1e12);
    return text;
}

std::string ns(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4f ns", seconds * 1e9);
    return text;
}

double value_at(const std::vector<double>& t, const std::vector<double>& y, double when)
{
    if (when < t.front() || when > t.back())
        throw MeasError("read time " + ns(when) + " lies outside the wave");
    const auto after = std::upper_bound(t.begin(), t.end(), when);
    if (after == t.end())
        return y.back();
    const std::size_t i = static_cast<std::size_t>(after - t.begin());
    const double t0 = t[i - 1];
    const double t1 = t[i];
    if (t1 <= t0)
        return y[i];
    return y[i - 1] + (y[i] - y[i - 1]) * (when - t0) / (t1 - t0);
}

}

std::vector<MonitorPoint> read_monitor_codes(const Wave& wave, const MonitorColumns& columns,
                                             const MonitorSettings& settings)
{
    if (!(settings.vdd > 0.0))
        throw MeasError("vdd must be positive");
    if (columns.bits.empty())
        throw MeasError("no code bits named");

    const double level = 0.5 * settings.vdd;
    const double high = 0.8 * settings.vdd;
    const double low = 0.2 * settings.vdd;
    const auto refs = rising_edges(wave.time, wave.column(columns.ref), level, settings.from);
    const auto fbs = rising_edges(wave.time, wave.column(columns.fb), level);
    std::vector<const std::vector<double>*> bits;
    for (const auto& name : columns.bits)
        bits.push_back(&wave.column(name));
    if (refs.size() < 2)
        throw MeasError(std::to_string(refs.size()) + " reference edges in the sweep, need at least 2");

    std::vector<MonitorPoint> points;
    for (std::size_t k = 0; k + 1 < refs.size(); ++k) {
        const double t_ref = refs[k];
        const double half = 0.5 * (refs[k + 1] - t_ref);

        // the feedback edge of this period
        std::size_t count = 0;
        double t_fb = 0.0;
        for (double edge : fbs) {
            if (edge > t_ref - half && edge <= t_ref + half) {
                t_fb = edge;
                ++count;
            }
        }
        if (count != 1)
            throw MeasError("period at " + ns(t_ref) + ": " + std::to_string(count)
                            + " feedback edges within half a period, need 1");

        // captured code, read before the next reference edge
        const double when = refs[k + 1] - settings.read_before;
        if (when <= t_ref + half)
            throw MeasError("read time " + ns(when) + " falls before the capture of the period at " + ns(t_ref));
        int code = 0;
        for (std::size_t b = 0; b < bits.size(); ++b) {
            const double v = value_at(wave.time, *bits[b], when);
            if (v >= high) {
                ++code;
            } else if (!(v <= low)) {
                char text[64];
                std::snprintf(text, sizeof text, "%.3f V", v);
                throw MeasError(columns.bits[b] + " reads " + text + " at " + ns(when)
                                + ", neither 0 nor 1");
            }
        }
        points.push_back({t_ref, t_fb - t_ref, code});
    }
    return points;
}

std::vector<MonitorPoint> by_skew(const std::vector<MonitorPoint>& points)
{
    auto sorted = points;
    std::stable_sort(sorted.begin(), sorted.end(),
                     [](const MonitorPoint& a, const MonitorPoint& b) { return a.skew < b.skew; });
    for (std::size_t i = 1; i < sorted.size(); ++i)
        if (!(sorted[i].skew - sorted[i - 1].skew >= min_skew_gap))
            throw MeasError("periods at " + ns(sorted[i - 1].t_ref) + " and " + ns(sorted[i].t_ref) + " have skews "
                            + ps(sorted[i - 1].skew) + " and " + ps(sorted[i].skew) + ", closer than "
                            + ps(min_skew_gap));
    return sorted;
}

MonitorFigures monitor_figures(const std::vector<MonitorPoint>& period_points, double window_low,
                               double window_high)
{
    if (!(window_high > window_low))
        throw MeasError("empty skew window");
    if (period_points.size() < 2)
        throw MeasError(std::to_string(period_points.size()) + " periods, need at least 2");
    const auto points = by_skew(period_points);
    if (points.front().skew > window_low || points.back().skew < window_high)
        throw MeasError("sweep from " + ps(points.front().skew) + " to " + ps(points.back().skew)
                        + " does not cover " + ps(window_low) + " to " + ps(window_high));

    MonitorFigures figures;
    std::vector<double> bounds{window_low};
    for (std::size_t i = 0; i + 1 < points.size(); ++i) {
        const auto& a = points[i];
        const auto& b = points[i + 1];
        const double change = 0.5 * (a.skew + b.skew);
        if (a.code != b.code && change > window_low && change < window_high) {
            bounds.push_back(change);
            if (b.code < a.code)
                figures.monotonic = false;
        }
        if (!figures.has_offset && a.code <= centre_code && b.code > centre_code) {
            figures.offset = change;
            figures.has_offset = true;
        }
    }
    bounds.push_back(window_high);
    for (std::size_t i = 1; i < bounds.size(); ++i)
        figures.step = std::max(figures.step, bounds[i] - bounds[i - 1]);

    bool first = true;
    for (const auto& point : points) {
        if (point.skew < window_low || point.skew > window_high)
            continue;
        figures.code_min = first ? point.code : std::min(figures.code_min, point.code);
        figures.code_max = first ? point.code : std::max(figures.code_max, point.code);
        first = false;
    }
    return figures;
}

MonitorWorst worst_monitor(const std::vector<MonitorSeed>& seeds)
{
    if (seeds.empty())
        throw MeasError("no seed to judge");
    MonitorWorst worst;
    worst.step = seeds.front().figures.step;
    for (std::size_t i = 0; i < seeds.size(); ++i) {
        if (seeds[i].figures.step > worst.step) {
            worst.step = seeds[i].figures.step;
            worst.step_index = i;
        }
        worst.monotonic = worst.monotonic && seeds[i].figures.monotonic;
    }
    return worst;
}

void write_monitor_table(const std::vector<MonitorSeed>& seeds, const std::string& path)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw MeasError("cannot write '" + path + "'");
    std::fprintf(file, "seed,t_ref_ns,skew_ps,code,change_ps\n");
    for (const auto& seed : seeds) {
        const auto points = by_skew(seed.points);
        for (std::size_t i = 0; i < points.size(); ++i) {
            std::fprintf(file, "%s,%.6f,%.3f,%d,", seed.seed.c_str(), points[i].t_ref * 1e9, points[i].skew * 1e12,
                         points[i].code);
            if (i + 1 < points.size() && points[i + 1].code != points[i].code)
                std::fprintf(file, "%.3f", 0.5e12 * (points[i].skew + points[i + 1].skew));
            std::fprintf(file, "\n");
        }
    }
    if (std::fclose(file) != 0)
        throw MeasError("cannot write '" + path + "'");
}

std::vector<std::string> split_list(const std::string& text, bool whole_numbers)
{
    std::vector<std::string> items;
    std::size_t start = 0;
    while (true) {
        const std::size_t comma = text.find(',', start);
        items.push_back(text.substr(start, comma == std::string::npos ? std::string::npos : comma - start));
        const std::string& item = items.back();
        if (item.empty())
            throw MeasError("empty item in list '" + text + "'");
        if (whole_numbers && (item.size() > 9 || item.find_first_not_of("0123456789") != std::string::npos))
            throw MeasError("'" + item + "' is not a whole number");
        if (comma == std::string::npos)
            return items;
        start = comma + 1;
    }
}

}
