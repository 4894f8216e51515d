#include "model/fit.hpp"

#include <algorithm>
#include <array>
#include <cerrno>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>

#include <Eigen/Dense>

#include "model/params.hpp"

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double ps = 1e-12;

bool parse_number(const std::string& text, double& value)
{
    char* end = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &end);
    return !text.empty() && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

std::string without_spaces(const std::string& text)
{
    std::string out;
    for (char c : text)
        if (c != ' ' && c != '\t' && c != '\r')
            out += c;
    return out;
}

using Point = std::array<double, 2>;

Point nelder_mead(const std::function<double(const Point&)>& cost, Point start, double step)
{
    std::array<Point, 3> x = {start, Point{start[0] + step, start[1]}, Point{start[0], start[1] + step}};
    std::array<double, 3> y;
    for (int i = 0; i < 3; ++i)
        y[i] = cost(x[i]);
    auto along = [](const Point& from, const Point& to, double share) {
        return Point{from[0] + share * (to[0] - from[0]), from[1] + share * (to[1] - from[1])};
    };

    for (int iteration = 0; iteration < 5000; ++iteration) {
        std::array<int, 3> order = {0, 1, 2};
        std::sort(order.begin(), order.end(), [&](int a, int b) { return y[a] < y[b]; });
        const Point best = x[order[0]];
        const Point worst = x[order[2]];
        double size = 0.0;
        for (const auto& p : x)
            size = std::max({size, std::fabs(p[0] - best[0]), std::fabs(p[1] - best[1])});
        if (size < 1e-11)
            break;

        const Point centre = along(best, x[order[1]], 0.5);
        const Point reflected = along(centre, worst, -1.0);
        const double y_reflected = cost(reflected);
        if (y_reflected < y[order[0]]) {
            const Point expanded = along(centre, worst, -2.0);
            const double y_expanded = cost(expanded);
            x[order[2]] = y_expanded < y_reflected ? expanded : reflected;
            y[order[2]] = std::min(y_expanded, y_reflected);
        } else if (y_reflected < y[order[1]]) {
            x[order[2]] = reflected;
            y[order[2]] = y_reflected;
        } else {
            const Point contracted = y_reflected < y[order[2]] ? along(centre, reflected, 0.5)
                                                               : along(centre, worst, 0.5);
            const double y_contracted = cost(contracted);
            if (y_contracted < std::min(y_reflected, y[order[2]])) {
                x[order[2]] = contracted;
                y[order[2]] = y_contracted;
            } else {
                for (int i : {order[1], order[2]}) {
                    x[i] = along(best, x[i], 0.5);
                    y[i] = cost(x[i]);
                }
            }
        }
    }
    return x[std::min_element(y.begin(), y.end()) - y.begin()];
}

// amplitude and final error of the shape by least squares, and the squared residue
struct Projection {
    double amplitude;
    double final_error;
    double squares;
};

Projection project(const Trajectory& trajectory, double omega_n, double zeta)
{
    const std::size_t count = trajectory.time.size();
    double su = 0.0, suu = 0.0, se = 0.0, sue = 0.0;
    std::vector<double> shape(count);
    for (std::size_t k = 0; k < count; ++k) {
        shape[k] = phase_step_shape(omega_n, zeta, trajectory.time[k] - trajectory.time[0]);
        const double e = trajectory.error[k] / ps;
        su += shape[k];
        suu += shape[k] * shape[k];
        se += e;
        sue += shape[k] * e;
    }
    const double n = static_cast<double>(count);
    const double determinant = suu * n - su * su;
    if (!(std::fabs(determinant) > 1e-12 * suu * n))
        return {0.0, 0.0, std::numeric_limits<double>::infinity()};
    const double amplitude = (sue * n - su * se) / determinant;
    const double final_error = (suu * se - su * sue) / determinant;
    double squares = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        const double miss = trajectory.error[k] / ps - amplitude * shape[k] - final_error;
        squares += miss * miss;
    }
    return {amplitude * ps, final_error * ps, squares};
}

// against the settling or transistor run's value: the model is the one judged
double relative_pct(double model, double reference, const std::string& name)
{
    if (reference == 0.0)
        throw ModelError(name + " of the reference run is zero, no relative difference");
    return 100.0 * std::fabs(model - reference) / std::fabs(reference);
}

Part relative_part(double model, double reference, const std::string& name)
{
    return {model, reference, relative_pct(model, reference, name)};
}

