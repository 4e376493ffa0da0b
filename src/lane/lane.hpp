// Transistor lane run
#pragma once

#include <array>
#include <vector>

#include "lane/characterise.hpp"
#include "lane/spice.hpp"

namespace ribtx4 {

struct LaneFigures {
    long bit_errors = 0;
    long bits_compared = 0;
    double eye_height_mv = 0;
    double eye_width_ui = 0;
    double vcm_min_v = 0;
    double vcm_max_v = 0;
    double energy_pj_per_bit = 0;
    double supply_ripple_mv = 0;  // worst domain's local supply from its mean
    double cpu_seconds_per_bit = 0;
    double sampling_phase_ui = 0;
    std::vector<int> symbols;  // levels sent in the analysis window, from window 0 on
};

// Runs benches/lane.sp at the trained codes
void run_lane(Simulator& simulator, const Corner& corner, const Codes& codes);

// Reads the lane's waveforms. far_levels are the trained static far-end levels,
// which set the slicer's thresholds.
LaneFigures analyse_lane(Simulator& simulator, const Corner& corner, const std::array<double, 4>& far_levels);

}  // namespace ribtx4
