// Analog equations of the model
#pragma once

#include <array>
#include <string>
#include <vector>

#include "model/figures.hpp"

namespace ribtx4::model {

// V(s, kM, kL) = V(s, kM, 16) + V(s, 16, kL) - V(s, 16, 16)
double combine_sweeps(const CodeTable& msb_sweep, const CodeTable& lsb_sweep, int symbol, int code_msb,
                      int code_lsb);
double near_level(const LevelTables& levels, int symbol, int code_msb, int code_lsb);
double near_common_mode(const LevelTables& levels, int symbol, int code_msb, int code_lsb);
double far_level(const LevelTables& levels, int symbol, int code_msb, int code_lsb);
std::array<double, 4> far_levels(const LevelTables& levels, int code_msb, int code_lsb);

// Rows of the differential tables that are not strictly monotonic in their code
std::vector<std::string> non_monotonic_rows(const LevelTables& levels);

// Comparator controls as the decision sees them
struct ComparatorSetting {
    bool enable = false;
    bool select_inner = false;  // sel
    bool negative = false;      // neg
    bool swap = false;
    bool shorted = false;       // short
    int symbol = 0;             // symbol held on the pads
    bool operator==(const ComparatorSetting& other) const;
    bool operator!=(const ComparatorSetting& other) const { return !(*this == other); }
};

const char* tap_key(bool select_inner, bool negative);
double reference_voltage(const Taps& taps, bool select_inner);
int swap_sign(bool swap);      // sigma
int reference_sign(bool negative);  // rho

// x = Vpad (1 + g dVcm) - rho Vref
double comparator_input(double pad_v, double common_mode_error_v, double common_mode_gain_per_v, int rho,
                        double reference_v);

// T(tap, sigma, kC) = sigma Vos(kC) + delta(tap, sigma)
double trip_offset(const Comparator& comparator, const std::string& tap, int sigma, int trim_code);

// comp_out = step(sigma (x - T) + n)
int comparator_decision(double input_v, double trip_v, int sigma, double noise_v);

// Code-step lag of the driver. A code change moves each symbol's level by its
// immediate fraction at once, the rest arriving with diff_tau_s; the common
// mode departs by the kick and returns with common_tau_s.
class CodeLag {
public:
    explicit CodeLag(const Lag& lag) : lag_(lag) {}

    void change_codes(const LevelTables& levels, int old_msb, int old_lsb, int new_msb, int new_lsb);
    void advance(double seconds);
    void clear();

    double pending_level_v(int symbol) const { return pending_level_v_[symbol]; }
    double common_mode_departure_v() const { return common_mode_departure_v_; }

    // Common-mode step in codes of a change on both bridges. The kick is
    // measured with both codes stepping, so a single bridge is weighted by its
    // share of the nominal tail current (MSB 2/3, LSB 1/3).
    static double common_code_step(int delta_msb, int delta_lsb);

private:
    Lag lag_;
    std::array<double, 4> pending_level_v_{};
    double common_mode_departure_v_ = 0;
};

// True when the wait of wait_word_clocks covers a settling time
bool wait_covers(double settle_s, int wait_word_clocks, double word_clock_s);

}  // namespace ribtx4::model