// first time from the step's cycle at which the response falls to `level` of the step, between cycles
std::optional<double> time_to(const StepResponse& response, double level)
{
    for (std::size_t k = 1; k < response.error.size(); ++k) {
        const double y0 = response.error[k - 1] / response.step;
        const double y1 = response.error[k] / response.step;
        if (y0 > level && y1 <= level)
            return response.time[k - 1] + (response.time[k] - response.time[k - 1]) * (y0 - level) / (y0 - y1);
    }
    return std::nullopt;
}

double level_time(const StepResponse& response, double level, const std::string& run, const std::string& name)
{
    const auto time = time_to(response, level);
    if (!time)
        throw ModelError("the " + run + " run never falls to " + name + " of the step in its "
                         + std::to_string(response.error.size()) + " cycles");
    return *time;
}

double mean_period(const std::vector<double>& time)
{
    return (time.back() - time.front()) / static_cast<double>(time.size() - 1);
}

}

Trajectory read_trajectory(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ModelError("cannot open trajectory '" + path + "'");
    std::string line;
    int line_number = 0;
    auto fail = [&](const std::string& message) {
        throw ModelError(path + ":" + std::to_string(line_number) + ": " + message);
    };

    if (!std::getline(file, line))
        throw ModelError(path + ": empty file, no header line");
    ++line_number;
    if (without_spaces(line) != "k,t_ref_ns,phase_error_ps")
        fail("header must read k,t_ref_ns,phase_error_ps");

    Trajectory trajectory;
    double last_k = 0.0;
    while (std::getline(file, line)) {
        ++line_number;
        const std::string row = without_spaces(line);
        if (row.empty())
            continue;
        std::vector<std::string> fields;
        std::stringstream stream(row);
        std::string field;
        while (std::getline(stream, field, ','))
            fields.push_back(field);
        if (fields.size() != 3 || row.back() == ',')
            fail("expected 3 fields");
        std::array<double, 3> values;
        for (int i = 0; i < 3; ++i)
            if (!parse_number(fields[i], values[i]))
                fail("'" + fields[i] + "' is not a finite number");
        if (values[0] != std::floor(values[0]))
            fail("k must be a whole number");
        if (!trajectory.time.empty()) {
            if (values[0] != last_k + 1.0)
                fail("k must count up by one");
            if (!(values[1] * 1e-9 > trajectory.time.back()))
                fail("t_ref_ns must rise");
        }
        last_k = values[0];
        trajectory.time.push_back(values[1] * 1e-9);
        trajectory.error.push_back(values[2] * ps);
    }
    if (file.bad())
        throw ModelError(path + ": read error");
    if (trajectory.time.empty())
        throw ModelError(path + ": no data rows");
    return trajectory;
}

void write_trajectory(const Trajectory& trajectory, const std::string& path)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw ModelError("cannot write '" + path + "'");
    std::fprintf(file, "k,t_ref_ns,phase_error_ps\n");
    for (std::size_t k = 0; k < trajectory.time.size(); ++k)
        std::fprintf(file, "%zu,%.9f,%.6f\n", k + 1, trajectory.time[k] * 1e9, trajectory.error[k] / ps);
    if (std::fclose(file) != 0)
        throw ModelError("cannot write '" + path + "'");
}

LoopEquationFit fit_loop_equation(const std::vector<double>& errors, std::optional<double> known_d)
{
    const int count = static_cast<int>(errors.size());
    if (count < 5)
        throw ModelError("the per-cycle loop equation needs at least 5 cycles, got " + std::to_string(count));

    // e[k+1] - e[k] = -g e[k] - h sum(e[0 .. k-1]) + d, in ps
    const int columns = known_d ? 2 : 3;
    const double d_ps = known_d ? *known_d / ps : 0.0;
    Eigen::MatrixXd a(count - 1, columns);
    Eigen::VectorXd b(count - 1);
    double sum = 0.0;
    for (int k = 0; k + 1 < count; ++k) {
        a(k, 0) = -errors[k] / ps;
        a(k, 1) = -sum;
        if (!known_d)
            a(k, 2) = 1.0;
        b(k) = (errors[k + 1] - errors[k]) / ps - d_ps;
        sum += errors[k] / ps;
    }
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(a);
    qr.setThreshold(1e-9);
    if (qr.rank() < columns)
        throw ModelError(known_d ? "the per-cycle errors do not determine g and h (too few distinct cycles)"
                                 : "the per-cycle errors do not determine g, h and d (a pure geometric decay, or "
                                   "too few distinct cycles)");
    const Eigen::VectorXd x = qr.solve(b);
    const double rms = std::sqrt((a * x - b).squaredNorm() / (count - 1));
    return {x(0), x(1), known_d ? *known_d : x(2) * ps, rms * ps};
}

