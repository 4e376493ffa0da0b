// Block figures
#pragma once

#include <array>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace ribtx4::model {

constexpr int code_count = 32;
constexpr int symbol_count = 4;
constexpr int middle_code = 16;

// Index [symbol 0..3][code 0..31]; symbol = 2 msb + lsb (0 is -3, 3 is +3)
using CodeTable = std::array<std::array<double, code_count>, symbol_count>;

struct LevelTables {
    CodeTable near_msb_sweep;    // near-end differential, MSB code swept, LSB code 16
    CodeTable near_lsb_sweep;    // near-end differential, LSB code swept, MSB code 16
    CodeTable common_msb_sweep;  // near-end common mode, same sweeps
    CodeTable common_lsb_sweep;
    CodeTable far_msb_sweep;     // far-end differential, same sweeps
    CodeTable far_lsb_sweep;
};

struct Taps {
    double outer_v = 0;   // t1p - t1n
    double inner_v = 0;   // t3p - t3n
    double centre_v = 0;  // v(tc)
};

struct Lag {
    double immediate_fraction = 0;
    double diff_tau_s = 0;
    double common_kick_v_per_code = 0;
    double common_tau_s = 0;
    double settle_s = 0;
};

// Trip shifts are [swap low, swap high], keyed outer, inner, outer_neg, inner_neg
struct Comparator {
    std::array<double, code_count> offset_by_code_v{};
    std::map<std::string, std::array<double, 2>> trip_shift_v;
    int trip_code = 0;
    double common_mode_gain_per_v = 0;
    double settle_s = 0;
    double noise_rms_v = 0;
};

struct Wake {
    double enable_settle_s = 0;
};

struct EyeSteps {
    double step_dt_s = 0;
    std::vector<double> far_step_msb_rise_v;
    std::vector<double> far_step_msb_fall_v;
    std::vector<double> far_step_lsb_rise_v;
    std::vector<double> far_step_lsb_fall_v;
    std::array<double, 8> window_delay_msb_s{};
    std::array<double, 8> window_delay_lsb_s{};
};

struct BlockFigures {
    std::string source;
    std::string corner;
    double word_clock_s = 0;
    LevelTables levels;
    Taps taps;
    Lag lag;
    Comparator comparator;
    Wake wake;
    std::optional<EyeSteps> eye;
};

extern const std::array<const char*, 4> tap_keys;

// Both throw std::runtime_error naming the file and the field at fault
BlockFigures read_figures(const std::string& path);
void write_figures(const BlockFigures& figures, const std::string& path);

}  // namespace ribtx4::model
