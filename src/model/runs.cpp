#include "model/runs.hpp"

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
