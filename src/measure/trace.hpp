// Waveform traces
#pragma once

#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace ribtx4 {

// Linear interpolation of a sampled waveform at time t, clamped at the ends.
// It does not check the waveform, whose time must increase, as in ngspice's
// raw files. At a sample's own time it returns that sample exactly. sample_at
// is the checked form.
double interpolate(const std::vector<double>& time, const std::vector<double>& value, double t);

// Current of a voltage source in a plot, under i(source) or else
// source#branch. ngspice's source current flows into its + terminal. An
// absent source throws std::runtime_error.
const std::vector<double>& source_current(const RawPlot& plot, const std::string& source);

// PRBS7 symbols from the data path's seed 0x7f, level indices in the order
// sent, two bits a symbol with the MSB first.
std::vector<int> prbs7_symbols(int count);

}  // namespace ribtx4