double phase_step_shape(double omega_n, double zeta, double t)
{
    using Complex = std::complex<double>;
    const Complex root = omega_n * std::sqrt(Complex(zeta * zeta - 1.0, 0.0));
    const Complex p1 = -zeta * omega_n + root;
    const Complex p2 = -zeta * omega_n - root;

    // the double root of zeta = 1 needs its limit
    if (std::abs(p1 - p2) < 1e-5 * omega_n) {
        const double p = -zeta * omega_n;
        return (1.0 + p * t) * std::exp(p * t);
    }
    return std::real((p1 * std::exp(p1 * t) - p2 * std::exp(p2 * t)) / (p1 - p2));
}

SecondOrderFit fit_second_order(const Trajectory& trajectory)
{
    const std::size_t count = trajectory.time.size();
    if (count < 8)
        throw ModelError("a second-order fit needs at least 8 cycles, got " + std::to_string(count));
    const double period = (trajectory.time.back() - trajectory.time.front()) / static_cast<double>(count - 1);

    // over omega_n T and zeta in logarithms, within the range a reference-sampled loop can have
    const double x_low = std::log(1e-5), x_high = std::log(3.0);
    const double z_low = std::log(0.05), z_high = std::log(50.0);
    auto cost = [&](const Point& p) {
        if (p[0] < x_low || p[0] > x_high || p[1] < z_low || p[1] > z_high)
            return std::numeric_limits<double>::infinity();
        return project(trajectory, std::exp(p[0]) / period, std::exp(p[1])).squares;
    };

    Point best = {0.0, 0.0};
    double best_cost = std::numeric_limits<double>::infinity();
    for (int i = 0; i <= 60; ++i)
        for (int j = 0; j <= 40; ++j) {
            const Point p = {std::log(2e-4) + i * (std::log(1.5) - std::log(2e-4)) / 60.0,
                             std::log(0.1) + j * (std::log(20.0) - std::log(0.1)) / 40.0};
            const double c = cost(p);
            if (c < best_cost) {
                best_cost = c;
                best = p;
            }
        }
    best = nelder_mead(cost, best, 0.1);
    best = nelder_mead(cost, best, 0.01);

    const double omega_n = std::exp(best[0]) / period;
    const double zeta = std::exp(best[1]);
    const Projection projection = project(trajectory, omega_n, zeta);
    if (!std::isfinite(projection.squares))
        throw ModelError("the second-order fit did not converge");
    const double margin = std::log(1.02);
    const bool inside = best[0] > x_low + margin && best[0] < x_high - margin && best[1] > z_low + margin
                        && best[1] < z_high - margin;
    return {omega_n, zeta, projection.amplitude, projection.final_error,
            std::sqrt(projection.squares / static_cast<double>(count)) * ps, inside};
}

Crossings level_crossings(const Trajectory& trajectory, double final_error)
{
    const double first = trajectory.error.front() - final_error;
    if (!(std::fabs(first) > 0.0))
        throw ModelError("the first error equals the final error, no step to measure");
    auto crossing = [&](double level, const char* name) {
        for (std::size_t k = 1; k < trajectory.error.size(); ++k) {
            const double y0 = (trajectory.error[k - 1] - final_error) / first;
            const double y1 = (trajectory.error[k] - final_error) / first;
            if (y0 > level && y1 <= level) {
                const double t0 = trajectory.time[k - 1] - trajectory.time[0];
                const double t1 = trajectory.time[k] - trajectory.time[0];
                return t0 + (t1 - t0) * (y0 - level) / (y0 - y1);
            }
        }
        throw ModelError(std::string("the error never falls to ") + name + " of its step");
    };
    return {crossing(0.5, "half"), crossing(std::exp(-1.0), "1/e"), crossing(0.0, "zero")};
}

Excursion excursion(const Trajectory& trajectory)
{
    if (trajectory.error.empty())
        throw ModelError("an empty trajectory has no excursion");
    const auto lowest = std::min_element(trajectory.error.begin(), trajectory.error.end());
    const double lowest_time = trajectory.time[lowest - trajectory.error.begin()] - trajectory.time.front();
    return {level_crossings(trajectory, 0.0).zero, *lowest, lowest_time};
}

