#pragma once

#include <map>
#include <string>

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

}
