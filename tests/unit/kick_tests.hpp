#pragma once

#include "meas/kick.hpp"

namespace kick_case {

// ring edges of a free-running clock at f0 that gains advance[j] within 0.3 ns after train edge j
struct Ring {
    double f0 = 6.4e9;
    double t_ref = 2.5e-9;
    double first_ref = 0.5e-9;
    int train_start = 14;
    std::vector<double> advance;

    double ref_edge(int k) const { return first_ref + k * t_ref; }

    double phase(double t) const
    {
        double gained = 0;
        for (std::size_t j = 0; j < advance.size(); ++j) {
            const double start = ref_edge(train_start + static_cast<int>(j));
            if (t > start)
                gained += advance[j] * std::min(1.0, (t - start) / 0.3e-9);
        }
        return f0 * (t + gained);
    }

    std::vector<double> clk_edges(double end) const
    {
        std::vector<double> edges;
        double t = 0;
        for (int n = 1;; ++n) {
            double lo = t, hi = t + 2 / f0;
            for (int i = 0; i < 80; ++i) {
                const double mid = 0.5 * (lo + hi);
                (phase(mid) < n ? lo : hi) = mid;
            }
            t = hi;
            if (t > end)
                break;
            edges.push_back(t);
        }
        return edges;
    }

    std::vector<double> ref_edges(int count) const
    {
        std::vector<double> edges;
        for (int k = 0; k < count; ++k)
            edges.push_back(ref_edge(k));
        return edges;
    }
};

inline meas::KickSettings settings(double skew)
{
    meas::KickSettings s;
    s.skew = skew;
    s.baseline_from = 22.9e-9;
    s.baseline_to = 33.4e-9;
    s.train_from = 35.4e-9;
    s.cycles = 40;
    return s;
}

}
