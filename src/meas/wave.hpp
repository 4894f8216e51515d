#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

class MeasError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// table written by ngspice wrdata with wr_singlescale and wr_vecnames
struct Wave {
    std::string scale = "time";
    std::vector<double> time;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
};

Wave read_wave(const std::string& path);
void write_wave(const Wave& wave, const std::string& path);

}
