#include "meas/crossing.hpp"

#include "meas/wave.hpp"

namespace meas {

namespace {

double crossing_time(double t0, double y0, double t1, double y1, double level)
{
    return t0 + (level - y0) / (y1 - y0) * (t1 - t0);
}

template <typename IsEdge>
std::vector<double> edges(const std::vector<double>& t, const std::vector<double>& y, double level,
                          double from, double to, IsEdge is_edge)
{
    if (t.size() != y.size())
        throw MeasError("time and signal lengths differ");

    std::vector<double> times;
    for (std::size_t i = 1; i < t.size(); ++i) {
        if (!is_edge(y[i - 1], y[i]))
            continue;
        const double tc = crossing_time(t[i - 1], y[i - 1], t[i], y[i], level);
        if (tc >= from && tc <= to)
            times.push_back(tc);
    }
    return times;
}

}

std::vector<double> rising_edges(const std::vector<double>& t, const std::vector<double>& y, double level,
                                 double from, double to)
{
    return edges(t, y, level, from, to, [level](double y0, double y1) { return y0 < level && level <= y1; });
}

std::vector<double> falling_edges(const std::vector<double>& t, const std::vector<double>& y, double level,
                                  double from, double to)
{
    return edges(t, y, level, from, to, [level](double y0, double y1) { return y0 >= level && level > y1; });
}

}
