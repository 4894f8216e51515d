#pragma once

#include <string>
#include <vector>

#include "model/logic.hpp"
#include "model/params.hpp"

namespace model {

struct ColdStartSetup {
    int n = 16;
    std::vector<RegisterWrite> writes;
    std::vector<double> resets;
    double until = 4e-6;
    bool pumps_dead = false;
    bool feedback_dead = false;
};

struct CycleRow {
    LogicSample logic;
    double phase_error = 0.0;   // NaN without a feedback edge within half a period
    double vctrl = 0.0;
    double prop = 0.0;           // v_prop - prop_rest(vctrl)
};

// times from the last release of rst_n, `never` when the event did not come
struct ColdStart {
    double release = 0.0;
    double lock_time = never;
    double trimmed_time = never;
    double last_lock_time = never;
    double no_band_time = never;
    double fail_time = never;
    int locks = 0;
    int releases = 0;
    int holds = 0;
    int lol_events = 0;
    Controls final_controls;
    Flags final_flags;
    double static_error = 0.0;   // NaN unless every one of the last 64 cycles has a feedback edge
    double final_vctrl = 0.0;    // mean over the last 64 cycles, NaN in a shorter run
    std::vector<CycleRow> rows;
};

constexpr int static_error_cycles = 64;

ColdStart cold_start(const Params& params, const ColdStartSetup& setup);

// the band whose frequency at the preset counts nearest the target, ties to the lower band
int nearest_band(const Params& params, int n);

void write_cycles(const ColdStart& run, const std::string& path);

}
