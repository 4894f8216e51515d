#pragma once

#include <cstddef>
#include <limits>
#include <string>
#include <vector>

#include "meas/wave.hpp"

namespace meas {

struct PhaseError {
    std::size_t k;
    double t_ref;
    double error;   // t_fb - t_ref, positive when the reference leads
    bool matched;   // an fb edge lies within half a reference period
};

// e_k = t_fb(k) - t_ref(k), with t_fb(k) the fb edge nearest to t_ref(k)
std::vector<PhaseError> phase_errors(const std::vector<double>& ref, const std::vector<double>& fb);

// clk edges in [ref[j], ref[j + 1]) for j = first .. last - 1
std::vector<int> edges_per_cycle(const std::vector<double>& clk, const std::vector<double>& ref,
                                 std::size_t first, std::size_t last);

struct Spur {
    double lower_dbc;
    double upper_dbc;
    double worst_dbc;
};

// clk spectrum over start .. start + span, which holds `cycles` reference cycles
Spur reference_spur(const std::vector<double>& t, const std::vector<double>& clk,
                    double start, double span, int n, int cycles);

// vdd * mean(-i), ngspice's source current being negative when it delivers power
double supply_power(const std::vector<double>& t, const std::vector<double>& current, double vdd,
                    double from, double to);

struct LoopColumns {
    std::string ref;
    std::string fb;
    std::string clk;
    std::string supply;
};

struct LoopSettings {
    int n = 16;
    double vdd = 0.7;
    int cycles = 16;
    // the window ends at the last reference edge at or before this time
    double window_end = std::numeric_limits<double>::infinity();
    // band about the mean for hold_k, and the time from which its spans may start
    double hold_band = 2e-12;
    double hold_from = -std::numeric_limits<double>::infinity();
};

struct LoopFigures {
    bool locked;
    int cycle_count_min;
    int cycle_count_max;
    double phase_error_ps;
    double phase_drift_ps;
    // largest distance of a window error from the static error
    double phase_excursion_ps;
    // first reference edge from which `cycles` cycles, ending at the window's end at the
    // latest, stay within the hold band of their own mean; -1 when no such span
    long hold_k;
    Spur spur;
    double power_mw;
    std::vector<PhaseError> trajectory;
};

LoopFigures measure_loop(const Wave& wave, const LoopColumns& columns, const LoopSettings& settings);

// clock cycles counted from a phase column: the clock has run freq * t + phase(t) cycles at t
std::vector<int> phase_counts(const std::vector<double>& t, const std::vector<double>& phase, double freq,
                              const std::vector<double>& ref, std::size_t first, std::size_t last);

// a clock of freq * t + phase(t) cycles as a sine, `per_cycle` samples a cycle over from .. to
std::vector<double> phase_clock(const std::vector<double>& t, const std::vector<double>& phase, double freq,
                                double from, double to, int per_cycle, std::vector<double>& grid);

// settling run with a behavioural clock given as its phase: lock, drift, static phase error and
// the spur of that clock over the last `cycles` reference cycles; no power
LoopFigures measure_settle(const Wave& wave, const std::string& ref_column, const std::string& fb_column,
                           const std::string& phase_column, double freq, const LoopSettings& settings);

}
