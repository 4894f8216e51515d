#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

class ModelError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

constexpr int band_count = 8;
constexpr int trim_min = -16;
constexpr int trim_max = 15;
constexpr int monitor_taps = 20;

// ring frequency over vctrl in one band, piecewise linear between points of rising vctrl
class TuningCurve {
public:
    TuningCurve() = default;
    TuningCurve(std::vector<double> vctrl, std::vector<double> freq);

    double at(double v) const;
    double vctrl_for(double freq) const;
    const std::vector<double>& points() const { return vctrl_; }
    bool empty() const { return vctrl_.empty(); }

private:
    std::vector<double> vctrl_;
    std::vector<double> freq_;
};

// every value in SI units
struct Params {
    double f_ref = 0.0;

    double c1 = 0.0;
    // proportional node (vbp or vtail)
    bool prop_up_raises = false;
    double c_prop = 0.0;
    double r_prop = 0.0;
    double prop_slow_share = 0.0;
    double prop_slow_tau = 1.0;
    double prop_rest_offset = 0.0;
    double prop_rest_slope = 1.0;
    double k_prop_below = 0.0;
    double k_prop_above = 0.0;
    double k_prop_at = 0.0;   // ring frequency of the gains, which then scale with the band's; 0 keeps them fixed

    double vctrl_lo = 0.0;
    double vctrl_hi = 0.0;
    double vctrl_hold = 0.0;
    double tau_hold = 0.0;
    double vctrl_leak = 0.0;   // drawn from C1 at all times, positive lowers vctrl

    double i_cpi_up = 0.0;
    double i_cpi_dn = 0.0;
    double i_cpp_up = 0.0;
    double i_cpp_dn = 0.0;
    std::array<double, trim_max - trim_min + 1> trim_ratio{};

    double t_ov = 0.0;
    double t_div = 0.0;
    double t_bias = 0.0;

    double monitor_tau = 0.0;
    std::array<double, monitor_taps> monitor_offset{};

    std::array<TuningCurve, band_count> bands;

    double period() const { return 1.0 / f_ref; }
    double dn_ratio(int trim) const;
    double prop_rest(double vctrl) const { return prop_rest_offset + prop_rest_slope * vctrl; }
    double prop_gain_scale(double ring_frequency) const { return k_prop_at > 0.0 ? ring_frequency / k_prop_at : 1.0; }
};

Params read_params(const std::string& path);
Params parse_params(const std::string& text, const std::string& source);

}
