#pragma once

#include "model/fit.hpp"
#include "model/params.hpp"

namespace model {

struct Setting {
    int band = 0;
    int trim = 0;
    int n = 16;
};

// from the locked state, the reference moved `skew` earlier from its first edge on; the error at
// reference edges 1 .. cycles
Trajectory step_run(const Params& params, const Setting& setting, double skew, int cycles);

// from a free-running start at ring frequency f_start, vctrl on the band's curve there and v_prop at
// rest, with the first feedback edge first_error after the first reference edge; the error at
// reference edges 1 .. cycles
Trajectory preset_run(const Params& params, const Setting& setting, double f_start, double first_error, int cycles);

struct ClosedLoop {
    Transfer transfer;
    SecondOrderFit fit;
    std::vector<double> step_error;   // step run less the unstepped run, per cycle
};

// a small reference step after `settle` cycles from the locked state, differenced against the
// same run without it, over `cycles` cycles
ClosedLoop closed_loop(const Params& params, const Setting& setting, double step, int settle, int cycles);

}
