#pragma once

#include <map>
#include <string>
#include <vector>

#include "model/params.hpp"

namespace model {

// recorded figures, one "name = value" a line, '#' starts a comment
class Figures {
public:
    explicit Figures(const std::string& path);

    double operator[](const std::string& name) const;

private:
    std::string path_;
    std::map<std::string, double> values_;
};

// kick bench gains of one sign: the fraction of a fixed skew that one reference cycle corrects in the
// steady state of a train, and the growth of that correction a cycle
struct SignGains {
    double g;
    double h;
};

// the proportional node's gain on each side and the integral path from the gains of a train of each
// sign at the given skew, at N and band
Params with_kick_gains(Params params, const SignGains& up, const SignGains& dn, double skew, int band, int n);

// open-loop train of phase detector events at a fixed skew (t_fb - t_ref) in one band, measured
// as the kick bench measures the transistors: the ring time gained in each cycle against the
// free-running rate, read `lead` before each reference edge, and a line fitted to the gains of
// cycles steady_first .. cycles - 1, whose intercept and slope over the skew are g and h. With a
// baseline, that many zero-skew events with the pumps on come first, and the rate is read over
// the last three of them, so the charge of the reset overlap stays out of g and h.
struct ModelKick {
    std::vector<double> advance;
    double g = 0.0;
    double h = 0.0;
};

struct KickSetup {
    int band = 0;
    double vctrl = 0.0;
    double skew = 0.0;
    int cycles = 12;
    int steady_first = 5;
    int baseline = 0;
    double lead = 0.3e-9;
};

ModelKick model_kick(const Params& params, const KickSetup& setup);

// the gains of the node's two sides that give the measured steady g of each sign, skew > 0 for
// the UP train and -skew for the DN train
struct PropGains {
    double k_below = 0.0;
    double k_above = 0.0;
    ModelKick up;
    ModelKick dn;
};

PropGains fit_prop_gains(const Params& params, KickSetup setup, double g_up, double g_dn);

// nominal curves moved along vctrl and scaled, f(v) = ratio * F(v + shift), fitted to measured
// points of one band; with one point the ratio stays 1
struct CurvePoint {
    double vctrl;
    double freq;
};

struct CurveShift {
    double shift = 0.0;
    double ratio = 1.0;
    double rms = 0.0;   // relative
    std::vector<TuningCurve> bands;
};

CurveShift fit_curve_shift(const Params& nominal, int band, const std::vector<CurvePoint>& points);

// a band's curve at any vctrl, straight on past its end points
double curve_at(const TuningCurve& curve, double vctrl);

// the leak on C1 that makes the model's integral pump charge per cycle at phase detector skew
// `skew` (t_fb - t_ref) and trim 0 match a measured vctrl slope, in V/s
double zero_skew_leak(const Params& params, double slope, double skew);

// charge that each pump leaves on its own node in one event at zero skew, positive when it
// raises the node, in C
struct EventCharge {
    double integral;
    double proportional;
};

// from vctrl's slope (V/s) and the proportional node's mean shift from its rest (V) over
// events at skew `skew`, less the charge that the skew itself adds at trim 0
EventCharge zero_skew_charge(const Params& params, double slope, double prop_shift, double skew);

}
