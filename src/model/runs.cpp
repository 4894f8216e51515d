#include "model/runs.hpp"

#include <algorithm>
#include <cmath>

#include "model/loop.hpp"

namespace model {

namespace {

struct Run {
    std::vector<double> times;
    std::vector<double> errors;
};

Run run_fixed(const Params& params, const Setting& setting, const Reference& reference, long last_edge)
{
    if (std::fabs(reference.step) >= 0.5 * params.period())
        throw ModelError("the step must be shorter than half a reference period");
    FixedController controller(setting.band, setting.trim, setting.n, 0.0);
    Loop loop(params, controller, reference, locked_state(params, setting.band, setting.n), controller.initial());
    loop.run((static_cast<double>(last_edge) + 0.5) * params.period());
    Run run{loop.reference_edges(), loop.phase_errors()};
    if (run.times.size() != static_cast<std::size_t>(last_edge))
        throw ModelError("the run ended with " + std::to_string(run.times.size()) + " reference edges, expected "
                         + std::to_string(last_edge));
    return run;
}

}

Trajectory step_run(const Params& params, const Setting& setting, double skew, int cycles)
{
    if (cycles < 1)
        throw ModelError("the step run needs at least one cycle");
    const Reference reference{params.period(), 1, skew};
    const Run run = run_fixed(params, setting, reference, cycles);
    return {run.times, run.errors};
}

Trajectory preset_run(const Params& params, const Setting& setting, double f_start, double first_error, int cycles)
{
    if (cycles < 1)
        throw ModelError("the preset run needs at least one cycle");
    const double period = params.period();
    if (std::fabs(first_error) >= 0.5 * period)
        throw ModelError("the first error must be shorter than half a reference period");
    LoopState start = locked_state(params, setting.band, setting.n);
    start.vctrl = params.bands[setting.band].vctrl_for(f_start);
    if (std::isnan(start.vctrl) || start.vctrl < params.vctrl_lo || start.vctrl > params.vctrl_hi)
        throw ModelError("band " + std::to_string(setting.band) + " does not run at " + std::to_string(f_start * 1e-9)
                         + " GHz inside the control window");

    // start just before the first reference edge and the divider output, so that a leak on vctrl
    // has no time to move the first error
    const double feedback = period;
    const double reference = feedback - first_error;
    start.time = std::min(reference, feedback - params.t_div) - 1e-12;
    start.ring_phase = setting.n - f_start * (feedback - params.t_div - start.time);

    FixedController controller(setting.band, setting.trim, setting.n, 0.0);
    Loop loop(params, controller, Reference{period, 1, first_error}, start, controller.initial());
    loop.run((cycles + 0.5) * period);
    if (loop.reference_edges().size() != static_cast<std::size_t>(cycles))
        throw ModelError("the preset run ended with " + std::to_string(loop.reference_edges().size())
                         + " reference edges, expected " + std::to_string(cycles));
    return {loop.reference_edges(), loop.phase_errors()};
}

ClosedLoop closed_loop(const Params& params, const Setting& setting, double step, int settle, int cycles)
{
    if (settle < 0 || cycles < 16)
        throw ModelError("the closed-loop response needs at least 16 cycles after the step");
    const long last = settle + cycles;
    const Run base = run_fixed(params, setting, Reference{params.period(), settle + 1, 0.0}, last);
    const Run stepped = run_fixed(params, setting, Reference{params.period(), settle + 1, step}, last);

    ClosedLoop result;
    Trajectory trajectory;
    for (int k = 0; k < cycles; ++k) {
        result.step_error.push_back(stepped.errors[settle + k] - base.errors[settle + k]);
        trajectory.time.push_back(k * params.period());
        trajectory.error.push_back(result.step_error.back());
    }
    result.transfer = phase_transfer(result.step_error, step, params.period());
    result.fit = fit_second_order(trajectory);
    return result;
}

}
