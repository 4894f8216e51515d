#pragma once

#include <cstddef>
#include <vector>

namespace meas {

// integral of the linear interpolant of y from t.front() to any time in the wave
class RunningIntegral {
public:
    RunningIntegral(const std::vector<double>& t, const std::vector<double>& y);
    double at(double x) const;

private:
    const std::vector<double>& t_;
    const std::vector<double>& y_;
    std::vector<double> area_;
};

double mean_over(const std::vector<double>& t, const std::vector<double>& y, double from, double to);

// mean of y over each of count equal bins of start .. start + span
std::vector<double> bin_means(const std::vector<double>& t, const std::vector<double>& y,
                              double start, double span, std::size_t count);

}
