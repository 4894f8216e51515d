#pragma once

#include <cstddef>
#include <limits>
#include <vector>

namespace meas {

constexpr double whole_file_start = -std::numeric_limits<double>::infinity();
constexpr double whole_file_end = std::numeric_limits<double>::infinity();

// a rising edge is a sample pair with y0 < level <= y1
std::vector<double> rising_edges(const std::vector<double>& t, const std::vector<double>& y, double level,
                                 double from = whole_file_start, double to = whole_file_end);

// a falling edge is a sample pair with y0 >= level > y1
std::vector<double> falling_edges(const std::vector<double>& t, const std::vector<double>& y, double level,
                                  double from = whole_file_start, double to = whole_file_end);

}
