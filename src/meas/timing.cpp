#include "meas/timing.hpp"

#include <algorithm>
#include <string>

#include "meas/wave.hpp"

namespace meas {

Lag edge_lag(const std::vector<double>& from_edges, const std::vector<double>& to_edges)
{
    if (to_edges.size() < 2)
        throw MeasError("a lag needs at least 2 edges of the later signal, found "
                        + std::to_string(to_edges.size()));
    Lag lag;
    lag.min = to_edges.front();
    double sum = 0.0;
    for (std::size_t i = 0; i < to_edges.size(); ++i) {
        const double t = to_edges[i];
        const auto after = std::lower_bound(from_edges.begin(), from_edges.end(), t);
        if (after == from_edges.begin())
            throw MeasError("an edge of the later signal has no edge of the earlier one before it");
        const double d = t - *(after - 1);
        lag.min = i == 0 ? d : std::min(lag.min, d);
        lag.max = i == 0 ? d : std::max(lag.max, d);
        sum += d;
    }
    lag.count = to_edges.size();
    lag.mean = sum / static_cast<double>(lag.count);
    return lag;
}

double start_delay(const std::vector<double>& edges, double settle_from, double to)
{
    if (!(settle_from < to))
        throw MeasError("the settled span must end after it starts");
    std::vector<double> settled;
    std::size_t count = 0;
    double last = 0.0;
    for (double t : edges) {
        if (t > to)
            break;
        ++count;
        last = t;
        if (t >= settle_from)
            settled.push_back(t);
    }
    if (settled.size() < 3)
        throw MeasError("fewer than 3 edges in the settled span");
    const double period = (settled.back() - settled.front()) / static_cast<double>(settled.size() - 1);
    const double start = last - (static_cast<double>(count) - 0.5) * period;
    if (start < -0.5 * period)
        throw MeasError("the clock has more edges than a start at the wave's beginning allows");
    return std::max(start, 0.0);
}

}
