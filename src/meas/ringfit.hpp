#pragma once

#include <vector>

namespace meas {

struct RingPoint {
    double vtail;
    double vbp;
    double freq;
};

// f = f0 + a1 dvt + a2 dvt^2 + b dvbp about the first point, which the fit passes through
struct RingFit {
    double vtail0;
    double vbp0;
    double f0;
    double a1;
    double a2;
    double b;

    double at(double vtail, double vbp) const;
};

RingFit fit_ring(const std::vector<RingPoint>& points);

}
