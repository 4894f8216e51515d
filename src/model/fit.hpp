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

struct Difference {
    std::string name;
    double model;
    double transistor;
    double error_pct;   // |model - transistor| / |transistor|
};

struct Comparison {
    std::vector<Difference> differences;
    double model_error_pct;
};

// the settling trajectories of a phase step, and optionally ten cycles of each from the same start;
// with short_d given, the model's cycles are fitted with d = 0 (it starts at its locked frequency)
// and the transistors' with short_d
Comparison compare_runs(const Trajectory& model, const Trajectory& transistor,
                        const Trajectory* short_model = nullptr, const Trajectory* short_transistor = nullptr,
                        std::optional<double> short_d = std::nullopt);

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
