#include "meas/integral.hpp"

#include <algorithm>

#include "meas/wave.hpp"

namespace meas {

RunningIntegral::RunningIntegral(const std::vector<double>& t, const std::vector<double>& y)
    : t_(t), y_(y)
{
    if (t.size() < 2 || t.size() != y.size())
        throw MeasError("integration needs at least 2 samples");
    area_.assign(t.size(), 0.0);
    for (std::size_t i = 1; i < t.size(); ++i)
        area_[i] = area_[i - 1] + 0.5 * (y[i - 1] + y[i]) * (t[i] - t[i - 1]);
}

double RunningIntegral::at(double x) const
{
    if (x < t_.front() || x > t_.back())
        throw MeasError("integration limit outside the wave");

    std::size_t i = std::upper_bound(t_.begin(), t_.end(), x) - t_.begin();
    i = std::clamp<std::size_t>(i, 1, t_.size() - 1);
    const double dt = x - t_[i - 1];
    const double y_x = y_[i - 1] + dt / (t_[i] - t_[i - 1]) * (y_[i] - y_[i - 1]);
    return area_[i - 1] + 0.5 * (y_[i - 1] + y_x) * dt;
}

double mean_over(const std::vector<double>& t, const std::vector<double>& y, double from, double to)
{
    if (!(to > from))
        throw MeasError("empty averaging window");
    const RunningIntegral area(t, y);
    return (area.at(to) - area.at(from)) / (to - from);
}

std::vector<double> bin_means(const std::vector<double>& t, const std::vector<double>& y,
                              double start, double span, std::size_t count)
{
    if (count == 0 || !(span > 0.0))
        throw MeasError("empty resampling window");

    const RunningIntegral area(t, y);
    const double width = span / static_cast<double>(count);
    std::vector<double> means(count);
    double left = area.at(start);
    for (std::size_t k = 0; k < count; ++k) {
        const double edge = start + span * static_cast<double>(k + 1) / static_cast<double>(count);
        const double right = area.at(std::min(edge, t.back()));
        means[k] = (right - left) / width;
        left = right;
    }
    return means;
}

}
