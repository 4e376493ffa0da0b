// Lane measurements
#pragma once

#include <array>
#include <cstdint>
#include <vector>

namespace ribtx4 {

// Eye of a PAM4 waveform
//
// Symbol k (a level index 0..3 for -3, -1, +1, +3) occupies
// [first_symbol_start + k*ui, first_symbol_start + (k+1)*ui). Eye e (0, 1, 2)
// lies between levels e and e+1; at phase p its opening is the lowest sample
// at first_symbol_start + (k + p)*ui of the symbols of level e+1 less the
// highest of the symbols of level e. The phase runs from -1 to 2 UI, so it
// continues into the neighbouring symbols and the figures do not depend on
// where the latency puts the eye in the window; samples outside the waveform
// are left out. Phases tied for the best go to the centre of their widest
// run, and each width ends at the zero crossings, found by bisection. An eye
// still open at either end of the sweep throws std::runtime_error.
struct EyeResult {
    double best_phase_ui = 0;           // phase that opens the smallest eye most, reduced to 0..1
    std::array<double, 3> height_v{};   // each eye's opening at the best phase
    std::array<double, 3> width_ui{};   // each eye's phase range around the best phase with an opening above zero
    double height_v_min = 0;            // smallest of the three heights
    double width_ui_min = 0;            // smallest of the three widths
};
EyeResult measure_eye(const std::vector<double>& time, const std::vector<double>& value,
                      double first_symbol_start, double ui, const std::vector<int>& levels,
                      int phases_per_ui = 100);

// Level-mismatch ratio of four static levels V0 < V1 < V2 < V3. Levels out of
// order throw std::invalid_argument.
double level_mismatch_ratio(const std::array<double, 4>& levels);

// Time from start until the waveform stays within tolerance of final_value to
// the end. Throws std::runtime_error when it never settles before the last
// sample or the window is empty.
double settling_time(const std::vector<double>& time, const std::vector<double>& value,
                     double start, double final_value, double tolerance);

// Mean of the piecewise-linear waveform between start and stop. A window
// outside the waveform or an empty one throws std::invalid_argument.
double window_average(const std::vector<double>& time, const std::vector<double>& value, double start, double stop);

// Times at which the waveform crosses level between start and stop,
// interpolated, rising and falling alike. A window outside the waveform
// throws std::invalid_argument.
struct Crossing {
    double time = 0;
    bool rising = false;
};
std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                                double start, double stop);

// Common mode (p + n)/2 averaged over each symbol of a window of count symbols.
std::vector<double> symbol_averaged_common_mode(const std::vector<double>& time,
                                                const std::vector<double>& positive,
                                                const std::vector<double>& negative,
                                                double first_symbol_start, double ui, int count);

// Energy per bit in pJ: supply volts times the charge drawn from the supply
// between start and stop (current flowing out of the supply's + terminal is
// positive), divided by the bits sent in that window. ngspice's i(vdd) of a
// source from vdd to 0 flows into the + terminal, so pass its negative.
double energy_pj_per_bit(const std::vector<double>& time, const std::vector<double>& supply_current,
                         double supply_volts, double start, double stop, double bits);

// Supply ripple in volts: the largest deviation of a block's local supply
// (supply - ground, both at the block) from its mean between start and stop,
// above or below. A missing, mismatched or non-finite waveform, or a window
// outside it, throws std::invalid_argument.
double supply_ripple(const std::vector<double>& time, const std::vector<double>& supply,
                     const std::vector<double>& ground, double start, double stop);

// PRBS7 (x^7 + x^6 + 1). The state holds the last seven bits; next() returns
// the new bit, bit 6 of the state xor bit 5, shifted in at the bottom.
class Prbs7 {
public:
    explicit Prbs7(std::uint8_t seed = 0x7f);
    int next();
    std::uint8_t state() const { return state_; }
private:
    std::uint8_t state_;
};

// Gray code of two bits (first bit is the MSB) to a level index 0..3
// (00 -> 0, 01 -> 1, 11 -> 2, 10 -> 3) and back.
int gray_to_level(int msb, int lsb);
std::array<int, 2> level_to_gray(int level);

// PRBS7 bit checker: aligns received bits with the PRBS7 sequence that the
// generator's seed starts, at the lag (0 to max_lag bits) with fewest errors.
// Received bit lag + i is compared with sent bit i. The lag is chosen on the
// same number of bits at every lag, and errors are then counted over every
// received bit from the lag on.
struct BitCheck {
    int lag = 0;
    long errors = 0;
    long compared = 0;
};
BitCheck check_prbs7(const std::vector<int>& received, std::uint8_t seed, int max_lag);

}  // namespace ribtx4