Settling settling(const Trajectory& trajectory)
{
    const SecondOrderFit fit = fit_second_order(trajectory);
    return {fit, level_crossings(trajectory, fit.final_error)};
}

Settle settle_time(const Trajectory& trajectory, double step)
{
    const auto& e = trajectory.error;
    if (e.size() < 8)
        throw ModelError("settling needs at least 8 cycles, got " + std::to_string(e.size()));
    double final_error = 0.0;
    for (std::size_t k = e.size() - 8; k < e.size(); ++k)
        final_error += e[k] / 8.0;
    std::size_t inside_from = 0;
    for (std::size_t k = 0; k < e.size(); ++k)
        if (std::fabs(e[k] - final_error) > 0.02 * std::fabs(step))
            inside_from = k + 1;
    const bool settled = 4 * (e.size() - inside_from) >= e.size() && e.size() - inside_from >= 8;
    const std::size_t last = std::min(inside_from, e.size() - 1);
    return {final_error, trajectory.time[last] - trajectory.time.front(), settled};
}

StepResponse step_response(const Trajectory& run, const Trajectory& twin, double step, const std::string& name)
{
    if (!(std::fabs(step) > 0.0))
        throw ModelError("the step must not be zero");
    const std::size_t count = run.error.size();
    if (count < 16)
        throw ModelError("the " + name + " run holds " + std::to_string(count) + " cycles, fewer than 16");
    if (twin.error.size() != count)
        throw ModelError("the " + name + " run holds " + std::to_string(count) + " cycles and its twin "
                         + std::to_string(twin.error.size()));

    // The stepped reference edge sits one step from its twin's, so a row of the twin more than
    // half a period away belongs to another cycle.
    const double period = mean_period(run.time);
    for (std::size_t k = 0; k < count; ++k)
        if (!(std::fabs(run.time[k] - twin.time[k]) < 0.5 * period))
            throw ModelError("row " + std::to_string(k + 1) + " of the " + name + " run's twin is another cycle ("
                             + std::to_string(twin.time[k] * 1e9) + " ns against " + std::to_string(run.time[k] * 1e9)
                             + " ns)");

    StepResponse response{{}, {}, step};
    for (std::size_t k = 0; k < count; ++k) {
        response.time.push_back(run.time[k] - run.time.front());
        response.error.push_back(run.error[k] - twin.error[k]);
    }
    const double opening = response.error.front() / step;
    if (!(std::fabs(opening - 1.0) <= 0.1))
        throw ModelError("the " + name + " run opens " + std::to_string(response.error.front() / ps)
                         + " ps from its twin, not the step of " + std::to_string(step / ps) + " ps");
    return response;
}

