#include "model/gains.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>

#include "model/loop.hpp"

namespace model {

namespace {

std::string trimmed(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

}

Figures::Figures(const std::string& path) : path_(path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError("cannot open figures '" + path + "'");
    std::string raw;
    int line = 0;
    while (std::getline(file, raw)) {
        ++line;
        const std::string content = trimmed(raw.substr(0, raw.find('#')));
        if (content.empty())
            continue;
        const auto fail = [&](const std::string& message) {
            throw ModelError(path + ":" + std::to_string(line) + ": " + message);
        };
        const auto equals = content.find('=');
        if (equals == std::string::npos)
            fail("expected 'name = value'");
        const std::string name = trimmed(content.substr(0, equals));
        const std::string value = trimmed(content.substr(equals + 1));
        char* end = nullptr;
        errno = 0;
        const double number = std::strtod(value.c_str(), &end);
        if (name.empty() || value.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(number))
            fail("'" + content + "' is not a name and a finite number");
        if (!values_.emplace(name, number).second)
            fail(name + " given twice");
    }
}

double Figures::operator[](const std::string& name) const
{
    const auto found = values_.find(name);
    if (found == values_.end())
        throw ModelError(path_ + ": missing " + name);
    return found->second;
}

Params with_kick_gains(Params p, const SignGains& up, const SignGains& dn, double skew, int band, int n)
{
    if (!(skew > 0.0))
        throw ModelError("the trains' skew must be positive");
    const double f = n * p.f_ref;
    const double period = p.period();
    const double ratio = p.dn_ratio(0);
    const TuningCurve& curve = p.bands[band];
    const double v = locked_state(p, band, n).vctrl;
    const double tuning = std::fabs(curve.at(v + 1e-6) - curve.at(v - 1e-6)) / 2e-6;

    // proportional: a pulse of I over the skew leaves an area I·skew·R on the node, which gains the
    // ring K·I·skew·R cycles, so g = K·σ·I·R/f with UP moving the node by σ = ±1 and DN by −σ
    const double sense = p.prop_up_raises ? 1.0 : -1.0;
    const double k_up = up.g * f / (sense * p.i_cpp_up * p.r_prop);
    const double k_dn = dn.g * f / (sense * p.i_cpp_dn * ratio * p.r_prop);
    p.k_prop_above = p.prop_up_raises ? k_up : k_dn;
    p.k_prop_below = p.prop_up_raises ? k_dn : k_up;

    // integral: an event of error e steps the ring by |F'|·I·e/C1, so h = |F'|·I·T/(C1·f), and a leak
    // speeds it by |F'|·I_leak·T/C1 more each cycle, which a train reads as h_leak = |F'|·I_leak·T²/(C1·f·skew)
    // added to h at UP and taken from it at DN. The two signs are split this way, with equal pumps,
    // because unequal pumps would also pump in every reset overlap.
    const double h = 0.5 * (up.h + dn.h);
    const double h_leak = 0.5 * (up.h - dn.h);
    p.i_cpi_up = h * p.c1 * f / (tuning * period);
    p.i_cpi_dn = p.i_cpi_up / ratio;
    p.vctrl_leak = h_leak * p.c1 * f * skew / (tuning * period * period);
    return p;
}

}
