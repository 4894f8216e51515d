#pragma once

#include <optional>
#include <string>
#include <vector>

namespace model {

// per-cycle phase errors t_fb - t_ref at reference edges, both in seconds
struct Trajectory {
    std::vector<double> time;
    std::vector<double> error;
};

// csv of k, t_ref_ns, phase_error_ps with consecutive k, as estmeas loop --trajectory writes it
Trajectory read_trajectory(const std::string& path);
void write_trajectory(const Trajectory& trajectory, const std::string& path);

// e[k+1] = (1 - g) e[k] - s[k] + d, s[k+1] = s[k] + h e[k], s[0] = 0
struct LoopEquationFit {
    double g;
    double h;
    double d;     // s
    double rms;   // s
};

// With d known (from the ring's frequency before the release), only g and h are fitted. A free d
// makes the three columns nearly dependent once the errors fall almost geometrically, because the
// running sum is then close to a constant less a multiple of the error.
LoopEquationFit fit_loop_equation(const std::vector<double>& errors, std::optional<double> known_d = std::nullopt);

// phase error of a second-order type-II loop after a reference phase step, 1 at t = 0
double phase_step_shape(double omega_n, double zeta, double t);

struct SecondOrderFit {
    double omega_n;      // rad/s
    double zeta;
    double amplitude;    // s
    double final_error;  // s
    double rms;          // s
    bool inside_bounds;  // neither omega_n T nor zeta within 2% of the search's limits
};

SecondOrderFit fit_second_order(const Trajectory& trajectory);

// times from the first sample at which the error, between its first value and its final value,
// falls to a half, to 1/e, and through the final value
struct Crossings {
    double half;
    double inverse_e;
    double zero;
};

Crossings level_crossings(const Trajectory& trajectory, double final_error);

// first crossing of zero and the lowest error, both timed from the first sample
struct Excursion {
    double zero_time;
    double lowest;
    double lowest_time;
};

Excursion excursion(const Trajectory& trajectory);

struct Settling {
    SecondOrderFit fit;
    Crossings crossings;
};

Settling settling(const Trajectory& trajectory);

// final error over the last 8 cycles, and the time from the first sample after which every error
// stays within 2% of the step of it; settled when that holds over at least the last quarter
struct Settle {
    double final_error;
    double time;
    bool settled;
};

Settle settle_time(const Trajectory& trajectory, double step);

// a stepped run less its unstepped twin from the same start, from the step's cycle on
struct StepResponse {
    std::vector<double> time;    // s, from the step's cycle
    std::vector<double> error;   // s
    double step;                 // s
};

// the twin must hold the same reference cycles as the run, and the difference must open at the step
StepResponse step_response(const Trajectory& run, const Trajectory& twin, double step, const std::string& name);

// one part of model_error_pct, none where it does not apply
struct Part {
    std::optional<double> model;
    std::optional<double> reference;   // the settling run's, or the transistor run's
    std::optional<double> error_pct;
};

struct StepComparison {
    Part t_half;                // s
    Part t_inverse_e;           // s
    Part t_tenth;               // s
    Part t_zero;                // s, where both runs undershoot
    Part undershoot;            // depth in shares of the step, where both runs undershoot
    Part cycle;                 // error_pct alone, the largest difference at a cycle
    double cycle_time;          // s, from the step's cycle
    Part first_correction;      // s
    SecondOrderFit model_fit;
    SecondOrderFit settling_fit;
    int cycles;
    double model_error_pct;
};

// short_d is the transistor run's drift a cycle that the model's short run does not have, and is
// added back to the transistor run's first correction
StepComparison compare_step(const StepResponse& model, const StepResponse& settling, const Trajectory& short_model,
                            const Trajectory& short_transistor, double short_d = 0.0);

// closed-loop phase transfer of a second-order type-II loop
double type2_bandwidth(double omega_n, double zeta);
double type2_peaking_db(double zeta);

struct Transfer {
    double bandwidth_hz;
    double peaking_db;
};

// reference-to-output transfer from the error after a small reference step (positive when the
// reference moves earlier), sampled every `period`
Transfer phase_transfer(const std::vector<double>& step_error, double step, double period);

}