StepComparison compare_step(const StepResponse& model, const StepResponse& settling, const Trajectory& short_model,
                            const Trajectory& short_transistor, double short_d)
{
    const std::size_t count = settling.error.size();
    if (model.error.size() != count)
        throw ModelError("the model run holds " + std::to_string(model.error.size()) + " cycles and the settling run "
                         + std::to_string(count));
    if (model.step != settling.step)
        throw ModelError("the model and settling runs take different steps");
    const double period = mean_period(settling.time);
    if (!(std::fabs(mean_period(model.time) / period - 1.0) < 0.01))
        throw ModelError("the model run's reference period differs from the settling run's by more than 1%");
    for (const auto* run : {&short_model, &short_transistor})
        if (run->error.size() < 2)
            throw ModelError(std::string(run == &short_model ? "the model's short run" : "the transistor run")
                             + " holds " + std::to_string(run->error.size()) + " cycles, fewer than 2");

    StepComparison result;
    result.cycles = static_cast<int>(count);
    auto times = [&](double level, const std::string& name) {
        return relative_part(level_time(model, level, "model", name), level_time(settling, level, "settling", name),
                             "the time to " + name);
    };
    result.t_half = times(0.5, "50%");
    result.t_inverse_e = times(std::exp(-1.0), "1/e");
    result.t_tenth = times(0.1, "10%");

    // the undershoot's depth and the zero crossing, where both runs undershoot
    auto depth = [](const StepResponse& response) -> std::optional<double> {
        const double lowest = *std::min_element(response.error.begin(), response.error.end()) / response.step;
        return lowest < 0.0 ? std::optional<double>(-lowest) : std::nullopt;
    };
    const auto model_depth = depth(model);
    const auto settling_depth = depth(settling);
    result.undershoot = {model_depth, settling_depth, std::nullopt};
    result.t_zero = {model_depth ? time_to(model, 0.0) : std::nullopt,
                     settling_depth ? time_to(settling, 0.0) : std::nullopt, std::nullopt};
    if (model_depth && settling_depth) {
        result.undershoot = relative_part(*model_depth, *settling_depth, "the undershoot's depth");
        result.t_zero = relative_part(*result.t_zero.model, *result.t_zero.reference, "the zero crossing");
    }

    double worst = 0.0;
    result.cycle_time = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        const double difference = std::fabs(model.error[k] - settling.error[k]) / std::fabs(settling.step);
        if (difference > worst) {
            worst = difference;
            result.cycle_time = settling.time[k];
        }
    }
    result.cycle = {std::nullopt, std::nullopt, 100.0 * worst};

    const double model_correction = short_model.error[0] - short_model.error[1];
    const double transistor_correction = short_transistor.error[0] - short_transistor.error[1] + short_d;
    result.first_correction = relative_part(model_correction, transistor_correction, "the first cycle's correction");

    auto trajectory = [](const StepResponse& response) { return Trajectory{response.time, response.error}; };
    result.model_fit = fit_second_order(trajectory(model));
    result.settling_fit = fit_second_order(trajectory(settling));

    result.model_error_pct = 0.0;
    for (const Part* part : {&result.t_half, &result.t_inverse_e, &result.t_tenth, &result.t_zero, &result.undershoot,
                             &result.cycle, &result.first_correction})
        if (part->error_pct)
            result.model_error_pct = std::max(result.model_error_pct, *part->error_pct);
    return result;
}

double type2_bandwidth(double omega_n, double zeta)
{
    const double a = 1.0 + 2.0 * zeta * zeta;
    return omega_n * std::sqrt(a + std::sqrt(a * a + 1.0));
}

double type2_peaking_db(double zeta)
{
    const double a = 4.0 * zeta * zeta;
    const double x = (std::sqrt(1.0 + 2.0 * a) - 1.0) / a;
    const double squared = (1.0 + a * x) / ((1.0 - x) * (1.0 - x) + a * x);
    return 10.0 * std::log10(squared);
}

Transfer phase_transfer(const std::vector<double>& step_error, double step, double period)
{
    if (step_error.size() < 16)
        throw ModelError("the phase transfer needs at least 16 cycles of the step");
    if (step == 0.0)
        throw ModelError("the phase transfer needs a non-zero step");

    // output timing after a reference step, its impulse response, and the transfer at f
    std::vector<double> impulse;
    double last = 0.0;
    for (double error : step_error) {
        const double output = 1.0 - error / step;
        impulse.push_back(output - last);
        last = output;
    }
    auto magnitude = [&](double f) {
        std::complex<double> sum = 0.0;
        const std::complex<double> turn = std::polar(1.0, -2.0 * pi * f * period);
        std::complex<double> factor = 1.0;
        for (double value : impulse) {
            sum += value * factor;
            factor *= turn;
        }
        return std::abs(sum);
    };

    const double f_low = 1e-4 / period;
    const double f_high = 0.5 / period;
    const int points = 2000;
    double peak = 0.0;
    double bandwidth = -1.0;
    double previous_f = f_low;
    for (int i = 0; i <= points; ++i) {
        const double f = f_low * std::pow(f_high / f_low, static_cast<double>(i) / points);
        const double m = magnitude(f);
        if (i == 0 && m < std::sqrt(0.5))
            throw ModelError("the phase transfer is below -3 dB at its lowest frequency");
        peak = std::max(peak, m);
        if (bandwidth < 0.0 && m < std::sqrt(0.5)) {
            double low = previous_f, high = f;
            for (int j = 0; j < 60; ++j) {
                const double middle = std::sqrt(low * high);
                (magnitude(middle) < std::sqrt(0.5) ? high : low) = middle;
            }
            bandwidth = std::sqrt(low * high);
        }
        previous_f = f;
    }
    if (bandwidth < 0.0)
        throw ModelError("the phase transfer stays above -3 dB up to half the reference frequency");
    return {bandwidth, 20.0 * std::log10(peak)};
}

}
