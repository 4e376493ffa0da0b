// Raw-file reader
#pragma once

#include <complex>
#include <string>
#include <vector>

namespace ribtx4 {

// One plot of an ngspice raw file. Names are kept as ngspice writes them,
// lower case (time, frequency, v(padp), i(vdrv)).
struct RawPlot {
    std::string title;
    std::string plot_name;
    bool is_complex = false;
    std::vector<std::string> names;
    std::vector<std::vector<double>> real;                 // [variable][point], real plots
    std::vector<std::vector<std::complex<double>>> complex; // [variable][point], complex plots

    bool has(const std::string& name) const;
    // Both throw std::runtime_error for an absent name or the wrong kind.
    const std::vector<double>& vector(const std::string& name) const;
    const std::vector<std::complex<double>>& complex_vector(const std::string& name) const;
};

// Reads every plot of a binary or ASCII raw file. A missing, truncated or
// garbled file throws std::runtime_error.
std::vector<RawPlot> read_raw(const std::string& path);

// Linear interpolation of a sampled waveform at time t (clamped at the ends).
double sample_at(const std::vector<double>& time, const std::vector<double>& value, double t);

}  // namespace ribtx4
