#pragma once

#include <string>
#include <vector>

#include "meas/crossing.hpp"
#include "meas/wave.hpp"

namespace meas {

struct MonitorColumns {
    std::string ref;
    std::string fb;
    std::vector<std::string> bits;
};

constexpr double min_skew_gap = 0.1e-12;

struct MonitorSettings {
    double vdd = 0.7;
    double from = whole_file_start;   // first reference edge of the sweep
    double read_before = 50e-12;      // code read this long before the next reference edge
};

// one reference period: skew = t_fb - t_ref at the monitor's pins
struct MonitorPoint {
    double t_ref = 0.0;
    double skew = 0.0;
    int code = 0;
};

struct MonitorFigures {
    double step = 0.0;      // widest skew interval without a code change inside the window
    bool monotonic = true;  // no code falls between neighbours inside the window
    double offset = 0.0;    // skew where the code first passes from 10 or less to 11 or more
    bool has_offset = false;
    int code_min = 0;
    int code_max = 0;
};

struct MonitorSeed {
    std::string seed;
    std::vector<MonitorPoint> points;
    MonitorFigures figures;
};

struct MonitorWorst {
    double step = 0.0;
    bool monotonic = true;
    std::size_t step_index = 0;   // seed that sets the step
};

// codes of every period whose reference edge lies at or after settings.from; the last
// reference edge only closes the period before it
std::vector<MonitorPoint> read_monitor_codes(const Wave& wave, const MonitorColumns& columns,
                                             const MonitorSettings& settings);

// points in skew order; periods closer than min_skew_gap in skew are refused
std::vector<MonitorPoint> by_skew(const std::vector<MonitorPoint>& points);

// points in any period order, read in skew order; the sweep must reach both ends of the window
MonitorFigures monitor_figures(const std::vector<MonitorPoint>& points, double window_low, double window_high);

MonitorWorst worst_monitor(const std::vector<MonitorSeed>& seeds);

// rows in skew order; change_ps is the skew halfway to the next row where the code differs
void write_monitor_table(const std::vector<MonitorSeed>& seeds, const std::string& path);

// comma-separated items, none empty; with whole_numbers, each of at most 9 digits
std::vector<std::string> split_list(const std::string& text, bool whole_numbers = false);

}
