#pragma once

#include <cstddef>
#include <vector>

namespace meas {

// ring cycles elapsed at time t, interpolated between rising edges
double ring_phase(const std::vector<double>& edges, double t);

struct KickSettings {
    double skew = 0;            // t_fb - t_ref of every train cycle
    double baseline_from = 0;   // reference edges in [from, to) set the free-running rate
    double baseline_to = 0;
    double train_from = 0;      // first train reference edge at or after this time
    int cycles = 40;
    int steady_first = 5;       // steady-state fit over cycles steady_first .. cycles - 1
    double fast_span = 1e-9;    // node integral split at this time after each reference edge
    double lead = 0.3e-9;       // ring phase read this long before each reference edge, where it runs steady
};

struct KickFigures {
    std::vector<double> advance;  // ring time gained in each train cycle against the baseline rate
    double g_first;               // advance of the first train cycle over the skew
    double g_steady;              // fitted intercept of the steady cycles over the skew
    double h;                     // fitted growth of the advance a cycle over the skew
    double fit_rms;               // residue of the steady fit, seconds
    double fast_first;            // node integral over the fast span of the first cycle, V s
    double fast_steady;           // mean of the same over the steady cycles
    double slow_steady;           // mean node integral over the rest of each steady cycle, V s
};

// least-squares line through y[k] against k over k = first .. y.size() - 1
struct Line {
    double intercept;
    double slope;
};

inline Line steady_line(const std::vector<double>& y, int first)
{
    double sk = 0, sy = 0, skk = 0, sky = 0;
    const int count = static_cast<int>(y.size()) - first;
    for (int k = first; k < static_cast<int>(y.size()); ++k) {
        sk += k;
        sy += y[k];
        skk += static_cast<double>(k) * k;
        sky += k * y[k];
    }
    const double slope = (count * sky - sk * sy) / (count * skk - sk * sk);
    return {(sy - slope * sk) / count, slope};
}

// ref and clk are rising-edge times; node is sampled on t
KickFigures measure_kick(const std::vector<double>& ref, const std::vector<double>& clk,
                         const std::vector<double>& t, const std::vector<double>& node,
                         const KickSettings& settings);

struct KickPair {
    double sign_ratio;  // dn gain over up gain
    double g_mean;
    double h_mean;
    double zeta;        // (g + h) / (2 sqrt(h)), from z^2 - (2 - g - h) z + (1 - g) near z = 1
};

// steady gains of one train of each sign
KickPair pair_kicks(double g_up, double h_up, double g_dn, double h_dn);

struct GainShift {
    double shift;       // largest |g / g_nominal - 1|
    std::size_t worst;  // index of the shifted gain that gives it
};

GainShift worst_gain_shift(double g_nominal, const std::vector<double>& shifted);

struct Monotonic {
    bool monotonic;
    double slope_min;
    double slope_max;
};

// successive slopes of y against x, which must rise; rising selects the sign y must follow
Monotonic check_monotonic(const std::vector<double>& x, const std::vector<double>& y, bool rising);

}
