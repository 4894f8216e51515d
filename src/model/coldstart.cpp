#include "model/coldstart.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>

namespace model {

namespace {

// t_fb - t_ref with the nearest feedback edge, NaN when none lies within half a period
double nearest_error(const std::vector<double>& feedback, double t, double period)
{
    const auto after = std::lower_bound(feedback.begin(), feedback.end(), t);
    double best = std::nan("");
    if (after != feedback.end())
        best = *after - t;
    if (after != feedback.begin() && (std::isnan(best) || t - *(after - 1) < best))
        best = *(after - 1) - t;
    return std::fabs(best) <= 0.5 * period ? best : std::nan("");
}

}

ColdStart cold_start(const Params& params, const ColdStartSetup& setup)
{
    if (!(setup.until > 0.0))
        throw ModelError("the run must last longer than zero");
    LogicController logic(setup.writes, setup.resets, nsel_of(setup.n));

    LoopState start;
    start.vctrl = params.vctrl_hold;
    start.ring_running = false;
    Loop loop(params, logic, Reference{params.period(), 1, 0.0}, start, logic.initial());
    if (setup.pumps_dead)
        loop.break_pumps();
    if (setup.feedback_dead)
        loop.stop_feedback();

    // one row a reference cycle, read at its falling edge
    ColdStart run;
    const Controls first = logic.initial();
    const long cycles = static_cast<long>(std::floor(setup.until / params.period() + 1e-9));
    for (long k = 1; k <= cycles; ++k) {
        loop.run((k + 0.5) * params.period());
        CycleRow row;
        row.logic = logic.samples().back();
        row.vctrl = loop.state().vctrl;
        row.prop = loop.state().prop_fast + loop.state().prop_slow;
        run.rows.push_back(row);
    }
    if (run.rows.empty())
        throw ModelError("the run ends before the first reference edge");
    if (logic.writes_left() > 0 || logic.resets_left() > 0)
        throw ModelError("a register write or a reset falls after the end of the run");

    const auto& feedback = loop.feedback_edges();
    for (auto& row : run.rows)
        row.phase_error = nearest_error(feedback, row.logic.time, params.period());

    // events, timed from the last release
    run.release = logic.last_release();
    Flags before;
    Controls previous = first;
    for (const auto& row : run.rows) {
        const Flags& f = row.logic.flags;
        const Controls& c = row.logic.controls;
        const double t = row.logic.time - run.release;
        const bool after_release = row.logic.time >= run.release && !row.logic.in_reset;
        if (f.locked && !before.locked) {
            ++run.locks;
            if (after_release) {
                run.last_lock_time = t;
                if (run.lock_time == never)
                    run.lock_time = t;
            }
        }
        if (after_release && f.trimmed && !before.trimmed && run.trimmed_time == never)
            run.trimmed_time = t;
        if (after_release && f.no_band && !before.no_band && run.no_band_time == never)
            run.no_band_time = t;
        if (after_release && f.fail && !before.fail && run.fail_time == never)
            run.fail_time = t;
        if (f.lol && !before.lol)
            ++run.lol_events;
        if (c.pump_en && !previous.pump_en)
            ++run.releases;
        if (c.vctrl_hold && !previous.vctrl_hold)
            ++run.holds;
        before = f;
        previous = c;
    }
    run.final_controls = run.rows.back().logic.controls;
    run.final_flags = run.rows.back().logic.flags;

    // static phase error and vctrl over the last 64 cycles
    run.static_error = std::nan("");
    run.final_vctrl = std::nan("");
    if (run.rows.size() >= static_error_cycles) {
        double error = 0.0, vctrl = 0.0;
        for (auto row = run.rows.end() - static_error_cycles; row != run.rows.end(); ++row) {
            error += row->phase_error;
            vctrl += row->vctrl;
        }
        run.static_error = error / static_error_cycles;
        run.final_vctrl = vctrl / static_error_cycles;
    }
    return run;
}

int nearest_band(const Params& params, int n)
{
    const double target = n * params.f_ref;
    int best = 0;
    for (int band = 1; band < band_count; ++band)
        if (std::fabs(params.bands[band].at(params.vctrl_hold) - target)
            < std::fabs(params.bands[best].at(params.vctrl_hold) - target))
            best = band;
    return best;
}

void write_cycles(const ColdStart& run, const std::string& path)
{
    std::ofstream file(path);
    if (!file)
        throw ModelError("cannot write '" + path + "'");
    file << "k,t_ref_ns,phase_error_ps,code,vctrl_v,prop_mv,rst_n,band,trim,n,bias_en,vctrl_hold,pump_en,"
            "locked,trimmed,lol,no_band,fail\n";
    long k = 0;
    for (const auto& row : run.rows) {
        const auto& c = row.logic.controls;
        const auto& f = row.logic.flags;
        char error[32] = "";
        if (!std::isnan(row.phase_error))
            std::snprintf(error, sizeof error, "%.4f", row.phase_error * 1e12);
        char line[256];
        std::snprintf(line, sizeof line, "%ld,%.4f,%s,%d,%.6f,%.4f,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d,%d\n", ++k,
                      row.logic.time * 1e9, error, row.logic.code, row.vctrl, row.prop * 1e3, row.logic.in_reset ? 0 : 1,
                      c.band, c.trim, c.n, c.bias_en, c.vctrl_hold, c.pump_en, f.locked, f.trimmed, f.lol, f.no_band,
                      f.fail);
        file << line;
    }
    if (!file)
        throw ModelError("cannot write '" + path + "'");
}

}
