// ribtx4 bit-by-bit model
#pragma once

#include <array>
#include <cstdint>
#include <optional>
#include <string>
#include <vector>

#include "model/figures.hpp"
#include "model/logic.hpp"

namespace ribtx4::model {

struct TrainingOptions {
    std::uint64_t seed = 1;
    std::optional<double> noise_rms_v;  // unset: the figures' comparator noise
    int idle_word_clocks = 100;
    int limit_word_clocks = 4000;
    std::string trace_path;  // CSV, one row a word clock; empty: none
    double decision_delay_s = 0;  // comparator clock to comp_out
};

struct TrainingResult {
    bool trained = false;
    int reset_to_trained_wclk = -1;  // -1: not reached
    int idle_to_trained_wclk = -1;   // -1: not reached, or no wake because training failed
    int fault_flags = 0;  // cal_timeout + trim_timeout + range_error + swap_error + model_flags
    int cal_timeout = 0;
    int trim_timeout = 0;
    int range_error = 0;
    int swap_error = 0;
    int model_flags = 0;
    std::vector<std::string> flag_reasons;
    int code_msb = 0;
    int code_lsb = 0;
    int code_comparator = 0;
    int wait_code = 0;
    int wait_comparator = 0;
    int wait_wake = 0;
    std::string final_state;
    double noise_rms_v = 0;
};

// Reset with link_en high, step to TRAINED, a flag or the limit; then idle
// for idle_word_clocks, raise link_en and count word clocks to TRAINED again.
TrainingResult train(const BlockFigures& figures, const TrainingOptions& options);

// Far-end waveform of a symbol stream (level indices 0..3, in the order sent).
// Symbol k leaves the serializer at k UI plus its window's delay; the lines
// before symbol 0 are taken to sit at its level. Each bridge step takes the
// deck's falling shape when it ends on an outer level (0 or 3) and the rising
// shape when it ends on an inner one. Needs the figures' eye part.
struct Waveform {
    std::vector<double> time_s;
    std::vector<double> value_v;
};
Waveform far_waveform(const BlockFigures& figures, int code_msb, int code_lsb, const std::vector<int>& levels);

// Time from a symbol leaving the serializer to its far-end edge crossing half
// way (MSB rising step, with the mean window delay); a natural first_symbol_start_s
double far_latency_s(const BlockFigures& figures);

// Eyes of the model's waveform, measured with ribtx4::measure_eye on the
// window that starts at first_symbol_start_s
struct EyeFigures {
    double height_mv = 0;
    double width_ui = 0;
    double best_phase_ui = 0;
};
EyeFigures model_eye(const BlockFigures& figures, int code_msb, int code_lsb, const std::vector<int>& levels,
                     double first_symbol_start_s);

// Bit-error rate estimated from a statistical eye: the model's waveform at the
// best phase, Gaussian noise of noise_rms_v at the slicer and Gaussian random
// jitter of random_jitter_s, one bit in error for each symbol error (Gray)
struct BerEstimate {
    double ber = 0;
    double noise_rms_v = 0;
    double random_jitter_s = 0;
};
BerEstimate estimate_ber(const BlockFigures& figures, int code_msb, int code_lsb, const std::vector<int>& levels,
                         double first_symbol_start_s, double noise_rms_v, double random_jitter_s);

// Bathtub: the same estimate with the sampling phase swept from span_ui before
// the best phase to span_ui after it, the slicers held at their best-phase
// levels. Rates are kept as log10 because the floor lies far below a double.
struct BathtubPoint {
    double phase_ui = 0;  // from the best phase
    double log10_ber = 0;
    std::array<double, 3> eye_log10_ber{};  // each slicer's share, bottom eye first
    int worst_eye = 0;
};
struct Bathtub {
    double best_phase_ui = 0;
    double noise_rms_v = 0;
    double random_jitter_s = 0;
    std::vector<BathtubPoint> points;
};
Bathtub bathtub(const BlockFigures& figures, int code_msb, int code_lsb, const std::vector<int>& levels,
                double first_symbol_start_s, double noise_rms_v, double random_jitter_s, int phases_per_ui = 64,
                double span_ui = 0.75);

// Width of the floor around the best phase where the rate stays at or below
// ber, with the walls interpolated; 0 when the best phase is above it
double bathtub_width_ui(const Bathtub& bathtub, double ber);

// Slicer noise and random jitter that the datasheet's estimates assume
constexpr double assumed_noise_rms_v = 1e-3;
constexpr double assumed_jitter_rms_s = 2e-12;

}  // namespace ribtx4::model
