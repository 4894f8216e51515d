#include "meas/spectrum.hpp"

#include <fftw3.h>

#include "meas/wave.hpp"

namespace meas {

std::vector<double> power_spectrum(const std::vector<double>& samples)
{
    const int n = static_cast<int>(samples.size());
    if (n < 4)
        throw MeasError("spectrum needs at least 4 samples");

    double* input = fftw_alloc_real(n);
    fftw_complex* output = fftw_alloc_complex(n / 2 + 1);
    if (!input || !output) {
        fftw_free(output);
        fftw_free(input);
        throw MeasError("out of memory for the spectrum");
    }
    fftw_plan plan = fftw_plan_dft_r2c_1d(n, input, output, FFTW_ESTIMATE);
    for (int i = 0; i < n; ++i)
        input[i] = samples[i];
    fftw_execute(plan);

    std::vector<double> power(n / 2 + 1);
    for (int k = 0; k <= n / 2; ++k)
        power[k] = output[k][0] * output[k][0] + output[k][1] * output[k][1];

    fftw_destroy_plan(plan);
    fftw_free(output);
    fftw_free(input);
    return power;
}

double band_power(const std::vector<double>& power, std::size_t bin)
{
    if (bin < 1 || bin + 1 >= power.size())
        throw MeasError("spectrum bin " + std::to_string(bin) + " out of range");
    return power[bin - 1] + power[bin] + power[bin + 1];
}

}
