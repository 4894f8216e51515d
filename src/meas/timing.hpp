#pragma once

#include <cstddef>
#include <vector>

namespace meas {

// time from the latest edge of one signal to each edge of another
struct Lag {
    double mean = 0.0;
    double min = 0.0;
    double max = 0.0;
    std::size_t count = 0;
};

// every `to` edge must have a `from` edge before it
Lag edge_lag(const std::vector<double>& from_edges, const std::vector<double>& to_edges);

// delay of a clock's start: the time at which a clock running from then at the rate of its
// edges in [settle_from, to] would have given as many edges by the last edge before `to` as the
// wave holds from its start, counting the first edge half a period after the start
double start_delay(const std::vector<double>& edges, double settle_from, double to);

}
