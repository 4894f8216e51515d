#pragma once

#include <cstddef>
#include <vector>

namespace meas {

// |X_k|^2 of the real FFT, k = 0 .. n/2
std::vector<double> power_spectrum(const std::vector<double>& samples);

// bin plus its two neighbours, to take in leakage
double band_power(const std::vector<double>& power, std::size_t bin);

}
