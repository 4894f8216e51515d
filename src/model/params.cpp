#include "model/params.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>

namespace model {

TuningCurve::TuningCurve(std::vector<double> vctrl, std::vector<double> freq)
    : vctrl_(std::move(vctrl)), freq_(std::move(freq))
{
}

double TuningCurve::at(double v) const
{
    if (v <= vctrl_.front())
        return freq_.front();
    if (v >= vctrl_.back())
        return freq_.back();
    const std::size_t i = std::upper_bound(vctrl_.begin(), vctrl_.end(), v) - vctrl_.begin() - 1;
    const double share = (v - vctrl_[i]) / (vctrl_[i + 1] - vctrl_[i]);
    return freq_[i] + share * (freq_[i + 1] - freq_[i]);
}

// the frequency falls as vctrl rises
double TuningCurve::vctrl_for(double freq) const
{
    if (freq > freq_.front() || freq < freq_.back())
        return std::nan("");
    std::size_t i = 0;
    while (i + 2 < freq_.size() && freq_[i + 1] > freq)
        ++i;
    const double share = (freq - freq_[i]) / (freq_[i + 1] - freq_[i]);
    return vctrl_[i] + share * (vctrl_[i + 1] - vctrl_[i]);
}

double Params::dn_ratio(int trim) const
{
    if (trim < trim_min || trim > trim_max)
        throw ModelError("trim code " + std::to_string(trim) + " outside -16 .. 15");
    return trim_ratio[trim - trim_min];
}

namespace {

std::vector<std::string> split(const std::string& text)
{
    std::vector<std::string> tokens;
    std::istringstream stream(text);
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

std::string trimmed(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

class Parser {
public:
    Parser(const std::string& source) : source_(source) {}

    void fail(int line, const std::string& message) const
    {
        throw ModelError(source_ + ":" + std::to_string(line) + ": " + message);
    }

    double number(const std::string& token, int line) const
    {
        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(token.c_str(), &end);
        if (token.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            fail(line, "'" + token + "' is not a number");
        return value;
    }

    std::vector<double> numbers(const std::string& text, std::size_t count, int line) const
    {
        std::vector<double> values;
        for (const auto& token : split(text))
            values.push_back(number(token, line));
        if (values.size() != count)
            fail(line, std::to_string(values.size()) + " values, expected " + std::to_string(count));
        return values;
    }

    TuningCurve curve(const std::string& text, int line) const
    {
        std::vector<double> vctrl;
        std::vector<double> freq;
        for (const auto& token : split(text)) {
            const auto colon = token.find(':');
            if (colon == std::string::npos)
                fail(line, "'" + token + "' is not a vctrl:frequency pair");
            vctrl.push_back(number(token.substr(0, colon), line));
            freq.push_back(number(token.substr(colon + 1), line));
        }
        if (vctrl.size() < 2)
            fail(line, "a tuning curve needs at least 2 points");
        for (std::size_t i = 0; i + 1 < vctrl.size(); ++i) {
            if (!(vctrl[i + 1] > vctrl[i]))
                fail(line, "vctrl must rise from point to point");
            if (!(freq[i + 1] < freq[i]))
                fail(line, "frequency must fall as vctrl rises");
        }
        if (!(freq.back() > 0.0))
            fail(line, "frequency must be positive");
        return TuningCurve(vctrl, freq);
    }

private:
    std::string source_;
};

}

Params parse_params(const std::string& text, const std::string& source)
{
    Params p;
    Parser parser(source);
    std::map<std::string, int> lines;
    double trim_step = 0.0;

    // names, their fields and units
    using Setter = std::function<void(const std::string&, int)>;
    std::map<std::string, Setter> setters;
    auto scalar = [&](const std::string& name, double& field) {
        setters[name] = [&parser, &field](const std::string& value, int line) {
            field = parser.numbers(value, 1, line)[0];
        };
    };
    double up_raises = -1.0;
    scalar("f_ref_hz", p.f_ref);
    scalar("c1_f", p.c1);
    scalar("prop_up_raises", up_raises);
    scalar("c_prop_f", p.c_prop);
    scalar("r_prop_ohm", p.r_prop);
    scalar("prop_slow_share", p.prop_slow_share);
    scalar("prop_slow_tau_s", p.prop_slow_tau);
    scalar("prop_rest_offset_v", p.prop_rest_offset);
    scalar("prop_rest_slope", p.prop_rest_slope);
    scalar("k_prop_below_hz_per_v", p.k_prop_below);
    scalar("k_prop_above_hz_per_v", p.k_prop_above);
    scalar("k_prop_at_hz", p.k_prop_at);
    scalar("vctrl_lo_v", p.vctrl_lo);
    scalar("vctrl_hi_v", p.vctrl_hi);
    scalar("vctrl_hold_v", p.vctrl_hold);
    scalar("tau_hold_s", p.tau_hold);
    scalar("vctrl_leak_a", p.vctrl_leak);
    scalar("i_cpi_up_a", p.i_cpi_up);
    scalar("i_cpi_dn_a", p.i_cpi_dn);
    scalar("i_cpp_up_a", p.i_cpp_up);
    scalar("i_cpp_dn_a", p.i_cpp_dn);
    scalar("trim_step", trim_step);
    scalar("t_ov_s", p.t_ov);
    scalar("t_div_s", p.t_div);
    scalar("t_bias_s", p.t_bias);
    scalar("monitor_tau_s", p.monitor_tau);
    setters["trim_ratios"] = [&](const std::string& value, int line) {
        const auto ratios = parser.numbers(value, p.trim_ratio.size(), line);
        std::copy(ratios.begin(), ratios.end(), p.trim_ratio.begin());
    };
    setters["monitor_offsets_s"] = [&](const std::string& value, int line) {
        const auto offsets = parser.numbers(value, monitor_taps, line);
        std::copy(offsets.begin(), offsets.end(), p.monitor_offset.begin());
    };
    for (int band = 0; band < band_count; ++band)
        setters["band" + std::to_string(band) + "_points"] = [&, band](const std::string& value, int line) {
            p.bands[band] = parser.curve(value, line);
        };

    // lines
    std::istringstream stream(text);
    std::string raw;
    int line = 0;
    while (std::getline(stream, raw)) {
        ++line;
        const std::string content = trimmed(raw.substr(0, raw.find('#')));
        if (content.empty())
            continue;
        const auto equals = content.find('=');
        if (equals == std::string::npos)
            parser.fail(line, "expected 'name = value'");
        const std::string name = trimmed(content.substr(0, equals));
        const std::string value = trimmed(content.substr(equals + 1));
        const auto setter = setters.find(name);
        if (setter == setters.end())
            parser.fail(line, "unknown name '" + name + "'");
        if (lines.count(name))
            parser.fail(line, name + " given twice, first on line " + std::to_string(lines[name]));
        setter->second(value, line);
        lines[name] = line;
    }

    // missing and exclusive names
    for (const auto& [name, setter] : setters) {
        const bool optional = name == "trim_step" || name == "trim_ratios" || name == "prop_slow_share"
                              || name == "prop_slow_tau_s" || name == "vctrl_leak_a" || name == "k_prop_at_hz";
        if (!optional && !lines.count(name))
            throw ModelError(source + ": missing " + name);
    }
    if (lines.count("trim_step") == lines.count("trim_ratios"))
        throw ModelError(source + ": give exactly one of trim_step and trim_ratios");
    if (lines.count("prop_slow_share") != lines.count("prop_slow_tau_s"))
        throw ModelError(source + ": prop_slow_share and prop_slow_tau_s go together");
    if (lines.count("trim_step"))
        for (int code = trim_min; code <= trim_max; ++code)
            p.trim_ratio[code - trim_min] = 1.0 + trim_step * code;

    // ranges
    auto require = [&](bool condition, const std::string& name, const std::string& message) {
        if (!condition)
            parser.fail(lines[name], name + " " + message);
    };
    require(p.f_ref > 0.0, "f_ref_hz", "must be positive");
    require(p.c1 > 0.0, "c1_f", "must be positive");
    require(up_raises == 0.0 || up_raises == 1.0, "prop_up_raises", "must be 0 or 1");
    p.prop_up_raises = up_raises == 1.0;
    require(p.c_prop > 0.0, "c_prop_f", "must be positive");
    require(p.r_prop > 0.0, "r_prop_ohm", "must be positive");
    if (lines.count("prop_slow_share")) {
        require(p.prop_slow_share >= 0.0 && p.prop_slow_share < 1.0, "prop_slow_share", "must lie in 0 .. 1");
        require(p.prop_slow_tau > 0.0, "prop_slow_tau_s", "must be positive");
    }
    // the side that UP drives must speed the ring; the other side may not (design review R25)
    if (p.prop_up_raises)
        require(p.k_prop_above >= 0.0, "k_prop_above_hz_per_v",
                "must not be negative, because UP raises the node and must speed the ring");
    else
        require(p.k_prop_below <= 0.0, "k_prop_below_hz_per_v",
                "must not be positive, because UP lowers the node and must speed the ring");
    if (lines.count("k_prop_at_hz"))
        require(p.k_prop_at > 0.0, "k_prop_at_hz", "must be positive");
    require(p.vctrl_hi > p.vctrl_lo, "vctrl_hi_v", "must lie above vctrl_lo_v");
    require(p.vctrl_hold >= p.vctrl_lo && p.vctrl_hold <= p.vctrl_hi, "vctrl_hold_v",
            "must lie in the control window");
    require(p.tau_hold > 0.0, "tau_hold_s", "must be positive");
    require(p.i_cpi_up > 0.0, "i_cpi_up_a", "must be positive");
    require(p.i_cpi_dn > 0.0, "i_cpi_dn_a", "must be positive");
    require(p.i_cpp_up > 0.0, "i_cpp_up_a", "must be positive");
    require(p.i_cpp_dn > 0.0, "i_cpp_dn_a", "must be positive");
    const std::string trim_name = lines.count("trim_step") ? "trim_step" : "trim_ratios";
    for (double ratio : p.trim_ratio)
        require(ratio > 0.0, trim_name, "gives a DN current that is not positive");
    require(p.t_ov >= 0.0, "t_ov_s", "must not be negative");
    require(p.t_div >= 0.0 && p.t_div < p.period(), "t_div_s", "must lie within one reference period");
    require(p.t_bias >= 0.0, "t_bias_s", "must not be negative");
    require(p.monitor_tau > 0.0, "monitor_tau_s", "must be positive");
    for (int band = 0; band < band_count; ++band) {
        const std::string name = "band" + std::to_string(band) + "_points";
        const auto& v = p.bands[band].points();
        require(v.front() <= p.vctrl_lo && v.back() >= p.vctrl_hi, name, "must cover the control window");
    }
    return p;
}

Params read_params(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError("cannot open parameter file '" + path + "'");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_params(text.str(), path);
}

}
